// Lock from back-to-back windows of equal ref and fb counts with wide low, loss from wide held high.
module lunaquad_lock_detect #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic wide,   // already synchronized to clk
  input  logic fb,
  output logic locked,
  output logic loss    // one-cycle pulse when a held lock is lost
);
  localparam int COUNT_WIDTH = $clog2(LOCK_CYCLES + 1) + 1;
  localparam int LOSS_WIDTH  = $clog2(LOSS_CYCLES + 1);

  logic                   counter_busy;
  logic                   counter_closing;   // not needed for lock
  logic                   counter_done;
  logic                   counter_ok;
  logic [COUNT_WIDTH-1:0] count;
  logic                   start;
  logic                   measuring;
  logic                   clean;
  logic [LOSS_WIDTH-1:0]  wide_run;

  lunaquad_fb_counter #(.CYCLES(LOCK_CYCLES), .WIDTH(COUNT_WIDTH)) counter (
    .ref_clk(clk), .rst_n(rst_n), .fb(fb), .start(start),
    .busy(counter_busy), .closing(counter_closing), .done(counter_done), .ok(counter_ok), .count(count)
  );

  // WINDOWS
  // A window still open when run falls finishes on its own and is ignored, so a new one
  // starts only from an idle counter.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start     <= 1'b0;
      measuring <= 1'b0;
      clean     <= 1'b0;
    end else begin
      start <= 1'b0;
      if (!run) begin
        measuring <= 1'b0;
      end else if (!measuring) begin
        if (!counter_busy && !start) begin
          start     <= 1'b1;
          measuring <= 1'b1;
          clean     <= !wide;
        end
      end else begin
        if (wide) clean <= 1'b0;
        if (counter_done) measuring <= 1'b0;
      end
    end

  // LOCK AND LOSS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked   <= 1'b0;
      loss     <= 1'b0;
      wide_run <= '0;
    end else begin
      loss <= 1'b0;
      if (!run) begin
        locked   <= 1'b0;
        wide_run <= '0;
      end else if (locked) begin
        if (!wide) begin
          wide_run <= '0;
        end else if (wide_run == LOSS_WIDTH'(unsigned'(LOSS_CYCLES - 1))) begin
          locked   <= 1'b0;
          loss     <= 1'b1;
          wide_run <= '0;
        end else begin
          wide_run <= wide_run + 1'b1;
        end
      end else if (measuring && counter_done && counter_ok && clean && !wide
                   && count == COUNT_WIDTH'(unsigned'(LOCK_CYCLES))) begin
        locked <= 1'b1;
      end
    end
endmodule

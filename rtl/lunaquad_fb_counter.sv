// Counts fb edges over a window of reference cycles, with the counter itself clocked by fb.
module lunaquad_fb_counter #(
  parameter int CYCLES          = 64,
  parameter int WIDTH           = 8,
  parameter int HANDSHAKE_LIMIT = 32   // reference cycles to wait for fb to answer after the window
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             fb,
  input  logic             start,
  output logic             busy,
  output logic             closing,   // the window request falls at the end of this cycle
  output logic             done,
  output logic             ok,     // fb answered the window, so count is a measurement
  output logic [WIDTH-1:0] count
);
  localparam int TIMER_WIDTH = $clog2(CYCLES + HANDSHAKE_LIMIT + 1);

  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;

  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   window_request;
  logic                   window;
  logic                   acknowledge;
  logic                   seen;
  logic                   answered;

  logic                   fb_rst_n;
  logic                   window_fb;
  logic                   window_fb_last;
  logic [WIDTH-1:0]       fb_count;

  // REFERENCE SIDE
  // The window is launched on the falling reference edge so that a locked fb edge, which sits
  // on the rising edge, never races its change and the lock count is exact.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) window <= 1'b0;
    else        window <= window_request;

  lunaquad_sync acknowledge_sync (.clk(ref_clk), .rst_n(rst_n), .d(window_fb), .q(acknowledge));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      timer          <= '0;
      window_request <= 1'b0;
      seen           <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            phase          <= OPEN;
            timer          <= '0;
            window_request <= 1'b1;
            seen           <= 1'b0;
          end
        OPEN: begin
          seen <= seen | acknowledge;
          if (timer == TIMER_WIDTH'(unsigned'(CYCLES - 1))) begin
            phase          <= CLOSE;
            timer          <= '0;
            window_request <= 1'b0;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        default: begin
          seen  <= seen | acknowledge;
          timer <= timer + 1'b1;
          if (done) phase <= IDLE;
        end
      endcase
    end

  // fb_count is still once the fb side has seen the window close, so it is read here as a
  // quasi-static bus
  assign answered = phase == CLOSE && seen && !acknowledge;
  assign done     = answered
                    || (phase == CLOSE && timer == TIMER_WIDTH'(unsigned'(HANDSHAKE_LIMIT - 1)));
  assign ok       = answered;
  assign count    = answered ? fb_count : '0;
  assign busy     = phase != IDLE;
  assign closing  = phase == OPEN && timer == TIMER_WIDTH'(unsigned'(CYCLES - 1));

  // FB SIDE
  lunaquad_reset_sync fb_reset (.clk(fb), .rst_n_in(rst_n), .rst_n_out(fb_rst_n));
  lunaquad_sync window_sync (.clk(fb), .rst_n(fb_rst_n), .d(window), .q(window_fb));

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      window_fb_last <= 1'b0;
      fb_count       <= '0;
    end else begin
      window_fb_last <= window_fb;
      if (window_fb && !window_fb_last) fb_count <= WIDTH'(1);
      else if (window_fb && fb_count != '1) fb_count <= fb_count + 1'b1;
    end
endmodule

// Example testbench of the lunaquad model: lock at 3.2 GHz, change to 2.4 GHz, relock.
module lunaquad_model_example;
  localparam real PERIOD = 10e-9;        // s, 100 MHz reference
  localparam int  RESET_CYCLES = 10;
  localparam int  LOCK_LIMIT = 2500;     // reference cycles from the first write to locked
  localparam int  DROP_LIMIT = 20;       // reference cycles from a rate write to locked falling
  localparam int  RELOCK_LIMIT = 1000;   // reference cycles from a rate write to locked again
  localparam int  FB_CYCLES = 100;       // reference cycles over which fb edges are counted
  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] STATUS = 4'd3;

  logic       ref_clk = 0, rst_n = 0, reg_write = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  wire  [7:0] reg_rdata;
  wire        fb, locked, cal_fail, busy;

  lunaquad_model dut (
    .ref_clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .fb, .locked, .cal_fail, .busy
  );

  int failures = 0;
  bit cal_fail_seen = 0;

  always #(0.5 * PERIOD) ref_clk = !ref_clk;

  always @(posedge ref_clk) if (cal_fail === 1'b1) cal_fail_seen = 1;

  // REGISTER PORT
  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #(0.25 * PERIOD);
    data = reg_rdata;
  endtask

  // CTRL: rate in bits 2:0, start in bit 3, pd in bit 4
  task automatic set_rate(int rate);
    write_register(CTRL, 8'h08 | 8'(rate));
  endtask

  // CHECKS
  task automatic check(bit ok, string what);
    if (ok) begin
      $display("pass %s", what);
    end else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  // reference cycles until locked reaches the level, or limit + 1
  task automatic cycles_until(logic level, int limit, output int cycles);
    cycles = 0;
    while (locked !== level && cycles <= limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  task automatic check_fb();
    int edges = 0;
    fork
      begin
        repeat (FB_CYCLES) @(posedge ref_clk);
      end
      forever @(posedge fb) edges++;
    join_any
    disable fork;
    check(edges >= FB_CYCLES - 1 && edges <= FB_CYCLES + 1,
          $sformatf("fb edges in %0d reference cycles: %0d", FB_CYCLES, edges));
  endtask

  // SEQUENCE
  initial begin
    int         cycles, drop;
    logic [7:0] status;

    repeat (RESET_CYCLES) @(posedge ref_clk);
    rst_n = 1;
    repeat (RESET_CYCLES) @(posedge ref_clk);

    set_rate(4);
    cycles_until(1, LOCK_LIMIT, cycles);
    check(cycles <= LOCK_LIMIT, $sformatf("lock at 3.2 GHz in %0d of %0d reference cycles", cycles, LOCK_LIMIT));
    check_fb();
    read_register(STATUS, status);
    check(status[7] === 1'b1, $sformatf("STATUS reads locked (0x%02h)", status));

    set_rate(2);
    cycles_until(0, DROP_LIMIT, drop);
    check(drop <= DROP_LIMIT, $sformatf("locked falls in %0d of %0d reference cycles", drop, DROP_LIMIT));
    cycles_until(1, RELOCK_LIMIT - drop, cycles);
    cycles += drop;
    check(cycles <= RELOCK_LIMIT, $sformatf("relock at 2.4 GHz in %0d of %0d reference cycles", cycles, RELOCK_LIMIT));
    check_fb();

    check(!cal_fail_seen, "cal_fail stayed low");

    if (failures > 0) $fatal(1, "lunaquad_model_example: FAIL, %0d of the checks failed", failures);
    $display("lunaquad_model_example: PASS");
    $finish;
  end
endmodule

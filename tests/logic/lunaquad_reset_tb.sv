// Reset test of the control logic: every output bit must be known from reset onwards.
`timescale 1ns / 1ps
module lunaquad_reset_tb;
  localparam int RUN_CYCLES = 3000;

  logic       ref_clk = 0, rst_n = 1, reg_write = 0, fb = 0, wide = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  wire  [7:0] reg_rdata;
  wire  [2:0] band, mod;
  wire  [3:0] icp;
  wire  [1:0] preset;
  wire        cmfb_force, pd, locked, cal_fail, busy;

  lunaquad_control dut (.*);

  int unknown_outputs = 0, samples = 0;

  // STIMULUS CLOCKS
  // fb runs at 73 MHz against the 100 MHz reference, so every counter window closes
  // on an asynchronous edge.
  always #5.0 ref_clk = !ref_clk;
  initial begin
    #3.1;
    forever #6.85 fb = !fb;
  end

  // OUTPUT WATCH
  // Every output bit that is X or Z at a sample counts once.
  wire [31:0] outputs = {reg_rdata, band, mod, icp, preset, cmfb_force, pd, locked, cal_fail, busy};

  task automatic sample(string where);
    samples++;
    for (int i = 0; i < 28; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20) $display("unknown output bit %0d at %0t (%s)", i, $time, where);
      end
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;
  endtask

  bit running = 0;
  always @(negedge ref_clk) if (running) begin
    reg_addr = reg_write ? reg_addr : 4'((reg_addr + 1) % 16);
    #1 sample("run");
  end

  initial begin
    // reset asserted before any clock edge
    #0.5 rst_n = 0;
    #0.5 sample("reset asserted");
    repeat (5) @(posedge ref_clk);
    #1 sample("reset held");
    @(negedge ref_clk) rst_n = 1;
    running = 1;

    // start-up with a sweep, then manual mode and power-down
    repeat (20) @(posedge ref_clk);
    write_register(4'd0, 8'h0c);
    repeat (RUN_CYCLES) @(posedge ref_clk);
    write_register(4'd1, 8'h85);
    write_register(4'd2, 8'h88);
    write_register(4'd0, 8'h03);
    wide = 1;
    repeat (200) @(posedge ref_clk);
    wide = 0;
    repeat (200) @(posedge ref_clk);
    write_register(4'd0, 8'h10);
    repeat (50) @(posedge ref_clk);

    // reset asserted again between edges
    #2.3 rst_n = 0;
    #0.2 sample("reset asserted again");
    running = 0;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule

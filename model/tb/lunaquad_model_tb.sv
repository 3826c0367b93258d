// Model testbench: cold start, phase steps at every rate, CMFB in a long lock and every rate change.
module lunaquad_model_tb;
  import lunaquad_model_pkg::*;

  localparam int LOCK_LIMIT = 4000;        // reference cycles allowed for a lock
  localparam int SETTLE_CYCLES = 400;      // in lock before a step
  localparam int PRE_STEP_CYCLES = 20;     // recorded ahead of a step, for the static error
  localparam int STEP_CYCLES = 160;
  localparam int RELOCK_CYCLES = 1000;     // recorded at least, after a rate change
  localparam int RELOCK_LIMIT = 3000;      // reference cycles allowed for a relock with its sweep
  localparam int CMFB_LIMIT = 200000;      // reference cycles watched for two CMFB turn-ons
  localparam real STEP = 0.5e-9;           // s, reference phase step
  localparam real SHIFTS[3] = '{1.0, 1.03, 0.97};       // ring frequency after calibration
  localparam string SHIFT_NAMES[3] = '{"nominal", "up", "down"};

  logic       ref_clk = 0, rst_n = 0, reg_write = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  wire  [7:0] reg_rdata;
  wire        fb, locked, cal_fail, busy;

  lunaquad_model dut (.*);

  real   period, shift = 0.0;
  int    trace, turn_ons = 0;
  bit    recording = 0;
  string trace_path;

  // REFERENCE
  // A requested shift moves the next rising edge earlier, while the reference is low.
  initial begin
    period = 1.0 / parameter_value("f_ref");
    forever begin
      ref_clk = 1;
      #(0.5 * period);
      ref_clk = 0;
      #(0.5 * period - shift);
      shift = 0.0;
    end
  end

  // TRACE
  function automatic real control_vd();
    return 2.0 * trajectory_value(dut.analog.loop_filter.control_c0, dut.analog.loop_filter.control_c1,
                                  dut.analog.loop_filter.control_c2, dut.analog.loop_filter.control_c3,
                                  dut.analog.loop_filter.control_l2, dut.analog.loop_filter.control_l3,
                                  dut.analog.loop_filter.control_t0, $realtime);
  endfunction

  function automatic real common_mode();
    return dut.analog.loop_filter.common_v0
         + dut.analog.loop_filter.common_slope * ($realtime - dut.analog.loop_filter.common_t0);
  endfunction

  always @(posedge ref_clk) if (recording)
    $fdisplay(trace, "ref %.15e %.9e %.9e %0d %0d", $realtime, control_vd(), common_mode(),
              locked, dut.analog.cmfb_on);

  always @(posedge fb) if (recording) $fdisplay(trace, "fb %.15e", $realtime);

  always @(dut.analog.cmfb_on) if (recording) begin
    if (dut.analog.cmfb_on) begin
      $fdisplay(trace, "cmfb_on %.15e", $realtime);
      turn_ons++;
    end else begin
      $fdisplay(trace, "cmfb_off %.15e", $realtime);
    end
  end

  // a sweep starts when SETTLE is entered from anywhere but COUNT
  logic [3:0] last_state = 0;
  always @(posedge ref_clk) begin
    if (recording && dut.control.state == 4'd4 && last_state != 4'd4 && last_state != 4'd5)
      $fdisplay(trace, "sweep %.15e", $realtime);
    last_state <= dut.control.state;
  end

  task automatic mark(string name, real t);
    $fdisplay(trace, "mark %s %.15e", name, t);
  endtask

  // REGISTER PORT
  task automatic write_register(logic [3:0] address, logic [7:0] data, output real taken);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(posedge ref_clk);
    taken = $realtime;
    #(0.25 * period);
    reg_write = 0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #(0.25 * period);
    data = reg_rdata;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_power_up();
    for (int n = 0; n < 10 && dut.pd; n++) @(negedge dut.pd or posedge ref_clk);
  endtask

  task automatic wait_locked();
    for (int n = 0; n < LOCK_LIMIT && !locked; n++) @(posedge ref_clk);
  endtask

  task automatic reset_all();
    rst_n = 0;
    wait_cycles(10);
    rst_n = 1;
    wait_cycles(10);
  endtask

  task automatic change_rate(int rate, output real taken);
    write_register(4'd0, 8'h08 | 8'(rate), taken);
  endtask

  // RING SHIFT
  // Every band of the ring moves by the same factor, as rppd does with the die temperature.
  real calibrated[BANDS][RING_POINTS];

  task automatic keep_ring();
    foreach (calibrated[b, k]) calibrated[b][k] = dut.analog.ring_vco.frequency[b][k];
  endtask

  task automatic shift_ring(real factor);
    foreach (calibrated[b, k]) dut.analog.ring_vco.frequency[b][k] = factor * calibrated[b][k];
  endtask

  // SCENARIOS
  initial begin
    real  taken;
    logic [7:0] value;

    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no trace file, run with +trace=FILE");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_path);

    // cold start at 3.2 GHz
    reset_all();
    recording = 1;
    change_rate(4, taken);
    wait_power_up();
    mark("cold_start", $realtime);
    wait_locked();
    wait_cycles(300);
    recording = 0;
    mark("end", $realtime);
    for (int r = 0; r < 5; r++) begin
      read_register(4'(4 + r), value);
      $fdisplay(trace, "register table_%0d %0d", r, value);
    end
    read_register(4'd3, value);
    $fdisplay(trace, "register status %0d", value);

    // phase steps, 3.2 GHz last
    for (int r = 0; r < 5; r++) begin
      change_rate(r, taken);
      wait_locked();
      wait_cycles(SETTLE_CYCLES);
      @(negedge ref_clk);
      mark($sformatf("step_%0d", r), $realtime + 0.5 * period + PRE_STEP_CYCLES * period - STEP);
      recording = 1;
      wait_cycles(PRE_STEP_CYCLES);
      $fdisplay(trace, "lock %0d %.9e %.9e", r, control_vd(), common_mode());
      shift = STEP;
      wait_cycles(STEP_CYCLES);
      recording = 0;
      mark("end", $realtime);
    end

    // long lock at 3.2 GHz
    recording = 1;
    turn_ons = 0;
    mark("cmfb", $realtime);
    for (int n = 0; n < CMFB_LIMIT && turn_ons < 2; n++) @(posedge ref_clk);
    wait_cycles(300);
    recording = 0;
    mark("end", $realtime);

    // rate changes, each pair after its own cold start at rate 0
    // The shift lands with the change to the second rate, after calibration and the first lock,
    // as if the die had warmed since. The change presets the control, so the loop starts from
    // the same state as after a slow drift.
    keep_ring();
    foreach (SHIFTS[s])
      for (int first = 0; first < 5; first++)
        for (int second = 0; second < 5; second++) if (second != first) begin
          shift_ring(1.0);
          reset_all();
          recording = s == 0 && first == 0 && second == 1;
          change_rate(0, taken);
          wait_power_up();
          if (recording) mark("cold_start_0", $realtime);
          wait_locked();
          wait_cycles(recording ? 300 : 100);
          if (recording) mark("end", $realtime);
          recording = 0;
          if (first != 0) begin
            change_rate(first, taken);
            wait_locked();
            wait_cycles(200);
          end
          recording = 1;
          change_rate(second, taken);
          shift_ring(SHIFTS[s]);
          mark($sformatf("relock_%s_%0d_%0d", SHIFT_NAMES[s], first, second), taken);
          // the old lock drops within a few cycles of the write
          wait_cycles(10);
          for (int n = 10; n < RELOCK_LIMIT && !locked; n++) @(posedge ref_clk);
          wait_cycles(300);
          while ($realtime - taken < RELOCK_CYCLES * period) @(posedge ref_clk);
          recording = 0;
          mark("end", $realtime);
        end
    shift_ring(1.0);

    $fdisplay(trace, "done");
    $fclose(trace);
    $finish;
  end
endmodule

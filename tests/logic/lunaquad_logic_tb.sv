// Self-checking bench of the control logic with its loops closed around the real-number model.
module lunaquad_logic_tb;
  import lunaquad_model_pkg::*;

  localparam int  LOCK_LIMIT   = 4000;   // reference cycles for a cold start to lock
  localparam int  RELOCK_LIMIT = 400;    // 4 us, the relock limit of the specification
  localparam int  FB_WINDOW    = 256;    // reference cycles over which fb is counted in lock
  localparam real GAIN_NOMINAL = 40e-6 * 640e6 / 32.0;   // icp x Kvco / N, A Hz / V
  localparam real TRIM_LOW     = 0.7;
  localparam real TRIM_HIGH    = 1.4;
  localparam real DRIFT        = 0.97;   // ring frequency after the drift
  localparam int  DRIFT_STEPS  = 30;
  localparam int  DRIFT_SPACING = 20;    // reference cycles between drift steps

  // state codes of the sequencer, as STATUS shows them
  localparam logic [3:0] OFF = 4'd0, MANUAL = 4'd1, SETTLE = 4'd4, COUNT = 4'd5, LOAD = 4'd7,
                         LOCKED = 4'd9, FAIL = 4'd10;

  logic       ref_clk = 0, rst_n = 0, reg_write = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  wire  [7:0] reg_rdata;
  wire        fb, locked, cal_fail, busy;

  lunaquad_model dut (.*);

  real   period, shift = 0.0;
  int    failures = 0, checks = 0;
  string case_name;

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

  // CHECKS
  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic void check(string name, bit ok, string detail = "");
    checks++;
    if (ok) begin
      $display("pass %s %s", name, detail);
    end else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endfunction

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
    #(0.25 * period);
    data = reg_rdata;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_locked(int limit, output int cycles);
    for (cycles = 0; cycles < limit && !locked; cycles++) @(posedge ref_clk);
  endtask

  task automatic reset_all();
    rst_n = 0;
    wait_cycles(10);
    rst_n = 1;
    wait_cycles(10);
  endtask

  task automatic start_rate(int rate);
    write_register(4'd0, 8'h08 | 8'(rate));
  endtask

  // SEQUENCER WATCH
  logic [3:0] state;
  bit         swept = 0;
  assign state = dut.control.state;
  logic [3:0] last_state;
  int         sweeps = 0;
  always @(posedge ref_clk) begin
    if (state == SETTLE) swept = 1;
    if (state == SETTLE && last_state != SETTLE && last_state != COUNT) sweeps++;
    last_state = state;
  end

  // +states prints every step of the sequencer
  bit show_states = 0;
  initial show_states = $test$plusargs("states");
  always @(state) if (show_states)
    $display("state %0d at %g s, locked %0d, band %0d, icp %0d", state, $realtime, locked,
             dut.band, dut.icp);
  always @(locked) if (show_states) $display("locked %0d at %g s", locked, $realtime);

  // TRUE CURVES FROM THE PARAMETER FILE
  function automatic real ring_point(int b, int k);
    return parameter_value($sformatf("ring_f_%0d_%0d", b, k));
  endfunction

  function automatic real vd_point(int k);
    return parameter_value($sformatf("ring_vd_%0d", k));
  endfunction

  // f(vd) of band b, linear between points and beyond the ends, as the model takes it
  function automatic real ring_f(int b, real vd);
    int j = 0;
    while (j < RING_POINTS - 2 && vd > vd_point(j + 1)) j++;
    return ring_point(b, j) + (ring_point(b, j + 1) - ring_point(b, j))
           / (vd_point(j + 1) - vd_point(j)) * (vd - vd_point(j));
  endfunction

  // local Kvco (Hz per differential volt) where band b crosses f
  function automatic real local_kvco(int b, real f);
    for (int j = 0; j < RING_POINTS - 1; j++)
      if (f >= ring_point(b, j) && f <= ring_point(b, j + 1))
        return (ring_point(b, j + 1) - ring_point(b, j)) / (vd_point(j + 1) - vd_point(j));
    return 0.0;
  endfunction

  function automatic real nominal_current(int code);
    real mantissa[4] = '{1.0, 1.2, 1.45, 1.75};
    real exponent[4] = '{1.0, 2.1, 4.3, 8.9};
    return 10e-6 * mantissa[code % 4] * exponent[code / 4];
  endfunction

  function automatic real rate_n(int rate);
    return 4.0 * (rate + 4);
  endfunction

  function automatic real count_hz();
    return parameter_value("f_ref") / 2.0;   // one count of 64 cycles at N = 32
  endfunction

  // CALIBRATION RESULT
  task automatic check_counts(string tag);
    real low_vd = parameter_value("preset_lo_vd"), high_vd = parameter_value("preset_hi_vd");
    for (int b = 0; b < 8; b++) begin
      real expected_low  = ring_f(b, low_vd) / count_hz();
      real expected_high = ring_f(b, high_vd) / count_hz();
      int  low  = dut.control.sequencer.count_low[b];
      int  high = dut.control.sequencer.count_high[b];
      check($sformatf("%s_count_low_band%0d", tag, b), magnitude(low - expected_low) <= 1.0,
            $sformatf("%0d counted, %.2f true", low, expected_low));
      check($sformatf("%s_count_high_band%0d", tag, b), magnitude(high - expected_high) <= 1.0,
            $sformatf("%0d counted, %.2f true", high, expected_high));
    end
  endtask

  task automatic check_calibration(string tag, int rates_expected = 5);
    logic [7:0] entry;
    real        low_vd = parameter_value("preset_lo_vd"), high_vd = parameter_value("preset_hi_vd");

    check_counts(tag);

    // each table entry brackets its target and trims the gain
    for (int r = 0; r < rates_expected; r++) begin
      int  b, code, span, best_code;
      real target = rate_n(r) * parameter_value("f_ref");
      real current, ratio, wanted, best;
      read_register(4'(4 + r), entry);
      b = entry[6:4];
      code = entry[3:0];
      check($sformatf("%s_table%0d_valid", tag, r), entry[7], $sformatf("entry 0x%02h", entry));
      check($sformatf("%s_table%0d_brackets", tag, r),
            ring_f(b, low_vd) < target && target < ring_f(b, high_vd),
            $sformatf("band %0d from %.3f to %.3f GHz, target %.3f GHz", b, ring_f(b, low_vd) / 1e9,
                      ring_f(b, high_vd) / 1e9, target / 1e9));

      span = int'(dut.control.sequencer.count_high[b]) - int'(dut.control.sequencer.count_low[b]);
      wanted = 19.2e-6 * rate_n(r) / span;
      best_code = 0;
      best = 1e9;
      for (int c = 0; c < 16; c++)
        if (magnitude($ln(nominal_current(c) / wanted)) < best) begin
          best = magnitude($ln(nominal_current(c) / wanted));
          best_code = c;
        end
      check($sformatf("%s_table%0d_trim_code", tag, r), code == best_code,
            $sformatf("code %0d, nearest in log to %.2f uA is %0d", code, wanted * 1e6, best_code));

      current = 0.5 * (parameter_value($sformatf("icp_up_%0d", code))
                       + parameter_value($sformatf("icp_dn_%0d", code)));
      ratio = current * local_kvco(b, target) / rate_n(r) / GAIN_NOMINAL;
      $display("trim_ratio %s rate %0d = %.3f", tag, r, ratio);
      check($sformatf("%s_table%0d_trim_ratio", tag, r), ratio >= TRIM_LOW && ratio <= TRIM_HIGH,
            $sformatf("%.3f of nominal", ratio));
    end
  endtask

  // LOCK AT THE REQUESTED RATE
  int fb_edges = 0;
  always @(posedge fb) fb_edges++;

  task automatic check_lock(string tag, int rate);
    logic [7:0] status;
    int         edges_before;
    check($sformatf("%s_locked", tag), locked);
    check($sformatf("%s_mod", tag), dut.mod == 3'(rate), $sformatf("mod %0d", dut.mod));
    check($sformatf("%s_closed", tag), dut.preset == 2'd0 && !dut.cmfb_force && !dut.pd);
    edges_before = fb_edges;
    wait_cycles(FB_WINDOW);
    check($sformatf("%s_fb_rate", tag), magnitude(fb_edges - edges_before - FB_WINDOW) <= 1,
          $sformatf("%0d fb edges in %0d reference cycles", fb_edges - edges_before, FB_WINDOW));
    read_register(4'd3, status);
    check($sformatf("%s_status", tag), status[7] && !status[5] && !status[4] && status[3:0] == LOCKED,
          $sformatf("STATUS 0x%02h", status));
  endtask

  task automatic cold_start(string tag, int rate, output int cycles);
    reset_all();
    sweeps = 0;
    start_rate(rate);
    wait_locked(LOCK_LIMIT, cycles);
    $display("cold_start_us %s = %.2f", tag, cycles * period * 1e6);
    check($sformatf("%s_one_sweep", tag), sweeps == 1, $sformatf("%0d sweeps", sweeps));
  endtask

  // DRIFT OF THE RING
  task automatic scale_ring(real factor);
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < RING_POINTS; k++)
        dut.analog.ring_vco.frequency[b][k] = dut.analog.ring_vco.frequency[b][k] * factor;
  endtask

  // A temperature drift is slow against the loop, so it is applied in small steps.
  task automatic drift_ring(real factor, int steps, int spacing);
    real step = $pow(factor, 1.0 / steps);
    repeat (steps) begin
      scale_ring(step);
      wait_cycles(spacing);
    end
  endtask

  // a drift that runs beside the checks
  bit drift_request = 0;
  initial forever begin
    wait (drift_request);
    drift_ring(DRIFT, DRIFT_STEPS, DRIFT_SPACING);
    drift_request = 0;
  end

  // CASES
  task automatic case_cold_start();
    int cycles;
    for (int r = 0; r < 5; r++) begin
      string tag = $sformatf("cold_start_rate%0d", r);
      cold_start(tag, r, cycles);
      check($sformatf("%s_in_time", tag), locked, $sformatf("%0d cycles", cycles));
      check_calibration(tag);
      check_lock(tag, r);
    end
  endtask

  // Every ordered pair once: 0 1 0 2 0 3 0 4 1 2 1 3 1 4 2 3 2 4 3 4 0.
  task automatic case_rate_changes();
    int         path[21] = '{0, 1, 0, 2, 0, 3, 0, 4, 1, 2, 1, 3, 1, 4, 2, 3, 2, 4, 3, 4, 0};
    int         cycles, dropped;
    logic [7:0] entry;
    real        worst = 0.0;
    cold_start("rate_change_start", 0, cycles);
    check("rate_change_start_locked", locked);
    wait_cycles(100);
    for (int i = 1; i < 21; i++) begin
      string tag = $sformatf("rate_change_%0d_%0d", path[i - 1], path[i]);
      swept = 0;
      start_rate(path[i]);
      for (dropped = 0; dropped < 5 && locked; dropped++) @(posedge ref_clk);
      check($sformatf("%s_lock_dropped", tag), !locked, $sformatf("%0d cycles", dropped));
      wait_locked(RELOCK_LIMIT, cycles);
      cycles += dropped + 1;
      if (cycles * period > worst) worst = cycles * period;
      $display("relock_us %s = %.2f", tag, cycles * period * 1e6);
      check($sformatf("%s_relocked", tag), locked, $sformatf("%0d cycles", cycles));
      check($sformatf("%s_from_table", tag), !swept);
      read_register(4'(4 + path[i]), entry);
      check($sformatf("%s_codes", tag), entry[7] && dut.band == entry[6:4] && dut.icp == entry[3:0],
            $sformatf("band %0d icp %0d, entry 0x%02h", dut.band, dut.icp, entry));
      check_lock(tag, path[i]);
    end
    $display("relock_us worst = %.2f", worst * 1e6);
  endtask

  task automatic case_overrides();
    int         cycles;
    logic [7:0] entry, status;
    logic [3:0] other_icp;
    cold_start("override_start", 2, cycles);
    check("override_start_locked", locked);
    read_register(4'd6, entry);
    other_icp = entry[3:0] == 4'd15 ? 4'd14 : entry[3:0] + 4'd1;

    write_register(4'd2, {4'h8, other_icp});
    write_register(4'd1, {5'b10000, entry[6:4]});
    wait_cycles(3);
    check("override_outputs", dut.icp == other_icp && dut.band == entry[6:4],
          $sformatf("band %0d icp %0d", dut.band, dut.icp));
    wait_cycles(500);
    check("override_still_locked", locked);

    // manual mode from a running loop
    write_register(4'd0, 8'h02);
    wait_cycles(3);
    read_register(4'd3, status);
    check("manual_state", status[3:0] == MANUAL && !busy, $sformatf("STATUS 0x%02h", status));
    check("manual_outputs", dut.preset == 2'd0 && !dut.cmfb_force && !dut.pd && dut.mod == 3'd2
          && dut.icp == other_icp && dut.band == entry[6:4]);
    wait_cycles(200);
    check("manual_locked", locked);

    // back to the table
    write_register(4'd0, 8'h0a);
    write_register(4'd1, 8'h00);
    write_register(4'd2, 8'h00);
    wait_locked(RELOCK_LIMIT, cycles);
    wait_cycles(3);
    check("override_cleared_outputs", dut.icp == entry[3:0] && dut.band == entry[6:4],
          $sformatf("band %0d icp %0d, entry 0x%02h", dut.band, dut.icp, entry));
    check_lock("override_cleared", 2);

    // register port corners
    write_register(4'd0, 8'h0f);
    read_register(4'd0, status);
    check("register_rate_above_4_ignored", status == 8'h0a, $sformatf("CTRL 0x%02h", status));
    wait_cycles(50);
    check("register_rate_above_4_keeps_lock", locked && state == LOCKED);
    for (int address = 9; address < 16; address++) begin
      read_register(4'(address), status);
      check($sformatf("register_%0d_reads_zero", address), status == 8'd0, $sformatf("0x%02h", status));
    end
  endtask

  // Manual mode straight after reset, as the transistor loop uses it.
  task automatic case_manual();
    int         cycles, rate = 4;
    logic [7:0] entry, status;
    cold_start("manual_calibration", rate, cycles);
    read_register(4'(4 + rate), entry);
    reset_all();
    write_register(4'd1, {5'b10000, entry[6:4]});
    write_register(4'd2, {4'h8, entry[3:0]});
    write_register(4'd0, 8'(rate));
    wait_cycles(3);
    check("manual_reset_outputs", dut.preset == 2'd0 && !dut.cmfb_force && !dut.pd
          && dut.mod == 3'(rate) && dut.band == entry[6:4] && dut.icp == entry[3:0]);
    wait_locked(LOCK_LIMIT, cycles);
    $display("manual_lock_us = %.2f", cycles * period * 1e6);
    read_register(4'd3, status);
    check("manual_reset_locked", locked && status[3:0] == MANUAL && !busy,
          $sformatf("%0d cycles, STATUS 0x%02h", cycles, status));
  endtask

  task automatic case_loss();
    int         cycles;
    logic [7:0] status, entry;
    cold_start("loss_start", 3, cycles);
    check("loss_start_locked", locked);
    wait_cycles(200);
    swept = 0;
    @(posedge ref_clk);
    shift = 4e-9;
    for (cycles = 0; cycles < 100 && locked; cycles++) @(posedge ref_clk);
    check("loss_declared", !locked, $sformatf("%0d cycles after a 4 ns reference step", cycles));
    read_register(4'd3, status);
    check("loss_sticky", status[6], $sformatf("STATUS 0x%02h", status));
    wait_locked(LOCK_LIMIT, cycles);
    check("loss_resweep", swept);
    read_register(4'd7, entry);
    check("loss_table_valid", entry[7], $sformatf("entry 0x%02h", entry));
    check_lock("loss_relocked", 3);
    read_register(4'd3, status);
    check("loss_still_sticky", status[6]);
    write_register(4'd3, 8'h00);
    read_register(4'd3, status);
    check("loss_cleared", !status[6], $sformatf("STATUS 0x%02h", status));
  endtask

  task automatic case_pd_reset();
    int         cycles;
    logic [7:0] status, entry;

    // power-down while the low pass counts band 3
    reset_all();
    start_rate(1);
    for (cycles = 0; cycles < LOCK_LIMIT && !(state == COUNT && !dut.control.sequencer.sweep_high
         && dut.control.sequencer.sweep_band == 3'd3); cycles++) @(posedge ref_clk);
    check("pd_reached_sweep", state == COUNT);
    write_register(4'd0, 8'h19);
    wait_cycles(2);
    read_register(4'd3, status);
    check("pd_outputs", dut.pd && !busy && !locked && status[3:0] == OFF && !dut.cmfb_force,
          $sformatf("STATUS 0x%02h", status));
    wait_cycles(200);
    write_register(4'd0, 8'h09);
    wait_locked(LOCK_LIMIT, cycles);
    check("pd_restart_locked", locked, $sformatf("%0d cycles", cycles));
    check_calibration("pd_restart");
    check_lock("pd_restart", 1);

    // reset while the high pass counts band 5
    reset_all();
    start_rate(1);
    for (cycles = 0; cycles < LOCK_LIMIT && !(state == COUNT && dut.control.sequencer.sweep_high
         && dut.control.sequencer.sweep_band == 3'd5); cycles++) @(posedge ref_clk);
    check("reset_reached_sweep", state == COUNT && dut.control.sequencer.sweep_high);
    #(0.3 * period);
    rst_n = 0;
    #(0.1 * period);
    check("reset_outputs", dut.pd && !busy && !locked && !cal_fail && dut.preset == 2'd1
          && !dut.cmfb_force && dut.band == 3'd0 && dut.icp == 4'd0 && dut.mod == 3'd0);
    wait_cycles(5);
    for (int r = 0; r < 5; r++) begin
      read_register(4'(4 + r), entry);
      check($sformatf("reset_table%0d_cleared", r), entry == 8'd0, $sformatf("entry 0x%02h", entry));
    end
    rst_n = 1;
    wait_cycles(10);
    start_rate(1);
    wait_locked(LOCK_LIMIT, cycles);
    check("reset_restart_locked", locked, $sformatf("%0d cycles", cycles));
    check_lock("reset_restart", 1);
  endtask

  task automatic case_reach();
    int         cycles;
    logic [7:0] entry;
    cold_start("reach", 4, cycles);
    check_calibration("reach");
    read_register(4'd8, entry);
    check("reach_not_band4", entry[6:4] != 3'd4, $sformatf("band %0d", entry[6:4]));
    check_lock("reach", 4);
  endtask

  // fb from 30 to 200 MHz over the sweep, above and below the reference; the bands of this
  // set overlap too little for every rate, so only the counts and one rate are checked
  task automatic case_extremes();
    int cycles;
    cold_start("extremes", 3, cycles);
    check_counts("extremes");
    check_lock("extremes", 3);
  endtask

  task automatic case_no_bracket();
    int         cycles;
    logic [7:0] entry, status;
    reset_all();
    start_rate(4);
    for (cycles = 0; cycles < LOCK_LIMIT && !cal_fail; cycles++) @(posedge ref_clk);
    wait_cycles(5);
    read_register(4'd3, status);
    check("no_bracket_cal_fail", cal_fail && status[5], $sformatf("STATUS 0x%02h", status));
    check("no_bracket_failed_state", status[3:0] == FAIL && !busy && !locked);
    check("no_bracket_loop_open", dut.preset == 2'd1);
    read_register(4'd8, entry);
    check("no_bracket_table4_invalid", !entry[7], $sformatf("entry 0x%02h", entry));
    check_calibration("no_bracket", 4);
    wait_cycles(500);
    check("no_bracket_stays_failed", cal_fail && !locked && !busy);

    start_rate(3);
    wait_locked(RELOCK_LIMIT, cycles);
    check("no_bracket_other_rate_cal_fail_low", !cal_fail);
    check_lock("no_bracket_rate3", 3);

    swept = 0;
    start_rate(4);
    wait_cycles(5);
    check("no_bracket_back_to_fail", cal_fail && state == FAIL && !swept);
  endtask

  task automatic case_drift();
    int         cycles;
    logic [7:0] entry, status;

    // relock from a stale entry times out, then the sweep finds band 6
    cold_start("drift_timeout_start", 0, cycles);
    check("drift_timeout_start_locked", locked);
    read_register(4'd8, entry);
    check("drift_timeout_calibrated_band5", entry == {1'b1, 3'd5, entry[3:0]}, $sformatf("entry 0x%02h", entry));
    swept = 0;
    drift_ring(DRIFT, DRIFT_STEPS, DRIFT_SPACING);
    check("drift_timeout_rate0_holds", locked && !swept);
    start_rate(4);
    for (cycles = 0; cycles < 400 && !swept; cycles++) @(posedge ref_clk);
    check("drift_timeout_swept_after_timeout", swept && cycles > 280 && cycles < 320,
          $sformatf("sweep %0d cycles after the rate change", cycles));
    wait_locked(LOCK_LIMIT, cycles);
    read_register(4'd8, entry);
    check("drift_timeout_band6", entry == {1'b1, 3'd6, entry[3:0]}, $sformatf("entry 0x%02h", entry));
    check_lock("drift_timeout", 4);

    // a loss sweeps again, and a time-out before anything has locked since ends in cal_fail
    sweeps = 0;
    scale_ring(1.08);
    for (cycles = 0; cycles < LOCK_LIMIT && state != LOAD; cycles++) @(posedge ref_clk);
    check("drift_retry_swept", sweeps == 1 && state == LOAD, $sformatf("%0d sweeps", sweeps));
    scale_ring(1.2);
    for (cycles = 0; cycles < 400 && state != FAIL; cycles++) @(posedge ref_clk);
    wait_cycles(5);
    read_register(4'd3, status);
    read_register(4'd8, entry);
    check("drift_retry_cal_fail", cal_fail && status[5] && status[3:0] == FAIL && !locked,
          $sformatf("STATUS 0x%02h after %0d cycles", status, cycles));
    check("drift_retry_table4_invalid", !entry[7] && sweeps == 1,
          $sformatf("entry 0x%02h, %0d sweeps", entry, sweeps));
    scale_ring(1.0 / (1.08 * 1.2));

    // a lock lost in operation retires the entry and sweeps again
    reset_all();
    scale_ring(1.0 / DRIFT);
    start_rate(4);
    wait_locked(LOCK_LIMIT, cycles);
    read_register(4'd8, entry);
    check("drift_loss_calibrated_band5", entry == {1'b1, 3'd5, entry[3:0]}, $sformatf("entry 0x%02h", entry));
    check_lock("drift_loss_start", 4);
    swept = 0;
    drift_request = 1;
    for (cycles = 0; cycles < 2 * DRIFT_STEPS * DRIFT_SPACING && locked; cycles++) @(posedge ref_clk);
    check("drift_loss_declared", !locked, $sformatf("%0d cycles into the drift", cycles));
    wait (!drift_request);
    wait_locked(LOCK_LIMIT, cycles);
    read_register(4'd3, status);
    check("drift_loss_sticky", status[6], $sformatf("STATUS 0x%02h", status));
    check("drift_loss_swept", swept);
    read_register(4'd8, entry);
    check("drift_loss_band6", entry == {1'b1, 3'd6, entry[3:0]}, $sformatf("entry 0x%02h", entry));
    check_lock("drift_loss", 4);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case, run with +case=NAME");
    void'(parameter_value("f_ref"));
    case (case_name)
      "cold_start":   case_cold_start();
      "rate_changes": case_rate_changes();
      "overrides":    case_overrides();
      "manual":       case_manual();
      "loss":         case_loss();
      "pd_reset":     case_pd_reset();
      "reach":        case_reach();
      "no_bracket":   case_no_bracket();
      "extremes":     case_extremes();
      "drift":        case_drift();
      default:        $fatal(1, "unknown case %s", case_name);
    endcase
    $display("case %s checks = %0d", case_name, checks);
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end
endmodule

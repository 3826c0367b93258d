// Ring oscillator and divider chain model: one phase integrator that yields the divided edges.
module lunaquad_ring (
  input  logic       enable,
  input  logic [2:0] band,
  input  logic [2:0] mod,
  input  real        control_c0, control_c1, control_c2, control_c3,
  input  real        control_l2, control_l3, control_t0,
  input  int         revision,
  output logic       fb
);
  import lunaquad_model_pkg::*;

  localparam real SUBSTEP = 1e-9;       // s, longest stretch integrated on one tuning segment
  localparam int  HORIZON = 100000;     // substeps searched for the next count

  real control_points[RING_POINTS];
  real frequency[BANDS][RING_POINTS];
  real divider_delay;

  // half of vtp - vtn, as the filter last gave it
  real latched_c0, latched_c1, latched_c2, latched_c3;
  real latched_l2, latched_l3, latched_t0;
  logic [2:0] counting_band;
  real phase;                           // ring cycles since the last terminal count
  real phase_time;
  int  modulus;
  int  generation = 0;

  initial begin
    for (int k = 0; k < RING_POINTS; k++) begin
      control_points[k] = parameter_value($sformatf("ring_vd_%0d", k));
      if (k > 0) assert (control_points[k] > control_points[k - 1])
        else $fatal(1, "ring_vd points not increasing");
    end
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < RING_POINTS; k++) begin
        frequency[b][k] = parameter_value($sformatf("ring_f_%0d_%0d", b, k));
        assert (frequency[b][k] > 0.0) else $fatal(1, "ring_f_%0d_%0d not positive", b, k);
      end
    divider_delay = parameter_value("div_delay_s");
    assert (divider_delay >= 0.0) else $fatal(1, "div_delay_s is negative");
    fb = 0;
    phase = 0.0;
    phase_time = 0.0;
    modulus = 32;
    counting_band = 0;
    latched_c0 = 0.0;
    latched_c1 = 0.0;
    latched_c2 = 0.0;
    latched_c3 = 0.0;
    latched_l2 = -1.0;
    latched_l3 = -1.0;
    latched_t0 = 0.0;
  end

  // CONTROL
  function automatic real control_value(real t);
    return trajectory_value(latched_c0, latched_c1, latched_c2, latched_c3, latched_l2, latched_l3,
                            latched_t0, t);
  endfunction

  function automatic real control_area(real t);
    return trajectory_area(latched_c0, latched_c1, latched_c2, latched_c3, latched_l2, latched_l3,
                           latched_t0, t);
  endfunction

  // TUNING CURVE
  // f(vd) is linear between the table points and extends the end segments beyond them.
  function automatic int segment(real vd);
    int j = 0;
    while (j < RING_POINTS - 2 && vd > control_points[j + 1]) j++;
    return j;
  endfunction

  function automatic real slope_of(logic [2:0] b, int j);
    return (frequency[b][j + 1] - frequency[b][j]) / (control_points[j + 1] - control_points[j]);
  endfunction

  function automatic real ring_frequency(real t);
    real vd = 2.0 * control_value(t);
    int  j = segment(vd);
    real f = frequency[counting_band][j] + slope_of(counting_band, j) * (vd - control_points[j]);
    assert (f > 0.0) else $fatal(1, "ring frequency not positive at vd %.3f V", vd);
    return f;
  endfunction

  // ring cycles from ta to tb, on the segment of the midpoint
  function automatic real segment_cycles(real ta, real tb);
    real vd = 2.0 * control_value(0.5 * (ta + tb));
    int  j = segment(vd);
    real s = slope_of(counting_band, j);
    real area = control_area(tb) - control_area(ta);
    return (frequency[counting_band][j] - s * control_points[j]) * (tb - ta) + 2.0 * s * area;
  endfunction

  function automatic real cycles(real ta, real tb);
    int  pieces = int'($ceil((tb - ta) / SUBSTEP));
    real total = 0.0;
    if (pieces < 1) pieces = 1;
    for (int i = 0; i < pieces; i++)
      total += segment_cycles(ta + (tb - ta) * i / pieces, ta + (tb - ta) * (i + 1) / pieces);
    return total;
  endfunction

  // NEXT TERMINAL COUNT
  function automatic real count_time();
    real ta = $realtime, tb, remaining = modulus - phase, step_cycles, t;
    for (int n = 0; n < HORIZON; n++) begin
      tb = ta + SUBSTEP;
      step_cycles = segment_cycles(ta, tb);
      if (step_cycles >= remaining) begin
        t = ta + remaining / ring_frequency(ta);
        for (int i = 0; i < 6; i++) begin
          t -= (segment_cycles(ta, t) - remaining) / ring_frequency(t);
          if (t < ta) t = ta;
          if (t > tb) t = tb;
        end
        return t;
      end
      remaining -= step_cycles;
      ta = tb;
    end
    $fatal(1, "no terminal count within %0d substeps", HORIZON);
    return 0.0;
  endfunction

  task automatic schedule();
    real due;
    generation++;
    if (!enable) return;
    due = count_time();
    fork
      wake(generation, due > $realtime ? due - $realtime : 0.0);
    join_none
  endtask

  // A forked process keeps its own copy of the generation as a task argument, because Icarus
  // shares automatic variables declared inside a fork between its processes.
  task automatic wake(int mine, real delay);
    #(delay);
    if (mine == generation) terminal_count();
  endtask

  // TERMINAL COUNT
  // The counter loads mod here, and fb rises a divider delay later.
  task automatic terminal_count();
    real period;
    phase += cycles(phase_time, $realtime) - modulus;
    phase_time = $realtime;
    assert (!$isunknown(mod) && mod <= 3'd4) else $fatal(1, "illegal modulus code %0d", mod);
    modulus = 4 * (int'(mod) + 4);
    period = modulus / ring_frequency($realtime);
    fork
      fb_pulse(0.5 * period);
    join_none
    schedule();
  endtask

  task automatic fb_pulse(real width);
    #(divider_delay);
    fb = 1;
    #(width);
    fb = 0;
  endtask

  // NEW CONTROL OR BAND
  task automatic advance();
    if (enable) phase += cycles(phase_time, $realtime);
    phase_time = $realtime;
  endtask

  always @(revision) begin
    advance();
    latched_c0 = control_c0;
    latched_c1 = control_c1;
    latched_c2 = control_c2;
    latched_c3 = control_c3;
    latched_l2 = control_l2;
    latched_l3 = control_l3;
    latched_t0 = control_t0;
    schedule();
  end

  always @(band) begin
    advance();
    assert (!$isunknown(band)) else $fatal(1, "band code unknown");
    counting_band = band;
    schedule();
  end

  // The counter starts from a known state when the ring starts.
  always @(enable) begin
    phase = 0.0;
    phase_time = $realtime;
    modulus = 4 * (int'(mod) + 4);
    schedule();
  end
endmodule

// Windowed CMFB model: on outside cmfb_on_v, off again inside cmfb_off_v, held on by force.
module lunaquad_cmfb (
  input  logic enable,
  input  logic force_on,
  input  logic held,             // a preset holds the lines
  input  real  common_v0,
  input  real  common_slope,
  input  real  common_t0,
  input  int   revision,
  output real  current,          // into each line
  output logic on
);
  import lunaquad_model_pkg::*;

  real target, correction, on_window, off_window;
  localparam real TOLERANCE = 1e-9;   // V, so that a wake-up at a threshold always switches
  int  generation = 0;

  initial begin
    target     = parameter_value("vcm_ref_v");
    correction = parameter_value("cmfb_i");
    on_window  = parameter_value("cmfb_on_v");
    off_window = parameter_value("cmfb_off_v");
    assert (correction > 0.0) else $fatal(1, "cmfb_i must be positive");
    assert (on_window > off_window && off_window > 0.0) else $fatal(1, "CMFB window thresholds out of order");
    current = 0.0;
    on = 0;
  end

  function automatic real common_now();
    return common_v0 + common_slope * ($realtime - common_t0);
  endfunction

  function automatic bit outside(real error, real window);
    return error > window + TOLERANCE || error < -window - TOLERANCE;
  endfunction

  function automatic bit short_of(real error, real window);
    return error < window - TOLERANCE && error > -window + TOLERANCE;
  endfunction

  // WINDOW
  // The comparators act at the threshold crossings of the linear common mode. Under a preset
  // the preset buffer sets the common mode, and the window only follows force.
  task automatic decide();
    real error = common_now() - target;
    real distance, crossing;
    logic now_on;
    real  now_current;

    if (!enable) begin
      now_on = 0;
    end else if (held) begin
      now_on = force_on;
    end else if (on) begin
      now_on = force_on || outside(error, off_window);
    end else begin
      now_on = force_on || !short_of(error, on_window);
    end

    // correct towards the target until inside the off window
    now_current = 0.0;
    if (now_on && !held && outside(error, off_window))
      now_current = error > 0.0 ? -correction : correction;

    on = now_on;
    if (now_current != current) begin
      current = now_current;
      return;   // the filter answers with a new revision
    end

    // NEXT CROSSING
    generation++;
    if (!enable || held || common_slope == 0.0) return;
    if (now_current != 0.0 && (error > 0.0) == (common_slope > 0.0))
      return;   // the pump outruns the correction
    if (now_current != 0.0)
      distance = (error > 0.0 ? error : -error) - off_window;
    else if (!now_on)
      distance = common_slope > 0.0 ? on_window - error : on_window + error;
    else
      distance = common_slope > 0.0 ? off_window - error : off_window + error;
    crossing = distance / (common_slope > 0.0 ? common_slope : -common_slope);
    if (now_current != 0.0 || !now_on || distance > 0.0) begin
      if (crossing < 0.0) crossing = 0.0;
      fork
        wake(generation, crossing);
      join_none
    end
  endtask

  // The generation goes in as an argument, so that each wake-up keeps its own copy in Icarus too.
  task automatic wake(int mine, real delay);
    #(delay);
    if (mine == generation) decide();
  endtask

  always @(revision, force_on, enable) decide();
endmodule

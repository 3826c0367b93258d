// Parameter file reader and shared waveform arithmetic of the block models.
package lunaquad_model_pkg;

  // PARAMETER FILE
  // Every name below must be present. The file is read on the first lookup, so no block
  // depends on the order in which initial processes start.
  localparam int RING_POINTS = 5;
  localparam int BANDS = 8;
  localparam int CODES = 16;

  real   values[string];
  bit    loaded = 0;

  function automatic void require(string name);
    if (!values.exists(name)) $fatal(1, "parameter %s missing from the parameter file", name);
  endfunction

  function automatic void check_complete();
    string scalars[$] = '{"f_ref", "pfd_reset_s", "pfd_dead_s", "wide_window_s", "div_delay_s",
                          "filter_r1", "filter_c1", "filter_c2", "filter_r3", "filter_c3",
                          "filter_ccm", "vcm_ref_v", "preset_lo_vd", "preset_hi_vd",
                          "preset_settle_s", "cm_charge_c", "cmfb_i", "cmfb_on_v", "cmfb_off_v",
                          "port_leak_a", "line_min_v", "line_max_v", "bias_settle_s"};
    foreach (scalars[i]) require(scalars[i]);
    for (int k = 0; k < RING_POINTS; k++) require($sformatf("ring_vd_%0d", k));
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < RING_POINTS; k++) require($sformatf("ring_f_%0d_%0d", b, k));
    for (int c = 0; c < CODES; c++) begin
      require($sformatf("icp_up_%0d", c));
      require($sformatf("icp_dn_%0d", c));
    end
  endfunction

  function automatic bit blank(string text);
    /*verilator no_inline_task*/
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {" ", "\t", "\n", "\r"})) return 0;
    return 1;
  endfunction

  // decimal number with an optional exponent, as atoreal accepts it
  function automatic bit number(string text);
    /*verilator no_inline_task*/
    int i = 0, digits = 0;
    if (i < text.len() && text[i] inside {"+", "-"}) i++;
    while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && text[i] inside {"e", "E"}) begin
      i++;
      if (i < text.len() && text[i] inside {"+", "-"}) i++;
      digits = 0;
      while (i < text.len() && text[i] inside {["0":"9"]}) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void load();
    string path, line, name, text, extra;
    int    fd, line_number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, run with +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (blank(line)) continue;
      if ($sscanf(line, "%s", name) == 1 && name[0] == "#") continue;
      if ($sscanf(line, "%s %s", name, text) != 2 || $sscanf(line, "%s %s %s", name, text, extra) == 3
          || !number(text))
        $fatal(1, "%s line %0d is not a name and a number: %s", path, line_number, line);
      if (values.exists(name)) $fatal(1, "%s line %0d repeats %s", path, line_number, name);
      values[name] = text.atoreal();
    end
    $fclose(fd);
    loaded = 1;
    check_complete();
  endfunction

  function automatic real parameter_value(string name);
    if (!loaded) load();
    require(name);
    return values[name];
  endfunction

  // CONTROL TRAJECTORY
  // Between events every filter node follows c0 + c1*h + c2*exp(l2*h) + c3*exp(l3*h),
  // with h the time since the last update.
  typedef struct {
    real c0, c1, c2, c3;
    real l2, l3;
    real t0;
  } trajectory_t;

  function automatic real trajectory_value(trajectory_t w, real t);
    /*verilator no_inline_task*/
    real h = t - w.t0;
    return w.c0 + w.c1 * h + w.c2 * $exp(w.l2 * h) + w.c3 * $exp(w.l3 * h);
  endfunction

  // integral of the trajectory from t0 to t
  function automatic real trajectory_area(trajectory_t w, real t);
    /*verilator no_inline_task*/
    real h = t - w.t0;
    return w.c0 * h + 0.5 * w.c1 * h * h
         + w.c2 * ($exp(w.l2 * h) - 1.0) / w.l2 + w.c3 * ($exp(w.l3 * h) - 1.0) / w.l3;
  endfunction

endpackage

// Parameter file reader and shared waveform arithmetic of the block models.
package lunaquad_model_pkg;

  // PARAMETER FILE
  // Every name below must be present. The file is read on the first lookup, so no block
  // depends on the order in which initial processes start.
  localparam int RING_POINTS = 5;
  localparam int BANDS = 8;
  localparam int CODES = 16;

  localparam int CAPACITY = 256;          // names a file may hold

  // Icarus has no associative arrays, so the names are searched in order.
  string names[CAPACITY];
  real   values[CAPACITY];
  int    count = 0;
  bit    loaded = 0;

  function automatic int find(string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic void require(string name);
    if (find(name) < 0) $fatal(1, "parameter %s missing from the parameter file", name);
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

  // Icarus has no inside operator, so the character classes are spelled out.
  function automatic bit space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit blank(string text);
    /*verilator no_inline_task*/
    for (int i = 0; i < text.len(); i++)
      if (!space(text[i])) return 0;
    return 1;
  endfunction

  // decimal number with an optional exponent, as atoreal accepts it
  function automatic bit number(string text);
    /*verilator no_inline_task*/
    int i = 0, digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // CORNER SELECTION
  // +params=FILE names the file, +corner=NAME picks NAME.txt from the shipped sets in
  // +params_dir=DIR, else in LUNAQUAD_PARAMS_DIR when defined at compile time, else in
  // model/params under the run directory.
`ifdef LUNAQUAD_PARAMS_DIR
  localparam string PARAMS_DIR = `LUNAQUAD_PARAMS_DIR;
`else
  localparam string PARAMS_DIR = "model/params";
`endif
  localparam int CORNERS = 5;

  // a function, because Icarus takes no unpacked array parameters
  function automatic string corner_name(int i);
    case (i)
      0: return "typical";
      1: return "slow";
      2: return "fast";
      3: return "slow_fast_rc";
      default: return "fast_hot";
    endcase
  endfunction

  function automatic string corner_file(string directory, string corner);
    return {directory, "/", corner, ".txt"};
  endfunction

  function automatic string listed(string list, string item);
    if (list.len() == 0) return item;
    return {list, ", ", item};
  endfunction

  function automatic string fitted_corners(string directory);
    string found = "";
    int    fd;
    for (int i = 0; i < CORNERS; i++) begin
      fd = $fopen(corner_file(directory, corner_name(i)), "r");
      if (fd != 0) begin
        $fclose(fd);
        found = listed(found, corner_name(i));
      end
    end
    if (found.len() == 0) return "none";
    return found;
  endfunction

  function automatic string parameter_file();
    string path, corner, directory, expected;
    bit    known;
    int    fd;

    if ($value$plusargs("params=%s", path)) begin
      if ($test$plusargs("corner=")) $fatal(1, "give either +params=FILE or +corner=NAME, not both");
      $display("lunaquad_model: parameters from %s", path);
      return path;
    end
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "no parameter set, run with +corner=NAME or +params=FILE");
    if (!$value$plusargs("params_dir=%s", directory)) directory = PARAMS_DIR;

    known = 0;
    expected = "";
    for (int i = 0; i < CORNERS; i++) begin
      if (corner == corner_name(i)) known = 1;
      expected = listed(expected, corner_name(i));
    end
    path = corner_file(directory, corner);
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "corner %s has no fitted parameter set (%s not found). Fitted corners in %s: %s. Expected: %s",
             corner, path, directory, fitted_corners(directory), expected);
    $fclose(fd);
    if (!known)
      $fatal(1, "corner %s is not a fitted corner. Expected: %s", corner, expected);
    $display("lunaquad_model: corner %s, parameters from %s", corner, path);
    return path;
  endfunction

  function automatic void load();
    string path, line, name, text, extra;
    int    fd, line_number;

    path = parameter_file();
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
      if (find(name) >= 0) $fatal(1, "%s line %0d repeats %s", path, line_number, name);
      if (count == CAPACITY) $fatal(1, "%s holds more than %0d parameters", path, CAPACITY);
      names[count] = name;
      values[count] = text.atoreal();
      count++;
    end
    $fclose(fd);
    loaded = 1;
    check_complete();
  endfunction

  function automatic real parameter_value(string name);
    if (!loaded) load();
    require(name);
    return values[find(name)];
  endfunction

  // CONTROL TRAJECTORY
  // Between events every filter node follows c0 + c1*h + c2*exp(l2*h) + c3*exp(l3*h),
  // with h the time since the last update. The terms are passed one by one because Icarus
  // takes neither unpacked structs nor unpacked arrays as arguments.
  function automatic real trajectory_value(real c0, real c1, real c2, real c3, real l2, real l3,
                                           real t0, real t);
    /*verilator no_inline_task*/
    real h = t - t0;
    return c0 + c1 * h + c2 * $exp(l2 * h) + c3 * $exp(l3 * h);
  endfunction

  // integral of the trajectory from t0 to t
  function automatic real trajectory_area(real c0, real c1, real c2, real c3, real l2, real l3,
                                          real t0, real t);
    /*verilator no_inline_task*/
    real h = t - t0;
    return c0 * h + 0.5 * c1 * h * h
         + c2 * ($exp(l2 * h) - 1.0) / l2 + c3 * ($exp(l3 * h) - 1.0) / l3;
  endfunction

endpackage

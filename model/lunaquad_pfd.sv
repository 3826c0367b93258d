// Tri-state PFD model with its reset pulse, dead zone and wide flag.
module lunaquad_pfd (
  input  logic enable,
  input  logic ref_clk,
  input  logic fb,
  output logic up,        // pump source switch conducting
  output logic dn,        // pump sink switch conducting
  output logic wide
);
  import lunaquad_model_pkg::*;

  real reset_pulse, dead_zone, window;
  real leading_time;
  logic up_set, dn_set;   // phase flops
  int  pulse = 0;         // counts pulses, so that stale wake-ups do nothing

  initial begin
    reset_pulse = parameter_value("pfd_reset_s");
    dead_zone   = parameter_value("pfd_dead_s");
    window      = parameter_value("wide_window_s");
    assert (reset_pulse > 0.0) else $fatal(1, "pfd_reset_s must be positive");
    assert (dead_zone >= 0.0)  else $fatal(1, "pfd_dead_s must not be negative");
    assert (window > 0.0)      else $fatal(1, "wide_window_s must be positive");
    {up_set, dn_set, up, dn, wide} = '0;
  end

  // LEADING AND LAGGING EDGES
  // A switch conducts once its pulse has lasted the dead zone or the other edge has come,
  // so errors below pfd_dead_s move no net charge.
  task automatic edge_arrived(bit is_up);
    if (is_up ? dn_set : up_set) begin
      up = 1;
      dn = 1;
      fork
        reset_after(pulse);
      join_none
    end else begin
      pulse++;
      leading_time = $realtime;
      if (dead_zone == 0.0) begin
        if (is_up) up = 1; else dn = 1;
      end
      fork
        conduct_after(pulse, is_up);
        wide_after(pulse);
      join_none
    end
  endtask

  // WAKE-UPS
  // Each takes the pulse count as an argument, so that it keeps its own copy in Icarus too.
  task automatic reset_after(int mine);
    #(reset_pulse);
    if (mine == pulse) clear(1);
  endtask

  task automatic conduct_after(int mine, bit is_up);
    #(dead_zone);
    if (mine == pulse && !(up && dn)) begin
      if (is_up) up = 1; else dn = 1;
    end
  endtask

  task automatic wide_after(int mine);
    #(window);
    if (mine == pulse) wide = 1;
  endtask

  task automatic clear(bit measured);
    assert (!measured || $realtime - leading_time > 0.0) else $fatal(1, "PFD pulse of no width");
    if (measured && $realtime - leading_time < window) wide = 0;
    pulse++;
    {up_set, dn_set, up, dn} = '0;
  endtask

  always @(posedge ref_clk) if (enable && !up_set) begin
    up_set = 1;
    edge_arrived(1);
  end

  always @(posedge fb) if (enable && !dn_set) begin
    dn_set = 1;
    edge_arrived(0);
  end

  always @(enable) if (!enable) begin
    clear(0);
    wide = 0;
  end
endmodule

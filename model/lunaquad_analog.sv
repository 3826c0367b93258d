// Analog blocks of lunaquad as real-number models, joined as in the top-level netlist.
module lunaquad_analog (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic [3:0] icp,
  input  logic [2:0] mod,
  input  logic [1:0] preset,
  input  logic       cmfb_force,
  input  logic       pd,
  output logic       fb,
  output logic       wide
);
  logic ready, up, dn, held, cmfb_on;
  real  pump_current, pump_common, cmfb_current;
  real  control_c0, control_c1, control_c2, control_c3, control_l2, control_l3, control_t0;
  real  common_v0, common_slope, common_t0;
  int   revision;

  lunaquad_bias bias (.pd, .ready);

  lunaquad_pfd pfd (.enable(ready), .ref_clk, .fb, .up, .dn, .wide);

  lunaquad_charge_pump charge_pump (
    .enable(ready), .up, .dn, .icp, .preset,
    .current(pump_current), .common_current(pump_common)
  );

  lunaquad_cmfb cmfb (
    .enable(ready), .force_on(cmfb_force), .held, .common_v0, .common_slope, .common_t0, .revision,
    .current(cmfb_current), .on(cmfb_on)
  );

  lunaquad_loop_filter loop_filter (
    .enable(ready), .preset, .pump_current, .common_current(pump_common), .cmfb_current,
    .control_c0, .control_c1, .control_c2, .control_c3, .control_l2, .control_l3, .control_t0,
    .common_v0, .common_slope, .common_t0, .held, .revision
  );

  lunaquad_ring ring_vco (
    .enable(ready), .band, .mod,
    .control_c0, .control_c1, .control_c2, .control_c3, .control_l2, .control_l3, .control_t0,
    .revision, .fb
  );
endmodule

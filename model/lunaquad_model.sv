// lunaquad as a real-number model: the analog block models around the control logic RTL.
module lunaquad_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       fb,
  output logic       locked,
  output logic       cal_fail,
  output logic       busy
);
  logic [2:0] band, mod;
  logic [3:0] icp;
  logic [1:0] preset;
  logic       cmfb_force, pd, wide;

  lunaquad_control control (
    .ref_clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .fb, .wide,
    .band, .icp, .mod, .preset, .cmfb_force, .pd, .locked, .cal_fail, .busy
  );

  lunaquad_analog analog (
    .ref_clk, .band, .icp, .mod, .preset, .cmfb_force, .pd, .fb, .wide
  );
endmodule

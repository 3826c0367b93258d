// Manual-mode wrapper of lunaquad_control for d_cosim, with one input and one output vector.
module lunaquad_cosim (
  input  logic [13:0] in_vector,   // rate[2:0] icp[3:0] band[2:0] rst_n wide fb ref, ref in bit 0
  output logic [14:0] out_vector   // locked pd cmfb_force preset[1:0] mod[2:0] icp[3:0] band[2:0]
);
  logic       ref_clk, fb, wide, rst_n;
  logic [2:0] band_setting, rate_setting;
  logic [3:0] icp_setting;

  logic       reg_write;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [2:0] step;

  logic [2:0] band, mod;
  logic [3:0] icp;
  logic [1:0] preset;
  logic       cmfb_force, pd, locked, cal_fail, busy;

  assign {rate_setting, icp_setting, band_setting, rst_n, wide, fb, ref_clk} = in_vector;
  assign out_vector = {locked, pd, cmfb_force, preset, mod, icp, band};

  // MANUAL MODE SET-UP
  // The control's own reset releases on the second reference edge, so the three writes
  // go out on steps 3 to 5: BAND and PUMP with their overrides, then CTRL with pd and
  // start low.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)              step <= 3'd0;
    else if (step != 3'd6)   step <= step + 3'd1;

  always_comb begin
    reg_write = 1'b1;
    case (step)
      3'd3:    begin reg_addr = 4'd1; reg_wdata = {5'b10000, band_setting}; end
      3'd4:    begin reg_addr = 4'd2; reg_wdata = {4'b1000, icp_setting}; end
      3'd5:    begin reg_addr = 4'd0; reg_wdata = {5'b00000, rate_setting}; end
      default: begin reg_addr = 4'd3; reg_wdata = 8'd0; reg_write = 1'b0; end
    endcase
  end

  lunaquad_control control (
    .ref_clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .fb, .wide,
    .band, .icp, .mod, .preset, .cmfb_force, .pd, .locked, .cal_fail, .busy
  );
endmodule

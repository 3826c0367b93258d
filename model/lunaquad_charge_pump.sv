// Charge pump model: code table, up and down currents, common-mode charge per cycle.
module lunaquad_charge_pump (
  input  logic       enable,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  input  logic [1:0] preset,
  output real        current,         // into the differential half circuit at vcp
  output real        common_current   // into each line
);
  import lunaquad_model_pkg::*;

  real source[CODES], sink[CODES];
  real overlap_current;

  initial begin
    for (int c = 0; c < CODES; c++) begin
      source[c] = parameter_value($sformatf("icp_up_%0d", c));
      sink[c]   = parameter_value($sformatf("icp_dn_%0d", c));
      assert (source[c] > 0.0 && sink[c] > 0.0) else $fatal(1, "pump current of code %0d not positive", c);
    end

    // The common-mode charge of a locked cycle is left while both switches conduct,
    // which lasts one reset pulse.
    overlap_current = parameter_value("cm_charge_c") / parameter_value("pfd_reset_s");
  end

  // A preset parks both switches on the dummy node.
  wire steering = enable && preset == 2'd0;

  always_comb begin
    current = 0.0;
    common_current = 0.0;
    if (steering) begin
      if (up) current += source[icp];
      if (dn) current -= sink[icp];
      if (up && dn) common_current = overlap_current;
    end
  end

  always @(icp) if (enable) assert (!$isunknown(icp)) else $fatal(1, "pump code unknown");
endmodule

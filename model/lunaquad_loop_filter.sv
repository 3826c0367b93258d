// Loop filter model: the differential half circuit solved exactly between events, and the common mode.
module lunaquad_loop_filter (
  input  logic       enable,
  input  logic [1:0] preset,
  input  real        pump_current,     // into vcp of the half circuit
  input  real        common_current,   // pump, into each line
  input  real        cmfb_current,     // into each line
  // half of the ring control vtp - vtn between events
  output real        control_c0, control_c1, control_c2, control_c3,
  output real        control_l2, control_l3, control_t0,
  // common mode between events: vcm0 + slope * h, or settling to vcm_ref under a preset
  output real        common_v0, common_slope, common_t0,
  output logic       held,             // a preset holds the lines
  output int         revision
);
  import lunaquad_model_pkg::*;

  // HALF CIRCUIT
  // States are vcp (on C2), the zero capacitor C1 and the control node on C3, each as the
  // half of the differential voltage.
  real r1, c1, c2, r3, c3, ccm, port_leak;
  real vcm_ref, preset_low, preset_high, preset_tau;
  real line_min, line_max;
  real a[3][3], residue0[3][3], residue2[3][3], residue3[3][3];
  real lambda2, lambda3;

  real state[3], m0[3], m1[3], m2[3], m3[3];
  real drive[3], scaled[3];   // of update(), kept here because Icarus takes no automatic arrays
  real vcm;
  real updated;

  // inputs in force since the last update
  logic       was_enabled;
  logic [1:0] was_preset;
  real        slope;

  // MATRIX ARITHMETIC
  // Icarus takes no unpacked arrays as arguments or results, so these work on the module's
  // own matrices by element.
  function automatic real shifted(int i, int j, real s, real scale);
    return scale * (a[i][j] - (i == j ? s : 0.0));
  endfunction

  // STATE MATRIX AND ITS RESIDUES
  // The half circuit has no path to ground at DC, so one eigenvalue is zero and the other
  // two are the real roots of a quadratic. exp(A h) = R0 + R2 exp(l2 h) + R3 exp(l3 h).
  initial begin
    real g1, g3, trace, minors, root, scale0, scale2, scale3;

    r1 = parameter_value("filter_r1");
    c1 = parameter_value("filter_c1");
    c2 = parameter_value("filter_c2");
    r3 = parameter_value("filter_r3");
    c3 = parameter_value("filter_c3");
    ccm = parameter_value("filter_ccm");
    port_leak = parameter_value("port_leak_a");
    vcm_ref = parameter_value("vcm_ref_v");
    preset_low = parameter_value("preset_lo_vd");
    preset_high = parameter_value("preset_hi_vd");
    line_min = parameter_value("line_min_v");
    line_max = parameter_value("line_max_v");
    assert (r1 > 0 && c1 > 0 && c2 > 0 && r3 > 0 && c3 > 0 && ccm > 0)
      else $fatal(1, "filter element not positive");
    assert (line_max > line_min) else $fatal(1, "pump compliance range empty");

    // A preset settles a 1.2 V step to 1 mV in preset_settle_s.
    preset_tau = parameter_value("preset_settle_s") / $ln(1.2 / 1e-3);
    assert (preset_tau > 0.0) else $fatal(1, "preset_settle_s must be positive");

    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    a = '{'{-(g1 + g3) / c2, g1 / c2, g3 / c2},
          '{g1 / c1, -g1 / c1, 0.0},
          '{g3 / c3, 0.0, -g3 / c3}};
    trace = a[0][0] + a[1][1] + a[2][2];
    minors = a[0][0] * a[1][1] - a[0][1] * a[1][0] + a[0][0] * a[2][2] - a[0][2] * a[2][0]
           + a[1][1] * a[2][2] - a[1][2] * a[2][1];
    root = $sqrt(trace * trace - 4.0 * minors);
    lambda2 = 0.5 * (trace + root);
    lambda3 = 0.5 * (trace - root);
    assert (lambda2 < 0.0 && lambda3 < lambda2) else $fatal(1, "filter poles not distinct and stable");

    scale0 = 1.0 / (lambda2 * lambda3);
    scale2 = 1.0 / (lambda2 * (lambda2 - lambda3));
    scale3 = 1.0 / (lambda3 * (lambda3 - lambda2));
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        residue0[i][j] = 0.0;
        residue2[i][j] = 0.0;
        residue3[i][j] = 0.0;
        for (int k = 0; k < 3; k++) begin
          residue0[i][j] += shifted(i, k, lambda2, 1.0) * shifted(k, j, lambda3, scale0);
          residue2[i][j] += a[i][k] * shifted(k, j, lambda3, scale2);
          residue3[i][j] += a[i][k] * shifted(k, j, lambda2, scale3);
        end
      end

    state = '{0.0, 0.0, 0.0};
    vcm = vcm_ref;
    updated = 0.0;
    was_enabled = 0;
    was_preset = 0;
    slope = 0.0;
    revision = 0;
    update();
  end

  function automatic real preset_target(logic [1:0] code);
    case (code)
      2'd2: return 0.5 * preset_low;
      2'd3: return 0.5 * preset_high;
      default: return 0.0;
    endcase
  endfunction

  // ADVANCE TO NOW
  task automatic advance();
    real h = $realtime - updated;
    if (was_enabled && was_preset != 2'd0) begin
      real decay = $exp(-h / preset_tau);
      real target = preset_target(was_preset);
      foreach (state[i]) state[i] = target + (state[i] - target) * decay;
      vcm = vcm_ref + (vcm - vcm_ref) * decay;
    end else if (was_enabled) begin
      foreach (state[i])
        state[i] = m0[i] + m1[i] * h + m2[i] * $exp(lambda2 * h) + m3[i] * $exp(lambda3 * h);
      vcm += slope * h;
    end
    updated = $realtime;
  endtask

  // NEW INPUTS
  // x(h) = m0 + m1 h + m2 exp(l2 h) + m3 exp(l3 h) under the constant drive u.
  task automatic update();
    advance();
    was_enabled = enable;
    was_preset = preset;

    if (enable && preset != 2'd0) begin
      real target = preset_target(preset);
      control_c0 = target;
      control_c1 = 0.0;
      control_c2 = state[2] - target;
      control_c3 = 0.0;
      control_l2 = -1.0 / preset_tau;
      control_l3 = -1.0 / preset_tau;
      common_v0 = vcm;
      common_slope = 0.0;
    end else begin
      // The port leak leaves vtp and enters vtn, so the half circuit loses it at the control node.
      real leak = enable ? port_leak : 0.0;
      drive = '{enable ? pump_current / c2 : 0.0, 0.0, -leak / c3};
      foreach (m1[i])
        m1[i] = residue0[i][0] * drive[0] + residue0[i][1] * drive[1] + residue0[i][2] * drive[2];
      foreach (scaled[i]) scaled[i] = state[i] + drive[i] / lambda2;
      foreach (m2[i])
        m2[i] = residue2[i][0] * scaled[0] + residue2[i][1] * scaled[1] + residue2[i][2] * scaled[2];
      foreach (scaled[i]) scaled[i] = state[i] + drive[i] / lambda3;
      foreach (m3[i])
        m3[i] = residue3[i][0] * scaled[0] + residue3[i][1] * scaled[1] + residue3[i][2] * scaled[2];
      foreach (m0[i]) m0[i] = state[i] - m2[i] - m3[i];
      slope = enable ? (common_current + cmfb_current) / ccm : 0.0;

      control_c0 = m0[2];
      control_c1 = m1[2];
      control_c2 = m2[2];
      control_c3 = m3[2];
      control_l2 = lambda2;
      control_l3 = lambda3;
      common_v0 = vcm;
      common_slope = slope;
    end
    control_t0 = $realtime;
    common_t0 = $realtime;
    held = enable && preset != 2'd0;

    // PUMP COMPLIANCE
    if (enable && preset == 2'd0)
      assert (vcm + state[0] >= line_min && vcm + state[0] <= line_max
              && vcm - state[0] >= line_min && vcm - state[0] <= line_max)
        else $fatal(1, "closed loop outside the pump compliance at %g s: vcp %.3f V, vcn %.3f V",
                    $realtime, vcm + state[0], vcm - state[0]);
    revision++;
  endtask

  always @(enable, preset, pump_current, common_current, cmfb_current) update();
endmodule

// Both charge pumps as fitted currents into the filter nodes.
`timescale 1ns/1fs

module model_pump;
  localparam int FIT_IP = 24;                 // codes of the fit's charge deck
  localparam int FIT_ALPHA = 13;

  real ip1;                                   // CP1 current at the present code, A
  real ip2;                                   // CP2 current, A
  real cp1_scale = 1.0;                       // each pump's current over its current in the fit
  real cp2_scale = 1.0;
  real into_a;                                // present currents, A
  real into_b;

  // CP1 sources into B on up and sinks on dn. CP2 has the opposite sign on A and mirrors
  // alpha/16 of CP1. During the reset overlap both switches of a pump are on, so only the
  // up/down mismatch flows.
  // Beyond its steady current, a pump driven by the PFD leaves a charge that depends on the
  // error. Where the parameter file has the fitted charge table, that charge is added at the
  // end of each comparison. Otherwise the fixed charge is added there and each direction's
  // excess current flows during the net pulse. force_up holds CP1 on for whole periods, where
  // the steady current applies.
  // The fitted charges are scaled with each pump's current, because the fit's deck at ff gives
  // 0.82 to 0.86 of them at ip 20, where the current is 0.84 of that at ip 24.
  task automatic update(input logic up, input logic dn, input logic enabled, input logic pulsing,
                        input int ip_code, input int alpha_code, input real va, input real vb);
    real m1, m2, up1, dn1, up2, dn2, fitted;
    ip1 = (ip_code * pll_model.params.ip1_step_a + pll_model.params.ip1_offset_a) * pll_model.params.ip_scale;
    if (ip1 < 0) ip1 = 0;
    ip2 = alpha_code / 16.0 * ip1 * (1.0 + pll_model.params.alpha_error);
    fitted = FIT_IP * pll_model.params.ip1_step_a + pll_model.params.ip1_offset_a;
    assert (fitted > 0) else $fatal(1, "the fitted CP1 current at code %0d is not positive", FIT_IP);
    cp1_scale = ip1 / fitted;
    cp2_scale = cp1_scale * alpha_code / FIT_ALPHA;
    m1 = pll_model.params.mismatch_at(vb);
    m2 = pll_model.params.mismatch_at(va);
    up1 = ip1 * (1.0 + m1 / 2);
    dn1 = ip1 * (1.0 - m1 / 2);
    up2 = ip2 * (1.0 + m2 / 2);
    dn2 = ip2 * (1.0 - m2 / 2);
    if (pulsing && (up != dn) && pll_model.params.charge_points == 0) begin
      up1 += pll_model.params.cp1_pulse_up_a * cp1_scale;
      dn1 += pll_model.params.cp1_pulse_dn_a * cp1_scale;
      up2 += pll_model.params.cp2_pulse_up_a * cp2_scale;
      dn2 += pll_model.params.cp2_pulse_dn_a * cp2_scale;
    end
    // Beyond its output range a pump gives no current.
    if (vb >= pll_model.params.vdd_v) up1 = 0;
    if (vb <= 0) dn1 = 0;
    if (va <= 0) up2 = 0;
    if (va >= pll_model.params.vdd_v) dn2 = 0;
    into_b = 0;
    into_a = 0;
    if (enabled) begin
      if (up) into_b += up1;
      if (dn) into_b -= dn1;
      if (up) into_a -= up2;
      if (dn) into_a += dn2;
    end
  endtask
endmodule

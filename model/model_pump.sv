// Both charge pumps as fitted currents into the filter nodes.
`timescale 1ns/1fs

module model_pump;
  real ip1;                                   // CP1 current at the present code, A
  real ip2;                                   // CP2 current, A
  real into_a;                                // present currents, A
  real into_b;

  // CP1 sources into B on up and sinks on dn. CP2 has the opposite sign on A and mirrors
  // alpha/16 of CP1. During the reset overlap both switches of a pump are on, so only the
  // up/down mismatch flows; the charge that a pump leaves at zero phase error is added
  // at the end of each comparison as its fixed charge. A pump driven by a PFD pulse gives a
  // little more than its steady current, and the fitted excess of each direction is added;
  // force_up holds CP1 on for whole periods, where the steady current applies.
  task automatic update(input logic up, input logic dn, input logic enabled, input logic pulsing,
                        input int ip_code, input int alpha_code, input real va, input real vb);
    real m1, m2, up1, dn1, up2, dn2;
    ip1 = (ip_code * pll_model.params.ip1_step_a + pll_model.params.ip1_offset_a) * pll_model.params.ip_scale;
    if (ip1 < 0) ip1 = 0;
    ip2 = alpha_code / 16.0 * ip1 * (1.0 + pll_model.params.alpha_error);
    m1 = pll_model.params.mismatch_at(vb);
    m2 = pll_model.params.mismatch_at(va);
    up1 = ip1 * (1.0 + m1 / 2);
    dn1 = ip1 * (1.0 - m1 / 2);
    up2 = ip2 * (1.0 + m2 / 2);
    dn2 = ip2 * (1.0 - m2 / 2);
    if (pulsing && (up != dn)) begin
      up1 += pll_model.params.cp1_pulse_up_a * pll_model.params.ip_scale;
      dn1 += pll_model.params.cp1_pulse_dn_a * pll_model.params.ip_scale;
      up2 += pll_model.params.cp2_pulse_up_a * pll_model.params.ip_scale;
      dn2 += pll_model.params.cp2_pulse_dn_a * pll_model.params.ip_scale;
    end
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

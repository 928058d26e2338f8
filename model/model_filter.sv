// Delay network and filter capacitors: per-cycle charge sharing between A and B.
`timescale 1ns/1fs

module model_filter;
  real va = 0.0;                              // node A: C2 and one sampling capacitor, V
  real vb = 0.0;                              // node B: C1 and the other one, V
  real vb_start;                              // B at the start of the present step
  logic cs1_on_b = 1'b0;                      // sample-and-hold phase
  logic preset_on = 1'b0;
  real tap_v = 0.0;
  real delivered = 0.0;                       // charge from pumps and injection since the mark, C
  real mark = 0.0;                            // total charge at the mark, C
  int swaps = 0;

  function automatic real cap_a();
    return pll_model.params.c2_f + (cs1_on_b ? pll_model.params.cs2_f : pll_model.params.cs1_f);
  endfunction

  function automatic real cap_b();
    return pll_model.params.c1_f + (cs1_on_b ? pll_model.params.cs1_f : pll_model.params.cs2_f);
  endfunction

  function automatic real total_charge();
    return cap_a() * va + cap_b() * vb;
  endfunction

  task automatic set_mark;
    mark = total_charge();
    delivered = 0.0;
  endtask

  task automatic start(input real a, input real b);
    va = a;
    vb = b;
    set_mark();
  endtask

  // PUMPS AND PRESET OVER ONE STEP
  // The preset drives both nodes from the tap through its gate resistance, and the tap is
  // loaded by both nodes through the ladder's source resistance. With constant pump
  // currents that is a linear two-node network, solved exactly over the step.
  task automatic step(input real duration, input real current_a, input real current_b);
    real rs, rg, ca, cb, scale, share_tap, share_node, m11, m12, m21, m22, u1, u2;
    real det, xa, xb, trace, root, l1, l2, e1, e2, da, db;
    vb_start = vb;
    if (!preset_on) begin
      va += current_a * duration / cap_a();
      vb += current_b * duration / cap_b();
      delivered += (current_a + current_b) * duration;
    end else begin
      rs = pll_model.params.preset_source_ohm;
      rg = pll_model.params.preset_gate_ohm;
      ca = cap_a();
      cb = cap_b();
      scale = 1.0 / rs + 2.0 / rg;
      share_tap = (1.0 / rs) / scale;
      share_node = (1.0 / rg) / scale;
      m11 = (share_node - 1.0) / (rg * ca);
      m12 = share_node / (rg * ca);
      m21 = share_node / (rg * cb);
      m22 = (share_node - 1.0) / (rg * cb);
      u1 = (share_tap * tap_v / rg + current_a) / ca;
      u2 = (share_tap * tap_v / rg + current_b) / cb;

      // settled voltages, then the decay of the difference along both eigenvalues
      det = m11 * m22 - m12 * m21;
      xa = -(m22 * u1 - m12 * u2) / det;
      xb = -(-m21 * u1 + m11 * u2) / det;
      trace = m11 + m22;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * duration);
      e2 = $exp(l2 * duration);
      da = va - xa;
      db = vb - xb;
      va = xa + (e1 * ((m11 - l2) * da + m12 * db) - e2 * ((m11 - l1) * da + m12 * db)) / (l1 - l2);
      vb = xb + (e1 * (m21 * da + (m22 - l2) * db) - e2 * (m21 * da + (m22 - l1) * db)) / (l1 - l2);
    end
  endtask

  task automatic inject(input real charge_a, input real charge_b);
    va += charge_a / cap_a();
    vb += charge_b / cap_b();
    delivered += charge_a + charge_b;
  endtask

  // SWAP AT THE FALLING REFERENCE EDGE
  // The capacitor on A moves to B and the one on B moves to A, each sharing its charge
  // with the node it joins. The arriving branch adds its switch charge there.
  task automatic swap;
    real c_a_leaving, c_b_leaving, branch, charge_a, charge_b, total_before, total_after, total_expected, a, b;
    total_before = total_charge();
    a = va;
    b = vb;
    c_a_leaving = cs1_on_b ? pll_model.params.cs2_f : pll_model.params.cs1_f;
    c_b_leaving = cs1_on_b ? pll_model.params.cs1_f : pll_model.params.cs2_f;
    branch = cs1_on_b ? -pll_model.params.switch_branch_c : pll_model.params.switch_branch_c;
    charge_a = pll_model.params.switch_a_c;
    charge_b = pll_model.params.switch_b_c + branch;
    va = share(pll_model.params.c2_f, a, c_b_leaving, b, charge_a);
    vb = share(pll_model.params.c1_f, b, c_a_leaving, a, charge_b);
    cs1_on_b = ~cs1_on_b;
    swaps++;
    total_after = total_charge();
    if (!preset_on) delivered += charge_a + charge_b;
    total_expected = total_before + charge_a + charge_b;
    assert (abs_real(total_after - total_expected) <= 1e-9 * abs_real(total_before) + 1e-21)
      else $fatal(1, "swap at %0.6g s changed the filter charge by %g C", $realtime * 1e-9, total_after - total_expected);
    if (!preset_on) begin
      assert (abs_real(total_after - mark - delivered) <= 1e-9 * abs_real(total_after) + 1e-20)
        else $fatal(1, "filter charge %g C differs from the delivered charge by %g C", total_after,
                    total_after - mark - delivered);
    end
  endtask

  function automatic real share(input real c_stay, input real v_stay, input real c_come, input real v_come,
                                input real charge);
    return (c_stay * v_stay + c_come * v_come + charge) / (c_stay + c_come);
  endfunction

  function automatic real abs_real(input real x);
    return x < 0 ? -x : x;
  endfunction

  // RAILS
  // Charge that would carry a node past a rail is not delivered, as a pump gives none there.
  task automatic clip;
    real a, b;
    a = va < 0 ? 0 : (va > pll_model.params.vdd_v ? pll_model.params.vdd_v : va);
    b = vb < 0 ? 0 : (vb > pll_model.params.vdd_v ? pll_model.params.vdd_v : vb);
    delivered += (a - va) * cap_a() + (b - vb) * cap_b();
    va = a;
    vb = b;
  endtask
endmodule

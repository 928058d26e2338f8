// Regulator: fitted static map from V(B) to VREG, one pole, dropout and supply rejection.
`timescale 1ns/1fs

module model_ldo;
  real level = 0.0;                           // output of the pole, before ripple and dropout, V
  real target_start;                          // static VREG for B at the start of the step
  real target_slope;                          // and its rate over the step, V/s
  real tau;
  logic off = 1'b0;                           // pd: the pass device is off and VREG falls to 0
  int dropout_hits = 0;

  task automatic start(input real vb);
    tau = 1.0 / (2.0 * 3.141592653589793 * pll_model.params.ldo_pole_hz);
    level = off ? 0.0 : pll_model.params.ldo_out(vb);
  endtask

  // B moves linearly over a step, so the pole's input is a ramp and its output has a closed form.
  task automatic prepare(input real duration, input real vb_start, input real vb_end);
    real end_target;
    target_start = off ? 0.0 : pll_model.params.ldo_out(vb_start);
    end_target = off ? 0.0 : pll_model.params.ldo_out(vb_end);
    target_slope = (end_target - target_start) / duration;
  endtask

  function automatic real pole_at(input real elapsed);
    return target_start + target_slope * (elapsed - tau)
           + (level - target_start + target_slope * tau) * $exp(-elapsed / tau);
  endfunction

  task automatic finish(input real duration);
    level = pole_at(duration);
  endtask

  // VREG can never pass the supply less the dropout.
  function automatic real vreg_at(input real t, input real pole_level);
    real limit, value;
    if (pll_model.params.ripple_v == 0) begin
      limit = pll_model.params.vdd_v - pll_model.params.ldo_dropout_v;
      return pole_level < limit ? pole_level : limit;
    end
    limit = pll_model.params.supply_at(t) - pll_model.params.ldo_dropout_v;
    value = off ? pole_level : pole_level + pll_model.params.vreg_ripple_at(t);
    if (value > limit) value = limit;
    assert (value <= limit) else $fatal(1, "VREG %g V above its dropout limit %g V", value, limit);
    return value;
  endfunction
endmodule

// Ring as a phase accumulator on the fitted tuning table, with the output buffers' delay.
`timescale 1ns/1fs

module model_ring;
  real phase = 0.0;                           // ring cycles since time 0
  int  band_now = 4;

  function automatic real frequency(input real t, input real vreg);
    real value;
    if (pll_model.ldo.off) return 0.0;
    value = pll_model.params.ring_frequency(band_now, vreg)
            + pll_model.params.ring_vdd_hz_per_v * (pll_model.params.supply_at(t) - pll_model.params.vdd_v)
            + pll_model.params.ring_vdd_slow_hz_per_v * pll_model.params.gate_rail_ripple_at(t);
    return value > 0 ? value : 0.0;
  endfunction

  // Simpson's rule over one step, with VREG from the regulator's closed form. The frequency
  // is continuous in time, so the end of one step starts the next unless the band or the
  // regulator's state has been changed in between.
  real last_end = -1.0;
  real last_frequency;

  task automatic forget;
    last_end = -1.0;
  endtask

  task automatic step(input real t, input real duration);
    real f0, f1, f2;
    if (t == last_end) f0 = last_frequency;
    else f0 = frequency(t, pll_model.ldo.vreg_at(t, pll_model.ldo.level));
    f1 = frequency(t + duration / 2, pll_model.ldo.vreg_at(t + duration / 2, pll_model.ldo.pole_at(duration / 2)));
    f2 = frequency(t + duration, pll_model.ldo.vreg_at(t + duration, pll_model.ldo.pole_at(duration)));
    phase += duration / 6.0 * (f0 + 4.0 * f1 + f2);
    last_end = t + duration;
    last_frequency = f2;
  endtask

  // Delay of a level buffer at the time its input crosses.
  function automatic real buffer_delay(input real t, input real vreg);
    return pll_model.params.buffer_delay_s
           + pll_model.params.buffer_vdd_s_per_v * (pll_model.params.supply_at(t) - pll_model.params.vdd_v)
           + pll_model.params.buffer_vreg_s_per_v * (vreg - pll_model.params.search_vreg);
  endfunction
endmodule

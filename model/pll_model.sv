// Real-number model of the PLL core around the calibration logic.
`timescale 1ns/1fs

module pll_model (
  input  wire       ref_clk,                  // reference from the bench (ref is a keyword)
  input  wire [5:0] ip,
  input  wire [3:0] alpha,
  input  wire [2:0] band,
  input  wire [2:0] s,                        // N - 10, taken at the counters' terminal count
  input  wire       en,
  input  wire       force_up,
  input  wire       preset_en,
  input  wire [1:0] sel,
  input  wire       pd,
  output logic      div_clk,
  output logic      dn_late
);
  // Steps of the integration: the pole, the ripple and the preset settle over many of them.
  localparam real STEP_S = 5e-9;
  localparam real PRESET_STEP_S = 2e-9;
  localparam real WAKE_S = 10e-9;             // longest sleep of the edge scheduler
  localparam real PROBE_S = 50e-12;
  localparam real EDGE_RESOLUTION_S = 2e-15;

  model_params  params ();
  model_pump    pump ();
  model_filter  filter ();
  model_ldo     ldo ();
  model_ring    ring ();
  model_divider divider ();

  logic up, dn;
  model_pfd pfd (.ref_clk(ref_clk), .div_clk(div_clk), .force_up(force_up), .up(up), .dn(dn),
                 .dn_late(dn_late));

  // OBSERVABLES
  real va = 0.0;                              // V
  real vb = 0.0;
  real vreg = 0.0;
  int  overshoots = 0;                        // edges found after their crossing
  real worst_overshoot_s = 0.0;

  real integrated_to = 0.0;                   // time up to which the state is integrated, s
  logic started = 1'b0;
  logic swap_clock = 1'b0;
  int  edges_file = 0;
  logic clock_edges = 1'b0;
  real edges_from = 0.0;
  real next_output;                           // ring phase of the next output clock edge
  logic output_started = 1'b0;
  real ripple_step = STEP_S;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // INTEGRATION
  task automatic advance(input real end_time);
    real step_limit, duration;
    while (integrated_to < end_time) begin
      step_limit = filter.preset_on ? PRESET_STEP_S : ripple_step;
      duration = end_time - integrated_to;
      if (duration > step_limit) duration = step_limit;
      filter.step(duration, pump.into_a, pump.into_b);
      filter.clip();
      ldo.prepare(duration, filter.vb_start, filter.vb);
      ring.step(integrated_to, duration);
      ldo.finish(duration);
      if (duration == end_time - integrated_to) integrated_to = end_time;
      else integrated_to += duration;
    end
    va = filter.va;
    vb = filter.vb;
    vreg = ldo.vreg_at(integrated_to, ldo.level);
    if (!filter.preset_on)
      assert (va >= 0 && va <= params.vdd_v && vb >= 0 && vb <= params.vdd_v)
        else $fatal(1, "A at %g V or B at %g V outside the supply with the preset off", va, vb);
  endtask

  // An unknown control pin counts as low until the logic leaves reset.
  function automatic logic high(input logic pin);
    return pin === 1'b1;
  endfunction

  task automatic update_pumps;
    pump.update(high(up), high(dn), high(en) && !high(pd), !high(force_up), ip, alpha, filter.va, filter.vb);
  endtask

  // The loop runs while the pumps are enabled and not forced, so the trim may gate alpha
  // while it pumps. en and force_up can fall in one time step in either order, so alpha
  // is checked a resolution step later, once the pins have settled.
  always @(en or pd or force_up or alpha) begin
    if (started) begin
      #(EDGE_RESOLUTION_S * 1e9);
      if (high(en) && !high(pd) && !high(force_up))
        assert (alpha >= 12 && alpha <= 14) else $fatal(1, "alpha = %0d outside 12 to 14 while the loop runs", alpha);
    end
  end

  // START
  initial begin
    real va_start, vb_start, offset;
    string edges_name;
    div_clk = 1'b0;

    // Read the pins one resolution step after time 0, because a testbench may set its codes
    // in initial blocks that run after this one. The counters take s only here.
    #(EDGE_RESOLUTION_S * 1e9);
    params.load();
    if (params.ripple_v > 0 && 1.0 / (16.0 * params.ripple_hz) < STEP_S) ripple_step = 1.0 / (16.0 * params.ripple_hz);
    va_start = 0.0;
    vb_start = 0.0;
    offset = 0.0;
    void'($value$plusargs("va0=%g", va_start));
    void'($value$plusargs("vb0=%g", vb_start));
    void'($value$plusargs("div_phase0=%g", offset));
    if ($value$plusargs("edges=%s", edges_name)) begin
      edges_file = $fopen(edges_name, "w");
      if (edges_file == 0) $fatal(1, "cannot write the edge file %s", edges_name);
    end
    clock_edges = $test$plusargs("clock_edges");
    void'($value$plusargs("edges_from=%g", edges_from));
    filter.start(va_start, vb_start);
    filter.preset_on = high(preset_en);
    filter.tap_v = params.preset_tap_frac[$isunknown(sel) ? 2 : sel] * params.vdd_v;
    ldo.off = high(pd);
    ldo.start(vb_start);
    ring.band_now = $isunknown(band) ? 4 : band;
    divider.start($isunknown(s) ? 2 : s, offset);
    update_pumps();
    started = 1'b1;
    schedule();
  end

  // EDGE SCHEDULER
  // The ring's phase is integrated between events, so each divided or output edge is found by
  // predicting its crossing, sleeping most of the way there and predicting again. An event that
  // speeds the ring up inside the last sleep can leave an edge found late: it is then placed at
  // its interpolated crossing and counted.
  task automatic schedule;
    real t, target, remaining, rate, rate_ahead, slope, wait_s, root;
    logic output_edge;
    forever begin
      t = now();
      advance(t);
      target = divider.edge_phase;
      output_edge = 1'b0;
      if (clock_edges && t >= edges_from - 2e-9) begin
        if (!output_started) begin
          next_output = $floor(ring.phase) + 1.0;
          output_started = 1'b1;
        end
        if (next_output < target) begin
          target = next_output;
          output_edge = 1'b1;
        end
      end
      remaining = target - ring.phase;
      rate = ring.frequency(t, vreg);
      if (rate <= 0) begin
        #(WAKE_S * 1e9);
        continue;
      end
      wait_s = remaining / rate;
      if (wait_s < EDGE_RESOLUTION_S) begin
        if (wait_s < -EDGE_RESOLUTION_S) begin
          overshoots++;
          if (-wait_s > worst_overshoot_s) worst_overshoot_s = -wait_s;
        end
        if (output_edge) fire_output(t + wait_s);
        else fire_divider(t + wait_s);
        continue;
      end
      ldo.prepare(PROBE_S, filter.vb, filter.vb + pump.into_b * PROBE_S / filter.cap_b());
      rate_ahead = ring.frequency(t + PROBE_S, ldo.vreg_at(t + PROBE_S, ldo.pole_at(PROBE_S)));
      slope = (rate_ahead - rate) / PROBE_S;
      root = rate * rate + 2.0 * slope * remaining;
      if (root > 0) wait_s = 2.0 * remaining / (rate + $sqrt(root));
      wait_s = wait_s > 1e-9 ? 0.9 * wait_s : 0.999 * wait_s;
      if (wait_s > WAKE_S) wait_s = WAKE_S;
      if (wait_s < 1e-15) wait_s = 1e-15;
      #(wait_s * 1e9);
    end
  endtask

  task automatic fire_output(input real crossing);
    if (edges_file != 0 && crossing >= edges_from)
      $fdisplay(edges_file, "o %.15e", crossing + ring.buffer_delay(crossing, vreg));
    next_output += 1.0;
  endtask

  task automatic fire_divider(input real crossing);
    real pin, ring_period, high;
    pin = crossing + ring.buffer_delay(crossing, vreg) + params.divider_delay_s;
    ring_period = 1.0 / ring.frequency(crossing, vreg);
    divider.divide();
    high = divider.high_cycles(divider.modulus) * ring_period;
    div_clk <= #((pin - now()) * 1e9) 1'b1;
    div_clk <= #((pin + high - now()) * 1e9) 1'b0;
    if (edges_file != 0) $fdisplay(edges_file, "d %.15e", pin);
    fork
      terminal_count((divider.modulus - 2) * ring_period);
    join_none
  endtask

  task automatic terminal_count(input real delay);
    #(delay * 1e9);
    divider.terminal_count(s);
  endtask

  // EVENTS
  always @(posedge ref_clk) begin
    if (started) begin
      advance(now());
      if (edges_file != 0) $fdisplay(edges_file, "r %.15e", now());
    end
  end

  always @(negedge ref_clk) swap_clock <= #(params.swap_delay_s * 1e9) ~swap_clock;

  always @(swap_clock) begin
    if (started) begin
      advance(now());
      filter.swap();
      filter.clip();
    end
  end

  always @(up or dn or en or ip or alpha or pd or force_up) begin
    if (started) begin
      advance(now());
      if (ldo.off != high(pd)) ring.forget();
      ldo.off = high(pd);
      update_pumps();
    end
  end

  // Charge that each pump leaves at the end of every comparison beyond its current.
  always @(pfd.compared) begin
    if (started && high(en) && !high(pd)) begin
      advance(now());
      if (params.charge_points > 0)
        filter.inject(params.extra_charge(2, pfd.error_s) * pump.cp2_scale,
                      params.extra_charge(1, pfd.error_s) * pump.cp1_scale);
      else
        filter.inject(params.cp2_fixed_c * pump.cp2_scale, params.cp1_fixed_c * pump.cp1_scale);
      filter.clip();
      update_pumps();
    end
  end

  always @(preset_en or sel) begin
    if (started) begin
      advance(now());
      filter.preset_on = high(preset_en);
      if (!$isunknown(sel)) filter.tap_v = params.preset_tap_frac[sel] * params.vdd_v;
      if (!filter.preset_on) filter.set_mark();
    end
  end

  always @(band) begin
    if (started) begin
      advance(now());
      if (!$isunknown(band)) ring.band_now = band;
      ring.forget();
    end
  end

  final if (edges_file != 0) $fclose(edges_file);
endmodule

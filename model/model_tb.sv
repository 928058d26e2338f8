// Testbench that runs the model with fixed codes, reference and N steps, and supply ripple.
`timescale 1ns/1fs

module model_tb;
  localparam real PERIOD_NS = 20.0;

  logic       ref_clk = 1'b0;
  logic [5:0] ip = 6'd24;
  logic [3:0] alpha = 4'd13;
  logic [2:0] band = 3'd4;
  logic [2:0] s = 3'd2;
  logic       en = 1'b0;
  logic       force_up = 1'b0;
  logic       preset_en = 1'b0;
  logic [1:0] sel = 2'b10;
  logic       pd = 1'b0;
  wire        div_clk, dn_late;

  pll_model pll_model (.*);

  real stop_us = 10.0;
  real ref_delay_ns = 10.0;
  real step_at_us = -1.0;
  real step_ps = 0.0;
  real n_step_at_us = -1.0;
  real force_at_us = -1.0;
  real force_ns = 0.0;
  int  value;
  int  n_to = 13;

  initial begin
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("ip=%d", value)) ip = value;
    if ($value$plusargs("alpha=%d", value)) alpha = value;
    if ($value$plusargs("n=%d", value)) s = value - 10;
    if ($value$plusargs("n_to=%d", value)) n_to = value;
    void'($value$plusargs("stop_us=%g", stop_us));
    void'($value$plusargs("ref_delay_ns=%g", ref_delay_ns));
    void'($value$plusargs("step_at_us=%g", step_at_us));
    void'($value$plusargs("step_ps=%g", step_ps));
    void'($value$plusargs("n_step_at_us=%g", n_step_at_us));
    void'($value$plusargs("force_at_us=%g", force_at_us));
    void'($value$plusargs("force_ns=%g", force_ns));

    // Open loop: the pumps run only while force_up holds UP, for a known charge.
    if (force_at_us >= 0) begin
      #(force_at_us * 1e3);
      en = 1'b1;
      force_up = 1'b1;
      #(force_ns);
      force_up = 1'b0;
      en = 1'b0;
    end else begin
      en = 1'b1;
    end
  end

  // REFERENCE
  initial begin
    real rise, shift;
    for (int k = 0; ; k++) begin
      rise = ref_delay_ns + k * PERIOD_NS;
      shift = 0.0;
      if (step_at_us >= 0 && rise >= step_at_us * 1e3) shift += step_ps * 1e-3;
      rise += shift;
      #(rise - $realtime);
      ref_clk = 1'b1;
      #(PERIOD_NS / 2);
      ref_clk = 1'b0;
    end
  end

  // N STEP
  // s changes on a falling divided edge, well away from the counters' terminal count.
  initial begin
    if (n_step_at_us >= 0) begin
      #(n_step_at_us * 1e3);
      @(negedge div_clk);
      s = n_to - 10;
    end
  end

  initial begin
    #(stop_us * 1e3);
    $display("model_tb: stop at %.3f us, va %.9f V, vb %.9f V, vreg %.6f V, divisions %0d, swaps %0d",
             $realtime * 1e-3, pll_model.va, pll_model.vb, pll_model.vreg, pll_model.divider.divisions,
             pll_model.filter.swaps);
    $display("model_tb: overshoots %0d, worst %.3e s", pll_model.overshoots, pll_model.worst_overshoot_s);
    $finish;
  end
endmodule

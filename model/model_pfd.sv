// Tri-state phase detector with its reset pulse, force_up and the DN time-out.
`timescale 1ns/1fs

module model_pfd (
  input  wire  ref_clk,
  input  wire  div_clk,
  input  wire  force_up,
  output logic up,
  output logic dn,
  output logic dn_late
);
  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  logic resetting = 1'b0;
  int   dn_rises = 0;
  event compared;                             // both outputs have just fallen
  real  up_rise = 0.0;                        // s
  real  dn_rise = 0.0;
  real  error_s = 0.0;                        // DN's rise less UP's in the last comparison

  // DETECTOR
  // Edges that arrive while the reset pulse is on are lost, as in the NAND detector.
  always @(posedge ref_clk) begin
    if (!force_up && !resetting) begin
      up_state = 1'b1;
      up_rise = $realtime * 1e-9;
    end
  end

  always @(posedge div_clk) begin
    if (!force_up && !resetting) begin
      dn_state = 1'b1;
      dn_rise = $realtime * 1e-9;
    end
  end

  always @(posedge up_state or posedge dn_state) begin
    if (up_state && dn_state && !resetting) begin
      resetting = 1'b1;
      error_s = dn_rise - up_rise;
      #(pll_model.params.pfd_reset_s * 1e9);
      up_state = 1'b0;
      dn_state = 1'b0;
      resetting = 1'b0;
      -> compared;
    end
  end

  always @(posedge force_up) begin
    up_state = 1'b0;
    dn_state = 1'b0;
  end

  assign up = up_state | force_up;
  assign dn = dn_state & ~force_up;

  // DN TIME-OUT
  initial dn_late = 1'b0;

  task automatic time_out(input int rise);
    #(pll_model.params.pfd_dn_timeout_s * 1e9);
    if (dn && dn_rises == rise) dn_late = 1'b1;
  endtask

  always @(posedge dn) begin
    dn_rises = dn_rises + 1;
    fork
      time_out(dn_rises);
    join_none
  end

  always @(negedge dn) dn_late = 1'b0;
endmodule

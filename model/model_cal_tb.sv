// Testbench that calibrates the model through the calibration logic, then keeps it running.
`timescale 1ns/1fs

module model_cal_tb;
  localparam real PERIOD_NS = 20.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd5;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire  [5:0] ip;
  wire  [3:0] alpha;
  wire  [2:0] band;
  wire  [2:0] s;
  wire        en, force_up, preset_en, pd, div_clk, dn_late;
  wire  [1:0] sel;

  arlet_cal arlet_cal (.*);
  pll_model pll_model (.*);

  int  n = 12;
  int  limit_cycles = 20000;
  real after_us = 0.0;
  int  cycles = 0;

  always #(PERIOD_NS / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycles++;

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = 3'd5;
  endtask

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("limit_cycles=%d", limit_cycles));
    void'($value$plusargs("after_us=%g", after_us));
    #1 rst_n = 1'b0;
    #(5 * PERIOD_NS);
    rst_n = 1'b1;
    #(5 * PERIOD_NS);
    write(3'd0, n);
    write(3'd4, 8'd1);

    // WAIT FOR THE CALIBRATION
    while (!(reg_rdata[0] || reg_rdata[1]) && cycles < limit_cycles) @(negedge ref_clk);
    $display("calibration: done %0d fail %0d band %0d ip %0d alpha %0d n %0d at %.3f us cycles %0d",
             reg_rdata[0], reg_rdata[1], band, ip, alpha, 10 + s, $realtime * 1e-3, cycles);
    if (!(reg_rdata[0] || reg_rdata[1])) $fatal(1, "calibration did not end within %0d cycles", limit_cycles);

    #(after_us * 1e3);
    $display("after: locked %0d lol %0d at %.3f us, va %.6f V, vb %.6f V, vreg %.6f V",
             reg_rdata[2], reg_rdata[3], $realtime * 1e-3, pll_model.va, pll_model.vb, pll_model.vreg);
    $finish;
  end
endmodule

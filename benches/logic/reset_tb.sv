// Reset of the calibration logic alone: no output bit may be unknown after reset.
`timescale 1ns/1ps

module reset_tb;
  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dn_late = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd5;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire  [5:0] ip;
  wire  [3:0] alpha;
  wire  [2:0] band;
  wire  [2:0] s;
  wire        en, force_up, preset_en, pd;
  wire  [1:0] sel;

  arlet_cal dut (.*);

  // CLOCKS
  // 50 MHz reference, and a divided clock a little off it so that their edges walk.
  logic ref_running = 1'b0;
  logic div_running = 1'b0;

  always begin
    #10;
    if (ref_running) ref_clk = ~ref_clk;
  end

  always begin
    #10.37;
    if (div_running) div_clk = ~div_clk;
  end

  // CHECKS
  int points = 0;
  int unknowns = 0;

  task automatic look(input string name, input logic [7:0] value, input int width, input string point);
    for (int i = 0; i < width; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknowns++;
        $display("unknown %s[%0d] at %s", name, i, point);
      end
    end
  endtask

  // Every output bit, with the read port on each address.
  task automatic look_all(input string point);
    logic [2:0] saved;
    points++;
    look("ip", ip, 6, point);
    look("alpha", alpha, 4, point);
    look("band", band, 3, point);
    look("s", s, 3, point);
    look("en", en, 1, point);
    look("force_up", force_up, 1, point);
    look("preset_en", preset_en, 1, point);
    look("sel", sel, 2, point);
    look("pd", pd, 1, point);
    saved = reg_addr;
    for (int address = 0; address < 8; address++) begin
      reg_addr = address;
      #0.1;
      look($sformatf("reg_rdata(%0d)", address), reg_rdata, 8, point);
    end
    reg_addr = saved;
  endtask

  initial begin
    // IN RESET, CLOCKS STOPPED
    #5;
    rst_n = 1'b0;
    #20;
    look_all("reset, clocks stopped");
    dn_late = 1'b1;
    #5;
    look_all("reset, clocks stopped, dn_late high");
    dn_late = 1'b0;

    // RELEASED, CLOCKS STOPPED
    #20;
    rst_n = 1'b1;
    #20;
    look_all("released, clocks stopped");
    #500;
    look_all("released, clocks stopped, 500 ns later");

    // REFERENCE ONLY
    ref_running = 1'b1;
    #100;
    look_all("reference running 100 ns");
    #1000;
    look_all("reference running 1.1 us");

    // BOTH CLOCKS
    div_running = 1'b1;
    #200;
    look_all("both clocks 200 ns");
    #2000;
    look_all("both clocks 2.2 us");

    // RESET WHILE RUNNING
    #3.3;
    rst_n = 1'b0;
    #1;
    look_all("reset with both clocks running");
    #100;
    look_all("reset held with both clocks running");
    rst_n = 1'b1;
    #300;
    look_all("released with both clocks running");

    // DIVIDED CLOCK ONLY, THEN NONE
    ref_running = 1'b0;
    #400;
    look_all("reference stopped");
    div_running = 1'b0;
    dn_late = 1'b1;
    #400;
    look_all("both stopped, dn_late high");
    dn_late = 1'b0;

    // RESET WITH THE DIVIDED CLOCK STOPPED
    rst_n = 1'b0;
    ref_running = 1'b1;
    #100;
    rst_n = 1'b1;
    #400;
    look_all("reset with the divided clock stopped");

    $display("reset points %0d unknowns %0d", points, unknowns);
    $finish;
  end
endmodule

// Calibration, lock detection and registers of the arlet-clock PLL.
module arlet_cal (
  input  logic       ref_clk,      // 50 MHz reference
  input  logic       div_clk,      // divided clock from the counters
  input  logic       rst_n,        // asynchronous reset, active low
  input  logic       dn_late,      // the PFD's DN time-out, asynchronous
  input  logic       reg_write,    // register port, ref_clk domain
  input  logic [2:0] reg_addr,     // 0 n, 1 band, 2 ip, 3 alpha, 4 control, 5 status (read only)
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [5:0] ip,           // pins of pll_core
  output logic [3:0] alpha,
  output logic [2:0] band,
  output logic [2:0] s,            // N - 10, retimed into the div_clk domain
  output logic       en,           // both pumps
  output logic       force_up,
  output logic       preset_en,
  output logic [1:0] sel,          // 00 low bracket tap, 01 trim low tap, 10 search tap, 11 high bracket tap
  output logic       pd
);

  localparam int COUNT_BITS = 13;

  // CP1 CODES
  // The trim asks CP1 for 13.2 to 38.5 uA (90 counts on 30 pF at N = 10 and 1.25 GHz/V,
  // and at N = 14 and 0.6 GHz/V). With the bias at -39 % to +71 % of nominal, as at the
  // crossings, the 1.07 uA step puts that on codes 7.2 to 58.9, so a floor of 7 leaves
  // 10 % below and 8 % above. Rounding at code 7 moves the loop gain by at most 7 %.
  localparam int IP_MIN = 7;
  localparam int IP_MAX = 63;

  localparam logic [2:0] ADDR_N       = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_IP      = 3'd2;
  localparam logic [2:0] ADDR_ALPHA   = 3'd3;
  localparam logic [2:0] ADDR_CONTROL = 3'd4;
  localparam logic [2:0] ADDR_STATUS  = 3'd5;

  // RESETS
  logic rst_ref_n;
  logic rst_div_n;

  arlet_cal_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  arlet_cal_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // REGISTERS
  logic [3:0] n_reg;
  logic [2:0] band_reg;
  logic [5:0] ip_reg;
  logic [3:0] alpha_reg;
  logic       manual;
  logic       auto_restart;
  logic       start;
  logic [2:0] s_ref;

  logic       band_load;
  logic [2:0] band_value;
  logic       ip_load;
  logic [5:0] ip_value;
  logic       busy;
  logic       n_legal;
  logic       n_changed;

  assign n_legal = reg_write && reg_addr == ADDR_N && reg_wdata >= 8'd10 && reg_wdata <= 8'd14;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      n_reg        <= 4'd12;
      band_reg     <= 3'd4;
      ip_reg       <= 6'd24;
      alpha_reg    <= 4'd13;
      manual       <= 1'b0;
      auto_restart <= 1'b0;
      start        <= 1'b0;
      n_changed    <= 1'b0;
    end else begin
      start     <= 1'b0;
      n_changed <= n_legal && reg_wdata[3:0] != n_reg;
      if (band_load) band_reg <= band_value;
      if (ip_load) ip_reg <= ip_value;
      if (reg_write) begin
        case (reg_addr)
          ADDR_N:
            if (n_legal) n_reg <= reg_wdata[3:0];
          ADDR_BAND:
            if (reg_wdata <= 8'd7 && !busy) band_reg <= reg_wdata[2:0];
          ADDR_IP:
            if (reg_wdata >= 8'(IP_MIN) && reg_wdata <= 8'(IP_MAX) && !busy) ip_reg <= reg_wdata[5:0];
          ADDR_ALPHA:
            if (reg_wdata >= 8'd12 && reg_wdata <= 8'd14) alpha_reg <= reg_wdata[3:0];
          ADDR_CONTROL:
            if (reg_wdata <= 8'd7) begin
              start        <= reg_wdata[0];
              manual       <= reg_wdata[1];
              auto_restart <= reg_wdata[2];
            end
          default: ;
        endcase
      end
    end
  end

  assign s_ref = 3'(n_reg - 4'd10);

  // REFERENCE EDGE COUNT
  logic [COUNT_BITS-1:0] ref_count;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) ref_count <= '0;
    else            ref_count <= ref_count + 1'b1;
  end

  // DIVIDED-CLOCK DOMAIN
  logic [COUNT_BITS-1:0] div_gray;
  logic                  ref_missing;
  logic                  watchdog_arm;

  arlet_cal_div_domain #(.COUNT_BITS(COUNT_BITS)) div_domain (
    .div_clk     (div_clk),
    .ref_clk     (ref_clk),
    .rst_n       (rst_div_n),
    .s_ref       (s_ref),
    .arm_ref     (watchdog_arm),
    .div_gray    (div_gray),
    .s           (s),
    .ref_missing (ref_missing)
  );

  // DIVIDER COUNT CAPTURE
  // The Gray count is taken on the falling reference edge, half a period from the
  // divider edge at lock, so that the captured count does not flip between cycles.
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] div_count;
  logic [COUNT_BITS-1:0] gray_binary;

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < COUNT_BITS; i++) gray_binary[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) div_count <= '0;
    else            div_count <= gray_binary;
  end

  // REFERENCE LOSS
  // dn_late and the watchdog act while the reference may be stopped, so a loss is
  // caught by flip-flops clocked by the loss itself. The hold clears four reference
  // cycles after both have gone, and the loss flag on the next start. dn_late counts
  // whenever the sequencer watches, which covers every state with a pump enabled.
  logic       watch;
  logic       pd_seq;
  logic       lost_async;
  logic       loss_held;
  logic       loss_flag;
  logic       hold;
  logic       hold_clear;
  logic       hold_clear_n;
  logic       flag_clear_n;
  logic       lost_meta, lost_sync;
  logic       hold_meta, hold_sync;
  logic [1:0] quiet;

  assign lost_async   = (dn_late && watch) || ref_missing;
  assign hold         = loss_held || lost_async;
  assign hold_clear_n = rst_ref_n && !hold_clear;
  assign flag_clear_n = rst_ref_n && !start;

  always_ff @(posedge lost_async or negedge hold_clear_n) begin
    if (!hold_clear_n) loss_held <= 1'b0;
    else               loss_held <= 1'b1;
  end

  always_ff @(posedge lost_async or negedge flag_clear_n) begin
    if (!flag_clear_n) loss_flag <= 1'b0;
    else               loss_flag <= 1'b1;
  end

  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lost_meta  <= 1'b0;
      lost_sync  <= 1'b0;
      hold_meta  <= 1'b0;
      hold_sync  <= 1'b0;
      quiet      <= '0;
      hold_clear <= 1'b0;
    end else begin
      lost_meta <= lost_async;
      lost_sync <= lost_meta;
      hold_meta <= hold;
      hold_sync <= hold_meta;
      if (hold_clear) begin
        hold_clear <= 1'b0;
        quiet      <= '0;
      end else if (lost_sync) begin
        quiet <= '0;
      end else if (quiet != 2'd3) begin
        quiet <= quiet + 1'b1;
      end else if (hold_sync) begin
        hold_clear <= 1'b1;
      end
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  // STATUS FLAGS
  logic locked;
  logic slipped;
  logic lock_late;
  logic lock_lost;
  logic unlock_flag;
  logic lol;
  logic ref_lost;
  logic cal_done;
  logic cal_fail;

  assign lock_lost = slipped || lock_late;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)     unlock_flag <= 1'b0;
    else if (start)     unlock_flag <= 1'b0;
    else if (lock_lost) unlock_flag <= 1'b1;
  end

  assign ref_lost = loss_flag || hold;
  assign lol      = ref_lost || unlock_flag;

  // SEQUENCER AND LOCK
  logic en_seq, force_seq, preset_seq, trim, running;
  logic [1:0] sel_seq;

  arlet_cal_sequencer #(.COUNT_BITS(COUNT_BITS), .IP_MIN(IP_MIN), .IP_MAX(IP_MAX)) sequencer (
    .ref_clk      (ref_clk),
    .rst_n        (rst_ref_n),
    .start        (start),
    .manual       (manual),
    .auto_restart (auto_restart),
    .lost         (hold_sync),
    .lock_lost    (lock_lost),
    .n_changed    (n_changed),
    .div_count    (div_count),
    .ip_reg       (ip_reg),
    .band_load    (band_load),
    .band_value   (band_value),
    .ip_load      (ip_load),
    .ip_value     (ip_value),
    .pd           (pd_seq),
    .en           (en_seq),
    .force_up     (force_seq),
    .preset_en    (preset_seq),
    .sel          (sel_seq),
    .trim         (trim),
    .running      (running),
    .watch        (watch),
    .busy         (busy),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail)
  );

  arlet_cal_lock #(.COUNT_BITS(COUNT_BITS)) lock (
    .ref_clk   (ref_clk),
    .rst_n     (rst_ref_n),
    .enable    (running && !hold_sync),
    .phase     (ref_count - div_count),
    .locked    (locked),
    .slipped   (slipped),
    .timed_out (lock_late)
  );

  // WATCHDOG ARMING
  // The PFD masks DN under force_up, so during the trim only the watchdog can see a
  // stopped reference. It is armed from the start of the trim, where the chosen band
  // runs near the reference, so that it is ready before the first force_up pulse.
  assign watchdog_arm = en_seq || trim;

  // OUTPUTS
  assign en        = en_seq && !hold;
  assign force_up  = force_seq && !hold;
  assign preset_en = preset_seq || hold;
  assign sel       = hold ? 2'b10 : sel_seq;
  assign pd        = pd_seq;
  assign band      = band_reg;
  assign ip        = ip_reg;
  assign alpha     = trim ? 4'd0 : alpha_reg;

  always_comb begin
    case (reg_addr)
      ADDR_N:       reg_rdata = {4'd0, n_reg};
      ADDR_BAND:    reg_rdata = {5'd0, band_reg};
      ADDR_IP:      reg_rdata = {2'd0, ip_reg};
      ADDR_ALPHA:   reg_rdata = {4'd0, alpha_reg};
      ADDR_CONTROL: reg_rdata = {5'd0, auto_restart, manual, 1'b0};
      ADDR_STATUS:  reg_rdata = {3'd0, ref_lost, lol, locked && !hold, cal_fail, cal_done};
      default:      reg_rdata = 8'd0;
    endcase
  end

endmodule

// Calibration logic closed around the real-number model, one case a run.
`timescale 1ns/1fs

module logic_tb;
  localparam real REF_PERIOD_NS = 20.0;
  localparam real REF_HZ = 50e6;
  localparam real GAIN_TARGET = 90.0;         // count step that the trim aims at, see the sequencer
  localparam real GAIN_TOLERANCE = 0.10;
  localparam int  IP_MIN = 7;                 // CP1 codes of the logic
  localparam int  IP_MAX = 63;
  localparam int  CAL_CYCLES = 16384;         // bound on a calibration
  localparam int  LOCK_CYCLES = 8192;         // bound on lock after cal_done
  localparam int  LOCK_TIMEOUT = 4096;        // lol after cal_done without lock, as in the logic
  localparam int  SEARCH_WINDOW = 256;

  // REFERENCE
  // The period can be changed, and the clock stopped high or low.
  logic ref_clk = 1'b0;
  logic ref_running = 1'b1;
  logic ref_stop_high = 1'b0;
  real  ref_period_ns = REF_PERIOD_NS;
  real  last_ref_rise = 0.0;

  initial begin
    #(REF_PERIOD_NS / 2);
    forever begin
      if (!ref_running) wait (ref_running);
      ref_clk = 1'b1;
      last_ref_rise = $realtime;
      #(ref_period_ns / 2);
      if (!ref_running && ref_stop_high) wait (ref_running);
      ref_clk = 1'b0;
      #(ref_period_ns / 2);
    end
  end

  // LOGIC
  logic       rst_n = 1'b1;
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
  wire        div_clk, dn_late;

  // The bench can hide dn_late so that the watchdog alone meets a stopped reference.
  logic dn_late_hidden = 1'b0;
  wire  dn_late_seen = dn_late && !dn_late_hidden;

  arlet_cal dut (
    .ref_clk, .div_clk, .rst_n, .dn_late(dn_late_seen), .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .ip, .alpha, .band, .s, .en, .force_up, .preset_en, .sel, .pd
  );

  // The watchdog can be masked the same way, because the DN time-out is slower than
  // three divided cycles at some corners and would otherwise never act first.
  logic watchdog_masked = 1'b0;

  always @(watchdog_masked) begin
    if (watchdog_masked) force dut.div_domain.ref_missing = 1'b0;
    else release dut.div_domain.ref_missing;
  end

  // MODEL
  // The bench takes the pump and preset pins over for the gain probe, and can hold
  // the pumps off to make the loop slip.
  logic probing = 1'b0;
  logic probe_en = 1'b0;
  logic probe_force = 1'b0;
  logic pumps_stuck = 1'b0;

  wire       model_en     = probing ? probe_en : (en && !pumps_stuck);
  wire       model_force  = probing ? probe_force : force_up;
  wire [3:0] model_alpha  = probing ? 4'd0 : alpha;
  wire       model_preset = probing ? 1'b0 : preset_en;

  pll_model pll_model (
    .ref_clk, .ip, .alpha(model_alpha), .band, .s, .en(model_en), .force_up(model_force),
    .preset_en(model_preset), .sel, .pd, .div_clk, .dn_late
  );

  // DIVIDED CLOCK
  real div_rise = 0.0;
  real div_last_period = 0.0;
  real div_period_min = 1e9;
  real div_period_max = 0.0;
  int  div_edges = 0;

  always @(posedge div_clk) begin
    if (div_edges > 0) begin
      div_last_period = $realtime - div_rise;
      if (div_last_period < div_period_min) div_period_min = div_last_period;
      if (div_last_period > div_period_max) div_period_max = div_last_period;
    end
    div_rise = $realtime;
    div_edges++;
  end

  task automatic reset_period_range;
    div_period_min = 1e9;
    div_period_max = 0.0;
  endtask

  // Phase of each divider edge against the reference edge before it.
  real phase_error_ns = 0.0;
  always @(posedge div_clk) begin
    phase_error_ns = $realtime - last_ref_rise;
    if (phase_error_ns > ref_period_ns / 2) phase_error_ns -= ref_period_ns;
  end

  // Extremes of A and B while the preset is off.
  real node_low = 0.0;
  real node_high = 0.0;

  task automatic reset_node_range;
    node_low = pll_model.va < pll_model.vb ? pll_model.va : pll_model.vb;
    node_high = pll_model.va > pll_model.vb ? pll_model.va : pll_model.vb;
  endtask

  always @(pll_model.va or pll_model.vb) begin
    if (!pll_model.filter.preset_on) begin
      if (pll_model.va < node_low) node_low = pll_model.va;
      if (pll_model.vb < node_low) node_low = pll_model.vb;
      if (pll_model.va > node_high) node_high = pll_model.va;
      if (pll_model.vb > node_high) node_high = pll_model.vb;
    end
  end

  // Where the sequencer failed, for the report.
  string state_before = "";
  string fail_reason = "none";

  // Band searches begun, for the cases that write n during a calibration.
  int searches = 0;

  always @(dut.sequencer.state) begin
    if (dut.sequencer.state.name() == "FAIL")
      fail_reason = $sformatf("failed after %s with count %0d, previous %0d, quotient %0d", state_before,
                              dut.sequencer.count, dut.sequencer.previous, dut.sequencer.quotient);
    if (dut.sequencer.state.name() == "SEARCH_STEP" && state_before != "SEARCH_JUDGE") searches++;
    state_before = dut.sequencer.state.name();
  end

  int ref_cycles = 0;
  always @(posedge ref_clk) ref_cycles++;

  // CHECKS
  string case_name = "none";
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what, input string expected, input string saw);
    checks++;
    if (ok) begin
      $display("pass %s: %s: %s", case_name, what, saw);
    end else begin
      failures++;
      $display("FAIL %s: %s: expected %s, saw %s", case_name, what, expected, saw);
    end
  endtask

  // Icarus returns an empty string from a conditional operator on strings.
  function automatic string pick(input bit condition, input string when_true, input string when_false);
    string chosen;
    if (condition) chosen = when_true;
    else chosen = when_false;
    return chosen;
  endfunction

  task automatic finish_case;
    $display("case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  endtask

  // REGISTER PORT
  localparam logic [2:0] N_ADDR = 3'd0, BAND_ADDR = 3'd1, IP_ADDR = 3'd2, ALPHA_ADDR = 3'd3;
  localparam logic [2:0] CONTROL_ADDR = 3'd4, STATUS_ADDR = 3'd5;
  localparam int CAL_DONE = 0, CAL_FAIL = 1, LOCKED = 2, LOL = 3, REF_LOST = 4;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr = STATUS_ADDR;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = STATUS_ADDR;
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Waits up to a bound for a status bit; gives the cycles taken, or -1.
  task automatic wait_status(input int index, input logic value, input int bound, output int taken);
    taken = -1;
    for (int k = 0; k < bound; k++) begin
      @(negedge ref_clk);
      if (reg_addr == STATUS_ADDR && reg_rdata[index] === value) begin
        taken = k;
        return;
      end
    end
  endtask

  task automatic wait_calibration(output int taken);
    taken = -1;
    for (int k = 0; k < CAL_CYCLES; k++) begin
      @(negedge ref_clk);
      if (reg_rdata[CAL_DONE] === 1'b1 || reg_rdata[CAL_FAIL] === 1'b1) begin
        taken = k;
        return;
      end
    end
  endtask

  // MEASUREMENTS ON THE MODEL
  // Mean divided frequency over a fixed number of divider edges.
  task automatic divided_frequency(input int edges, output real hz);
    real start;
    @(posedge div_clk);
    start = $realtime;
    repeat (edges) @(posedge div_clk);
    hz = edges / (($realtime - start) * 1e-9);
  endtask

  // Loop gain at the lock point: one reference period of CP1 alone with CP2 off, as the
  // trim does with four at its low tap, scaled to the trim's 1024-cycle count.
  task automatic probe_gain(input int n, output real counts, output real kvco_hz_per_v);
    real before_hz, after_hz, vb_before, vb_after;
    @(posedge ref_clk);
    probing = 1'b1;
    wait_cycles(16);
    divided_frequency(SEARCH_WINDOW, before_hz);
    vb_before = pll_model.vb;
    @(posedge ref_clk);
    probe_en = 1'b1;
    probe_force = 1'b1;
    @(posedge ref_clk);
    probe_en = 1'b0;
    probe_force = 1'b0;
    wait_cycles(16);
    divided_frequency(SEARCH_WINDOW, after_hz);
    vb_after = pll_model.vb;
    probing = 1'b0;
    counts = (after_hz - before_hz) / REF_HZ * 1024.0 * 4.0;
    kvco_hz_per_v = (vb_after != vb_before) ? n * (after_hz - before_hz) / (vb_after - vb_before) : 0.0;
  endtask

  function automatic real tap_volts(input int index);
    return pll_model.params.preset_tap_frac[index] * pll_model.params.vdd_v;
  endfunction

  // Divider count that a band gives at the search tap, in a search window.
  function automatic real search_count(input int band_index, input int n);
    return pll_model.params.ring_frequency(band_index, pll_model.params.search_vreg) / n / REF_HZ
           * SEARCH_WINDOW;
  endfunction

  function automatic real distance(input real value, input real target);
    return value > target ? value - target : target - value;
  endfunction

  // START AND CALIBRATE
  task automatic reset_logic;
    rst_n = 1'b0;
    #(3 * REF_PERIOD_NS);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // Calibrates at N and checks the outcome; ok is clear when the loop did not lock.
  task automatic calibrate(input int n, input logic [7:0] control, output bit ok);
    write_register(N_ADDR, n);
    write_register(CONTROL_ADDR, control | 8'd1);
    calibration_result(n, ok);
  endtask

  // Waits for the end of a calibration already running at N and checks it.
  task automatic calibration_result(input int n, output bit ok);
    int taken;
    logic [7:0] status;
    ok = 1'b0;
    wait_calibration(taken);
    status = reg_rdata;
    check(taken >= 0, "calibration ends", $sformatf("within %0d cycles", CAL_CYCLES),
          pick(taken >= 0, $sformatf("%0d cycles", taken), "no end"));
    if (taken < 0) return;
    check(status[CAL_DONE] && !status[CAL_FAIL], "cal_done without cal_fail", "cal_done 1, cal_fail 0",
          $sformatf("cal_done %b, cal_fail %b, band %0d, ip %0d%s", status[CAL_DONE], status[CAL_FAIL], band, ip,
                    pick(status[CAL_FAIL], {", ", fail_reason}, "")));
    if (!status[CAL_DONE]) return;
    check(ip >= IP_MIN && ip <= IP_MAX, "ip code in range", $sformatf("%0d to %0d", IP_MIN, IP_MAX),
          $sformatf("%0d", ip));
    check(en && !preset_en && alpha >= 12 && alpha <= 14, "loop closed after calibration",
          "en 1, preset_en 0, alpha from its register",
          $sformatf("en %b, preset_en %b, alpha %0d", en, preset_en, alpha));
    wait_status(LOCKED, 1'b1, LOCK_CYCLES, taken);
    check(taken >= 0, "locked", $sformatf("within %0d cycles of cal_done", LOCK_CYCLES),
          pick(taken >= 0, $sformatf("%0d cycles", taken), "not locked"));
    if (taken < 0) return;
    check(!reg_rdata[LOL] && !reg_rdata[REF_LOST], "no loss of lock", "lol 0, ref_lost 0",
          $sformatf("lol %b, ref_lost %b", reg_rdata[LOL], reg_rdata[REF_LOST]));
    check_phase("phase settled at lock", n);
    ok = 1'b1;
  endtask

  // The PFD's error over 32 divided cycles must stay within 1 % of the output period.
  task automatic check_phase(input string what, input int n);
    real low, high, sum, spread, settled;
    low = 1e9;
    high = -1e9;
    sum = 0.0;
    for (int k = 0; k < 32; k++) begin
      @(posedge div_clk);
      #1;
      sum += phase_error_ns;
      if (phase_error_ns < low) low = phase_error_ns;
      if (phase_error_ns > high) high = phase_error_ns;
    end
    spread = high - low;
    settled = 0.01 * ref_period_ns / n;
    check(spread < settled, what, $sformatf("spread under %.1f ps over 32 cycles", settled * 1e3),
          $sformatf("%.1f ps about a mean of %.1f ps", spread * 1e3, sum / 32.0 * 1e3));
  endtask

  // The chosen band is the one nearest the target at the search tap, and the loop
  // locks between the bracket taps.
  task automatic check_band(input int n);
    real chosen, other;
    string saw;
    bit nearest;
    chosen = distance(search_count(band, n), SEARCH_WINDOW);
    nearest = 1'b1;
    saw = $sformatf("band %0d counts %.1f", band, search_count(band, n));
    if (band > 0) begin
      other = distance(search_count(band - 1, n), SEARCH_WINDOW);
      if (other + 1.0 < chosen) nearest = 1'b0;
      saw = {saw, $sformatf(", band %0d %.1f", band - 1, search_count(band - 1, n))};
    end
    if (band < 7) begin
      other = distance(search_count(band + 1, n), SEARCH_WINDOW);
      if (other + 1.0 < chosen) nearest = 1'b0;
      saw = {saw, $sformatf(", band %0d %.1f", band + 1, search_count(band + 1, n))};
    end
    check(nearest, "band nearest the target", "within one count of the nearest band", saw);
    check(pll_model.vb >= tap_volts(0) && pll_model.vb <= tap_volts(3), "lock between the bracket taps",
          $sformatf("%.3f to %.3f V", tap_volts(0), tap_volts(3)), $sformatf("B at %.3f V", pll_model.vb));
  endtask

  task automatic check_gain(input int n);
    real counts, kvco;
    probe_gain(n, counts, kvco);
    $display("figure %s: ip %0d, band %0d, B %.4f V, loop gain %.1f counts (%.3f of target), kvco %.3f GHz/V",
             case_name, ip, band, pll_model.vb, counts, counts / GAIN_TARGET, kvco * 1e-9);
    check(counts >= GAIN_TARGET * (1.0 - GAIN_TOLERANCE) && counts <= GAIN_TARGET * (1.0 + GAIN_TOLERANCE),
          "trimmed loop gain", $sformatf("%.1f to %.1f counts", GAIN_TARGET * (1.0 - GAIN_TOLERANCE),
          GAIN_TARGET * (1.0 + GAIN_TOLERANCE)), $sformatf("%.1f counts", counts));
  endtask

  // CASES
  string scenario;
  int    n = 12;
  int    n_to = 13;
  int    auto_restart = 0;
  int    hold_cycles = 512;

  initial begin
    if (!$value$plusargs("case=%s", scenario)) $fatal(1, "no case: give +case=NAME");
    case_name = scenario;
    void'($value$plusargs("name=%s", case_name));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("n_to=%d", n_to));
    void'($value$plusargs("auto_restart=%d", auto_restart));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    reset_logic();
    if (scenario == "calibrate") run_calibrate();
    else if (scenario == "cannot_calibrate") run_cannot_calibrate();
    else if (scenario == "watchdog_stop") run_watchdog_stop();
    else if (scenario == "dn_late_stop") run_dn_late_stop();
    else if (scenario == "slow_slip") run_slow_slip();
    else if (scenario == "n_step") run_n_step();
    else if (scenario == "registers") run_registers();
    else if (scenario == "trim_stop") run_trim_stop();
    else if (scenario == "n_write_trim") run_n_write_trim();
    else if (scenario == "never_locks") run_never_locks();
    else $fatal(1, "unknown case %s", scenario);
    finish_case();
  end

  task automatic run_calibrate;
    bit ok;
    calibrate(n, 8'd0, ok);
    if (!ok) return;
    check_band(n);
    check_gain(n);
  endtask

  // Pumps that give no current: the trim sees no step, so cal_fail rises and the
  // pumps stay off with B held, with auto-restart set or not.
  task automatic run_cannot_calibrate;
    int taken;
    bit pumps_quiet;
    string seen;
    write_register(N_ADDR, n);
    write_register(CONTROL_ADDR, auto_restart ? 8'd5 : 8'd1);
    wait_calibration(taken);
    check(taken >= 0, "calibration ends", $sformatf("within %0d cycles", CAL_CYCLES),
          pick(taken >= 0, $sformatf("%0d cycles", taken), "no end"));
    check(reg_rdata[CAL_FAIL] && !reg_rdata[CAL_DONE], "cal_fail without cal_done", "cal_fail 1, cal_done 0",
          $sformatf("cal_fail %b, cal_done %b, %s", reg_rdata[CAL_FAIL], reg_rdata[CAL_DONE], fail_reason));
    pumps_quiet = 1'b1;
    seen = "";
    for (int k = 0; k < hold_cycles && pumps_quiet; k++) begin
      @(negedge ref_clk);
      seen = $sformatf("en %b, force_up %b, preset_en %b, sel %b, cal_fail %b", en, force_up, preset_en, sel,
                       reg_rdata[CAL_FAIL]);
      if (en !== 1'b0 || force_up !== 1'b0 || preset_en !== 1'b1 || sel !== 2'b10 || reg_rdata[CAL_FAIL] !== 1'b1) begin
        pumps_quiet = 1'b0;
        seen = $sformatf("%s after %0d cycles", seen, k);
      end
    end
    check(pumps_quiet, $sformatf("pumps off and B held for %0d cycles after cal_fail", hold_cycles),
          "en 0, force_up 0, preset_en 1, sel 10, cal_fail 1 throughout", seen);
    check(!reg_rdata[LOCKED], "not locked after cal_fail", "locked 0", $sformatf("locked %b", reg_rdata[LOCKED]));
  endtask

  task automatic restart_reference;
    ref_running = 1'b1;
    wait_cycles(2);
    watchdog_masked = 1'b0;
    dn_late_hidden = 1'b0;
  endtask

  // The reference stops in lock, or at the first reference edge of the trim's force_up
  // pulse: the pumps must go off, ref_lost and lol rise, and B is held at the search tap
  // until the reference returns. by_dn_late tells which of the two paths is left to act;
  // under force_up the PFD masks DN, so the watchdog must act there with both paths left
  // on. The watchdog must act within three divided cycles of the missing edge, and
  // dn_late one DN time-out after the first divider edge that finds no reference edge.
  task automatic stop_reference(input string label, input bit stop_high, input bit by_dn_late,
                                input bit at_force_up);
    real missing, pumps_off_at, divided_period, bound;
    string allowed;
    bit held, dn_late_at_off, watchdog_at_off;
    logic [7:0] status_at_off;
    divided_period = 1e9 / REF_HZ;
    if (by_dn_late) begin
      bound = pll_model.params.pfd_dn_timeout_s * 1e9 + divided_period;
      allowed = $sformatf("within the DN time-out and one divided cycle (%.1f ns)", bound);
    end else begin
      bound = 3.0 * divided_period;
      allowed = "within three divided cycles";
    end
    if (at_force_up) begin
      @(posedge force_up);
    end else begin
      watchdog_masked = by_dn_late;
      dn_late_hidden = !by_dn_late;
      @(posedge ref_clk);
    end
    ref_stop_high = stop_high;
    ref_running = 1'b0;
    missing = last_ref_rise + ref_period_ns;
    pumps_off_at = -1.0;
    reset_node_range();
    fork
      begin
        @(negedge en);
        pumps_off_at = $realtime;
        dn_late_at_off = dn_late_seen;
        watchdog_at_off = dut.div_domain.ref_missing;
        #0.01;
        status_at_off = reg_rdata;
      end
      #(2000.0);
    join_any
    disable fork;
    check(pumps_off_at >= 0 && pumps_off_at <= missing + bound,
          {label, ": pumps off after the missing edge"}, allowed,
          pick(pumps_off_at >= 0, $sformatf("%.1f ns after it", pumps_off_at - missing),
               $sformatf("pumps still on, en %b, force_up %b, dn_late %b, watchdog %b", en, force_up, dn_late,
                         dut.div_domain.ref_missing)));
    if (pumps_off_at < 0) begin
      check_node_range(label);
      restart_reference();
      return;
    end
    if (by_dn_late)
      check(dn_late_at_off, {label, ": the model's dn_late turned the pumps off"}, "dn_late 1 when en fell",
            $sformatf("dn_late %b", dn_late_at_off));
    else
      check(!dn_late_at_off && watchdog_at_off, {label, ": the watchdog turned the pumps off"},
            "dn_late 0, watchdog 1 when en fell", $sformatf("dn_late %b, watchdog %b", dn_late_at_off,
            watchdog_at_off));
    // No reference edge has come since the stop, so these flags can only have been set asynchronously.
    check(status_at_off[REF_LOST] === 1'b1 && status_at_off[LOL] === 1'b1, {label, ": ref_lost and lol with en"},
          "both 1 as the pumps go off", $sformatf("status %b", status_at_off));
    held = 1'b1;
    while ($realtime < missing + 2000.0) begin
      #5;
      if (en !== 1'b0 || force_up !== 1'b0 || preset_en !== 1'b1 || sel !== 2'b10) held = 1'b0;
    end
    check(held, {label, ": B held with the pumps off until the return"}, "en 0, preset_en 1, sel 10 throughout",
          $sformatf("en %b, preset_en %b, sel %b at the end", en, preset_en, sel));
    // The read path is combinational, so status can be read with the reference stopped.
    check(reg_rdata[REF_LOST] === 1'b1 && reg_rdata[LOL] === 1'b1, {label, ": ref_lost and lol"}, "both 1",
          $sformatf("status %b", reg_rdata));
    check(distance(pll_model.vb, tap_volts(2)) < 0.02, {label, ": B at the search tap"},
          $sformatf("%.3f V within 20 mV", tap_volts(2)), $sformatf("%.3f V", pll_model.vb));
    check_node_range(label);
    restart_reference();
  endtask

  task automatic check_node_range(input string label);
    check(node_low >= 0.0 && node_high <= pll_model.params.vdd_v, {label, ": A and B within the supply"},
          $sformatf("0 to %.2f V", pll_model.params.vdd_v), $sformatf("%.3f to %.3f V", node_low, node_high));
  endtask

  task automatic check_stays_off(input string label);
    bit stayed_off;
    stayed_off = 1'b1;
    for (int k = 0; k < 2048; k++) begin
      @(negedge ref_clk);
      if (k > 16 && (en !== 1'b0 || preset_en !== 1'b1)) stayed_off = 1'b0;
    end
    check(stayed_off && !reg_rdata[CAL_DONE], {label, ": pumps stay off after the return"},
          "en 0, preset_en 1, cal_done 0", $sformatf("en %b, preset_en %b, cal_done %b", en, preset_en,
          reg_rdata[CAL_DONE]));
  endtask

  // The watchdog alone, with dn_late hidden: the reference stops high with auto-restart,
  // so the loop calibrates and locks again, then stops low without it.
  task automatic run_watchdog_stop;
    bit ok;
    int taken;
    calibrate(n, 8'd4, ok);
    if (!ok) return;
    stop_reference("stopped high, auto-restart", 1'b1, 1'b0, 1'b0);
    wait_cycles(8);
    check(reg_rdata[CAL_DONE] === 1'b0, "auto-restart: calibration runs again", "cal_done 0 after the return",
          $sformatf("cal_done %b", reg_rdata[CAL_DONE]));
    wait_calibration(taken);
    check(taken >= 0 && reg_rdata[CAL_DONE], "auto-restart: calibrated again", "cal_done 1",
          $sformatf("cal_done %b, cal_fail %b", reg_rdata[CAL_DONE], reg_rdata[CAL_FAIL]));
    wait_status(LOCKED, 1'b1, LOCK_CYCLES, taken);
    check(taken >= 0, "auto-restart: locked again", $sformatf("within %0d cycles", LOCK_CYCLES),
          pick(taken >= 0, $sformatf("%0d cycles", taken), "not locked"));
    check(reg_rdata[REF_LOST] === 1'b1, "auto-restart: ref_lost kept until a start", "ref_lost 1",
          $sformatf("ref_lost %b", reg_rdata[REF_LOST]));
    write_register(CONTROL_ADDR, 8'd0);
    stop_reference("stopped low, no restart", 1'b0, 1'b0, 1'b0);
    check_stays_off("stopped low, no restart");
  endtask

  // dn_late alone, with the watchdog masked: the reference stops low without
  // auto-restart, and a start afterwards clears the flags and locks again.
  task automatic run_dn_late_stop;
    bit ok;
    calibrate(n, 8'd0, ok);
    if (!ok) return;
    stop_reference("dn_late", 1'b0, 1'b1, 1'b0);
    check_stays_off("dn_late");
    calibrate(n, 8'd0, ok);
    check(reg_rdata[REF_LOST] === 1'b0 && reg_rdata[LOL] === 1'b0, "start clears ref_lost and lol",
          "ref_lost 0, lol 0", $sformatf("ref_lost %b, lol %b", reg_rdata[REF_LOST], reg_rdata[LOL]));
  endtask

  // The pumps are held off and the reference moves 0.3 %: the running count drifts by
  // one every 333 cycles, and lol must rise without ref_lost.
  task automatic run_slow_slip;
    bit ok;
    int taken;
    calibrate(n, 8'd0, ok);
    if (!ok) return;
    wait_status(LOL, 1'b1, 2048, taken);
    check(taken < 0, "no lol while locked", "lol 0 for 2048 cycles",
          pick(taken < 0, "lol 0", $sformatf("lol after %0d cycles", taken)));
    pumps_stuck = 1'b1;
    ref_period_ns = REF_PERIOD_NS * 1.003;
    wait_status(LOL, 1'b1, 4096, taken);
    check(taken >= 0, "lol on a slow slip", "lol within 4096 cycles",
          pick(taken >= 0, $sformatf("%0d cycles", taken), "no lol"));
    check(reg_rdata[REF_LOST] === 1'b0 && reg_rdata[LOCKED] === 1'b0, "slip is not a lost reference",
          "ref_lost 0, locked 0", $sformatf("ref_lost %b, locked %b", reg_rdata[REF_LOST], reg_rdata[LOCKED]));
  endtask

  // N steps in lock: no division may be short, s must follow n, and the loop settles.
  task automatic run_n_step;
    bit ok;
    real low, high;
    calibrate(n, 8'd0, ok);
    if (!ok) return;
    reset_period_range();
    write_register(N_ADDR, n_to);
    wait_cycles(16);
    check(s == n_to - 10, "s follows n", $sformatf("%0d", n_to - 10), $sformatf("%0d", s));
    wait_cycles(2048);
    low = div_period_min / ref_period_ns;
    high = div_period_max / ref_period_ns;
    check(low > 0.95 * n / n_to && high < 1.05 * n_to / n, "no short or long division",
          $sformatf("periods %.3f to %.3f of the reference", 0.95 * n / n_to, 1.05 * n_to / n),
          $sformatf("%.3f to %.3f", low, high));
    check_phase("phase settled after the step", n_to);
    check(reg_rdata[LOCKED] === 1'b1 && reg_rdata[LOL] === 1'b0, "locked after the step", "locked 1, lol 0",
          $sformatf("locked %b, lol %b", reg_rdata[LOCKED], reg_rdata[LOL]));
  endtask

  // The reference stops at the first edge of the trim's force_up pulse, with auto-restart
  // set. When it returns, the logic must calibrate again and lock, with ref_lost kept.
  task automatic run_trim_stop;
    bit ok;
    write_register(N_ADDR, n);
    write_register(CONTROL_ADDR, 8'd5);
    stop_reference("stopped under force_up", 1'b1, 1'b0, 1'b1);
    wait_cycles(8);
    check(reg_rdata[CAL_DONE] === 1'b0 && reg_rdata[CAL_FAIL] === 1'b0 && reg_rdata[REF_LOST] === 1'b1,
          "return: calibration runs again", "cal_done 0, cal_fail 0, ref_lost 1",
          $sformatf("cal_done %b, cal_fail %b, ref_lost %b", reg_rdata[CAL_DONE], reg_rdata[CAL_FAIL],
                    reg_rdata[REF_LOST]));
    calibration_result_after_loss("return", n, ok);
    if (!ok) return;
    check_gain(n);
  endtask

  // Calibration that the logic runs on its own after a loss: lol and ref_lost stay set.
  task automatic calibration_result_after_loss(input string label, input int n, output bit ok);
    int taken;
    ok = 1'b0;
    wait_calibration(taken);
    check(taken >= 0 && reg_rdata[CAL_DONE] === 1'b1 && reg_rdata[CAL_FAIL] === 1'b0,
          {label, ": calibrated again"}, "cal_done 1, cal_fail 0",
          $sformatf("%0d cycles, cal_done %b, cal_fail %b, ref_lost %b, band %0d, ip %0d%s", taken,
                    reg_rdata[CAL_DONE], reg_rdata[CAL_FAIL], reg_rdata[REF_LOST], band, ip,
                    pick(reg_rdata[CAL_FAIL], {", ", fail_reason}, "")));
    if (reg_rdata[CAL_DONE] !== 1'b1) return;
    wait_status(LOCKED, 1'b1, LOCK_CYCLES, taken);
    check(taken >= 0, {label, ": locked again"}, $sformatf("within %0d cycles", LOCK_CYCLES),
          pick(taken >= 0, $sformatf("%0d cycles", taken), "not locked"));
    if (taken < 0) return;
    check_phase({label, ": phase settled at lock"}, n);
    ok = 1'b1;
  endtask

  // The trim's last count is the one after the second pass's force_up pulse.
  task automatic wait_last_trim_count(input string label);
    bit found;
    found = 1'b0;
    for (int k = 0; k < CAL_CYCLES && !found; k++) begin
      @(negedge ref_clk);
      found = dut.sequencer.pass === 1'b1 && dut.sequencer.state.name() == "MEASURE_COUNT"
              && dut.sequencer.resume.name() == "TRIM_DIVIDE";
    end
    check(found, {label, ": trim reached its last count"}, "within the calibration", pick(found, "yes", "no"));
  endtask

  // n is written a hundred cycles into the trim's last count. The write must be kept and
  // the band search must run again, so that the loop is trimmed at the new N.
  task automatic write_during_trim(input string label, input int n_new, input bit on_its_own,
                                   output bit ok);
    logic [7:0] value;
    int searches_before;
    ok = 1'b0;
    wait_last_trim_count(label);
    wait_cycles(100);
    searches_before = searches;
    write_register(N_ADDR, n_new);
    read_register(N_ADDR, value);
    check(value == n_new, {label, ": n written during the trim"}, $sformatf("%0d", n_new), $sformatf("%0d", value));
    if (on_its_own) calibration_result_after_loss(label, n_new, ok);
    else calibration_result(n_new, ok);
    check(searches > searches_before, {label, ": band search run again after the write"}, "at least one search",
          $sformatf("%0d", searches - searches_before));
    check(s == n_new - 10, {label, ": s follows n"}, $sformatf("%0d", n_new - 10), $sformatf("%0d", s));
    if (ok) check_gain(n_new);
  endtask

  // First after a start, then while the logic calibrates on its own after the reference
  // has stopped in lock with auto-restart set.
  task automatic run_n_write_trim;
    bit ok;
    write_register(N_ADDR, n);
    write_register(CONTROL_ADDR, 8'd1);
    write_during_trim("after a start", n_to, 1'b0, ok);
    if (!ok) return;
    write_register(CONTROL_ADDR, 8'd4);
    stop_reference("stopped in lock", 1'b1, 1'b0, 1'b0);
    write_during_trim("during an automatic restart", n, 1'b1, ok);
  endtask

  // The pumps are held off from cal_done, so the loop can't lock. lol must rise
  // LOCK_TIMEOUT cycles after cal_done, without ref_lost.
  task automatic hold_loop_open(input string label, output bit ok);
    int taken, start;
    real hz;
    ok = 1'b0;
    wait_calibration(taken);
    pumps_stuck = 1'b1;
    start = ref_cycles;
    check(taken >= 0 && reg_rdata[CAL_DONE] === 1'b1, {label, ": cal_done"}, "cal_done 1",
          $sformatf("cal_done %b, cal_fail %b", reg_rdata[CAL_DONE], reg_rdata[CAL_FAIL]));
    if (reg_rdata[CAL_DONE] !== 1'b1) return;
    divided_frequency(SEARCH_WINDOW, hz);
    check(distance(hz, REF_HZ) > 1e-3 * REF_HZ, {label, ": loop held off its lock"},
          "divided clock more than 0.1 % off the reference", $sformatf("%.3f %%", (hz / REF_HZ - 1.0) * 100.0));
    wait_status(LOL, 1'b1, 8192, taken);
    taken = ref_cycles - start;
    check(reg_rdata[LOL] === 1'b1 && taken >= LOCK_TIMEOUT - 16 && taken <= LOCK_TIMEOUT + 16,
          {label, ": lol without lock"}, $sformatf("lol %0d cycles after cal_done, within 16", LOCK_TIMEOUT),
          pick(reg_rdata[LOL] === 1'b1,
          $sformatf("lol after %0d cycles", taken), $sformatf("no lol in %0d cycles", taken)));
    check(reg_rdata[REF_LOST] === 1'b0 && reg_rdata[LOCKED] === 1'b0, {label, ": not a lost reference"},
          "ref_lost 0, locked 0", $sformatf("ref_lost %b, locked %b", reg_rdata[REF_LOST], reg_rdata[LOCKED]));
    ok = reg_rdata[LOL] === 1'b1;
  endtask

  // Without auto-restart the loop is left running; with it the logic calibrates again,
  // locks, and keeps lol until the next start.
  task automatic run_never_locks;
    bit ok;
    write_register(N_ADDR, n);
    write_register(CONTROL_ADDR, 8'd1);
    hold_loop_open("no restart", ok);
    wait_cycles(8);
    check(reg_rdata[CAL_DONE] === 1'b1 && en === 1'b1, "no restart: loop left running", "cal_done 1, en 1",
          $sformatf("cal_done %b, en %b", reg_rdata[CAL_DONE], en));
    pumps_stuck = 1'b0;
    write_register(CONTROL_ADDR, 8'd5);
    hold_loop_open("auto-restart", ok);
    wait_cycles(8);
    pumps_stuck = 1'b0;
    check(reg_rdata[CAL_DONE] === 1'b0 && reg_rdata[CAL_FAIL] === 1'b0, "auto-restart: calibration runs again",
          "cal_done 0, cal_fail 0", $sformatf("cal_done %b, cal_fail %b", reg_rdata[CAL_DONE], reg_rdata[CAL_FAIL]));
    if (!ok) return;
    calibration_result_after_loss("auto-restart", n, ok);
    check(reg_rdata[LOL] === 1'b1 && reg_rdata[REF_LOST] === 1'b0, "auto-restart: lol kept until a start",
          "lol 1, ref_lost 0", $sformatf("lol %b, ref_lost %b", reg_rdata[LOL], reg_rdata[REF_LOST]));
  endtask

  // Out-of-range writes are refused and keep the old value; manual mode uses the
  // registers as written.
  task automatic expect_register(input logic [2:0] address, input logic [7:0] data, input logic [7:0] expected,
                                 input string label);
    logic [7:0] value;
    write_register(address, data);
    read_register(address, value);
    check(value === expected, $sformatf("%s write %0d", label, data), $sformatf("%0d", expected),
          $sformatf("%0d", value));
  endtask

  task automatic run_registers;
    logic [7:0] value;
    int taken;
    bit band_moved;
    read_register(N_ADDR, value);
    check(value == 12, "n after reset", "12", $sformatf("%0d", value));
    read_register(BAND_ADDR, value);
    check(value == 4, "band after reset", "4", $sformatf("%0d", value));
    read_register(IP_ADDR, value);
    check(value == 24, "ip after reset", "24", $sformatf("%0d", value));
    read_register(ALPHA_ADDR, value);
    check(value == 13, "alpha after reset", "13", $sformatf("%0d", value));
    read_register(STATUS_ADDR, value);
    check(value == 0, "status after reset", "0", $sformatf("%b", value));

    expect_register(N_ADDR, 9, 12, "n");
    expect_register(N_ADDR, 15, 12, "n");
    expect_register(N_ADDR, 8'd26, 12, "n");
    expect_register(N_ADDR, 10, 10, "n");
    expect_register(N_ADDR, 14, 14, "n");
    expect_register(BAND_ADDR, 8, 4, "band");
    expect_register(BAND_ADDR, 3, 3, "band");
    expect_register(IP_ADDR, IP_MIN - 1, 24, "ip");
    expect_register(IP_ADDR, 64, 24, "ip");
    expect_register(IP_ADDR, 8'd74, 24, "ip");
    expect_register(IP_ADDR, IP_MIN, IP_MIN, "ip");
    expect_register(IP_ADDR, 63, 63, "ip");
    expect_register(IP_ADDR, 30, 30, "ip");
    expect_register(ALPHA_ADDR, 11, 13, "alpha");
    expect_register(ALPHA_ADDR, 15, 13, "alpha");
    expect_register(ALPHA_ADDR, 8'd28, 13, "alpha");
    expect_register(ALPHA_ADDR, 12, 12, "alpha");
    expect_register(ALPHA_ADDR, 14, 14, "alpha");
    expect_register(CONTROL_ADDR, 8, 0, "control");
    expect_register(STATUS_ADDR, 8'hff, 0, "status");
    check(pd === 1'b1 && en === 1'b0 && preset_en === 1'b0, "idle until a start", "pd 1, en 0, preset_en 0",
          $sformatf("pd %b, en %b, preset_en %b", pd, en, preset_en));

    // MANUAL MODE
    write_register(N_ADDR, n);
    band_moved = 1'b0;
    fork
      begin
        @(band);
        band_moved = 1'b1;
      end
      begin
        write_register(CONTROL_ADDR, 8'd3);
        wait_calibration(taken);
      end
    join_any
    disable fork;
    check(taken >= 0 && taken < 256 && reg_rdata[CAL_DONE], "manual mode closes the loop after the preset",
          "cal_done within 256 cycles", $sformatf("%0d cycles, cal_done %b", taken, reg_rdata[CAL_DONE]));
    check(!band_moved && band == 3 && ip == 30, "manual mode keeps band and ip", "band 3, ip 30",
          $sformatf("band %0d, ip %0d", band, ip));
    check(en && !preset_en && alpha == 14, "manual mode pins", "en 1, preset_en 0, alpha 14",
          $sformatf("en %b, preset_en %b, alpha %0d", en, preset_en, alpha));
    expect_register(BAND_ADDR, 5, 5, "band after calibration");
    write_register(N_ADDR, n + 1);
    wait_cycles(16);
    check(s == n + 1 - 10, "s follows a new n", $sformatf("%0d", n + 1 - 10), $sformatf("%0d", s));
    expect_register(N_ADDR, 3, n + 1, "n while running");
  endtask

  // BOUND
  initial begin
    #(4e6);
    check(1'b0, "case ends", "within 4 ms", "still running");
    finish_case();
  end
endmodule

// Start-up, band search and loop-gain trim of the PLL, in the reference clock domain.
module arlet_cal_sequencer #(
  parameter int COUNT_BITS = 13,
  parameter int IP_MIN,                        // CP1 codes that the trim may set
  parameter int IP_MAX
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,         // one cycle, from the control register
  input  logic                  manual,
  input  logic                  auto_restart,
  input  logic                  lost,          // reference lost, synchronised
  input  logic                  lock_lost,     // one cycle, a slip or no lock in time
  input  logic                  n_changed,     // one cycle, a new divide ratio
  input  logic [COUNT_BITS-1:0] div_count,     // divider edges seen so far
  input  logic [5:0]            ip_reg,
  output logic                  band_load,
  output logic [2:0]            band_value,
  output logic                  ip_load,
  output logic [5:0]            ip_value,
  output logic                  pd,
  output logic                  en,
  output logic                  force_up,
  output logic                  preset_en,
  output logic [1:0]            sel,
  output logic                  trim,          // CP2 off while the trim counts
  output logic                  running,
  output logic                  watch,         // reference loss acts on the loop
  output logic                  busy,
  output logic                  cal_done,
  output logic                  cal_fail
);

  // TIMING IN REFERENCE CYCLES
  // The preset settles from 0 V to 1 % in 1.79 us at ss, so the start-up wait is 128
  // cycles. A tap change settles within the same time.
  localparam int START_WAIT    = 128;
  localparam int TAP_SETTLE    = 128;
  localparam int BAND_SETTLE   = 32;
  localparam int PUMP_CYCLES   = 4;
  localparam int PUMP_SETTLE   = 16;
  localparam int SEARCH_WINDOW = 256;
  localparam int TRIM_WINDOW   = 1024;
  localparam int STABLE_TRIES  = 16;

  // TARGETS
  // At lock div_clk runs at the reference's frequency for every N, so a search window
  // of 256 reference cycles counts 256 divider edges.
  //
  // Four periods of CP1 alone on C = C1 + C2 + Cs1 + Cs2 move the count of 1024 cycles by
  //   dcount = 4096 * Ip1 * Kvco / (N * C * fref^2),
  // 127 for the nominal loop. The trim aims lower, at 90, because near lock the PFD and
  // pumps give about 1.3 times the charge per unit of error that force_up's steady
  // current gives, and a trim to 127 left the loop's peaking above its limit.
  localparam int SEARCH_TARGET = SEARCH_WINDOW;
  localparam int TRIM_TARGET   = 90;

  localparam logic [1:0] SEL_BRACKET_LOW  = 2'b00;
  localparam logic [1:0] SEL_TRIM_LOW     = 2'b01;
  localparam logic [1:0] SEL_SEARCH       = 2'b10;
  localparam logic [1:0] SEL_BRACKET_HIGH = 2'b11;

  localparam int WIDE = 16;

  typedef enum logic [4:0] {
    IDLE,
    START_HOLD,
    STABLE,
    SEARCH_STEP,
    SEARCH_JUDGE,
    NEAR_FIRST,
    NEAR_SECOND,
    NEAR_PICK,
    BRACKET_LOW,
    BRACKET_HIGH,
    BRACKET_CHECK,
    TRIM_LOW,
    TRIM_RELEASE,
    TRIM_PUMP_ON,
    TRIM_PUMP,
    TRIM_DIVIDE,
    TRIM_APPLY,
    FINISH_HOLD,
    SEARCH_HOLD,
    RUN,
    LOST,
    FAIL,
    HALT,
    MEASURE_SETTLE,
    MEASURE_COUNT
  } state_t;

  state_t                state;
  state_t                resume;
  logic [9:0]            timer;
  logic [9:0]            window;
  logic [COUNT_BITS-1:0] start_count;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] previous;
  logic                  have_previous;
  logic                  searching;     // past the stability check of this calibration
  logic [3:0]            tries;
  logic [2:0]            search_bit;
  logic [2:0]            result;
  logic                  pass;
  logic                  divide_start;
  logic [WIDE-1:0]       dividend;
  logic [WIDE-1:0]       divisor;
  logic                  divide_busy;
  logic [WIDE-1:0]       quotient;

  // COUNT ARITHMETIC
  logic [COUNT_BITS-1:0] count_step;
  logic                  count_close;
  logic [COUNT_BITS-1:0] distance_count;
  logic [COUNT_BITS-1:0] distance_previous;
  logic signed [COUNT_BITS:0] delta;

  assign count_step  = count - previous;
  assign count_close = count_step == '0 || count_step == COUNT_BITS'(1) || count_step == '1;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    return (value >= COUNT_BITS'(SEARCH_TARGET)) ? value - COUNT_BITS'(SEARCH_TARGET)
                                                 : COUNT_BITS'(SEARCH_TARGET) - value;
  endfunction

  assign distance_count    = distance(count);
  assign distance_previous = distance(previous);
  assign delta             = $signed({1'b0, count}) - $signed({1'b0, previous});

  // RESTART
  // A new N during the search or the trim sends the sequence back to the band search.
  // Before it the stability check reads the new N anyway, and after it the loop takes
  // the step in lock.
  logic restart;
  logic search_again;

  assign restart      = start
                     || (auto_restart && state == LOST && !lost)
                     || (auto_restart && state == RUN && lock_lost);
  assign search_again = n_changed && searching;

  assign busy = !(state == IDLE || state == RUN || state == FAIL || state == HALT);

  // SEQUENCE
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      resume        <= IDLE;
      timer         <= '0;
      window        <= '0;
      start_count   <= '0;
      count         <= '0;
      previous      <= '0;
      have_previous <= 1'b0;
      searching     <= 1'b0;
      tries         <= '0;
      search_bit    <= '0;
      result        <= '0;
      pass          <= 1'b0;
      divide_start  <= 1'b0;
      dividend      <= '0;
      divisor       <= '0;
      band_load     <= 1'b0;
      band_value    <= '0;
      ip_load       <= 1'b0;
      ip_value      <= '0;
      pd            <= 1'b1;
      en            <= 1'b0;
      force_up      <= 1'b0;
      preset_en     <= 1'b0;
      sel           <= SEL_SEARCH;
      trim          <= 1'b0;
      running       <= 1'b0;
      watch         <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      band_load    <= 1'b0;
      ip_load      <= 1'b0;
      divide_start <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;

      if (restart) begin
        state     <= START_HOLD;
        timer     <= 10'(START_WAIT - 1);
        pd        <= 1'b0;
        en        <= 1'b0;
        force_up  <= 1'b0;
        preset_en <= 1'b1;
        sel       <= SEL_SEARCH;
        trim      <= 1'b0;
        running   <= 1'b0;
        watch     <= 1'b0;
        searching <= 1'b0;
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
      end else if (lost && watch && state != LOST) begin
        state     <= LOST;
        en        <= 1'b0;
        force_up  <= 1'b0;
        preset_en <= 1'b1;
        sel       <= SEL_SEARCH;
        trim      <= 1'b0;
        running   <= 1'b0;
        searching <= 1'b0;
        cal_done  <= 1'b0;
      end else if (search_again) begin
        state     <= SEARCH_HOLD;
        timer     <= 10'(TAP_SETTLE - 1);
        en        <= 1'b0;
        force_up  <= 1'b0;
        preset_en <= 1'b1;
        sel       <= SEL_SEARCH;
        trim      <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // START-UP
          START_HOLD:
            if (timer == '0) begin
              watch <= 1'b1;
              if (manual) begin
                state     <= RUN;
                preset_en <= 1'b0;
                en        <= 1'b1;
                running   <= 1'b1;
                cal_done  <= 1'b1;
              end else begin
                have_previous <= 1'b0;
                tries         <= '0;
                state         <= MEASURE_SETTLE;
                resume        <= STABLE;
                timer         <= '0;
                window        <= 10'(SEARCH_WINDOW - 1);
              end
            end

          // Two successive counts must agree within one before the search reads the ring.
          STABLE:
            if (have_previous && count_close) begin
              searching  <= 1'b1;
              search_bit <= 3'b100;
              result     <= '0;
              state      <= SEARCH_STEP;
            end else if (tries == 4'(STABLE_TRIES - 1)) begin
              state <= FAIL;
            end else begin
              tries         <= tries + 1'b1;
              previous      <= count;
              have_previous <= 1'b1;
              state         <= MEASURE_SETTLE;
              resume        <= STABLE;
              timer         <= '0;
              window        <= 10'(SEARCH_WINDOW - 1);
            end

          // BAND SEARCH
          // Band 0 is the fastest. The search keeps the slowest band that still counts
          // the target or more, then picks the nearer of it and the next slower band.
          SEARCH_HOLD:
            if (timer == '0) begin
              search_bit <= 3'b100;
              result     <= '0;
              state      <= SEARCH_STEP;
            end

          SEARCH_STEP: begin
            band_load  <= 1'b1;
            band_value <= result | search_bit;
            state      <= MEASURE_SETTLE;
            resume     <= SEARCH_JUDGE;
            timer      <= 10'(BAND_SETTLE - 1);
            window     <= 10'(SEARCH_WINDOW - 1);
          end

          SEARCH_JUDGE: begin
            if (count >= COUNT_BITS'(SEARCH_TARGET)) result <= result | search_bit;
            search_bit <= search_bit >> 1;
            if (search_bit == 3'b001) state <= NEAR_FIRST;
            else                      state <= SEARCH_STEP;
          end

          NEAR_FIRST: begin
            band_load  <= 1'b1;
            band_value <= result;
            state      <= MEASURE_SETTLE;
            resume     <= NEAR_SECOND;
            timer      <= 10'(BAND_SETTLE - 1);
            window     <= 10'(SEARCH_WINDOW - 1);
          end

          NEAR_SECOND: begin
            previous <= count;
            if (result == 3'd7) begin
              state <= BRACKET_LOW;
            end else begin
              band_load  <= 1'b1;
              band_value <= result + 1'b1;
              state      <= MEASURE_SETTLE;
              resume     <= NEAR_PICK;
              timer      <= 10'(BAND_SETTLE - 1);
              window     <= 10'(SEARCH_WINDOW - 1);
            end
          end

          NEAR_PICK: begin
            if (distance_count < distance_previous) begin
              result <= result + 1'b1;
            end else begin
              band_load  <= 1'b1;
              band_value <= result;
            end
            state <= BRACKET_LOW;
          end

          // BRACKET TEST
          BRACKET_LOW: begin
            sel    <= SEL_BRACKET_LOW;
            state  <= MEASURE_SETTLE;
            resume <= BRACKET_HIGH;
            timer  <= 10'(TAP_SETTLE - 1);
            window <= 10'(SEARCH_WINDOW - 1);
          end

          BRACKET_HIGH:
            if (count > COUNT_BITS'(SEARCH_TARGET)) begin
              state <= FAIL;
            end else begin
              sel    <= SEL_BRACKET_HIGH;
              state  <= MEASURE_SETTLE;
              resume <= BRACKET_CHECK;
              timer  <= 10'(TAP_SETTLE - 1);
              window <= 10'(SEARCH_WINDOW - 1);
            end

          BRACKET_CHECK:
            if (count < COUNT_BITS'(SEARCH_TARGET)) begin
              state <= FAIL;
            end else begin
              pass  <= 1'b0;
              state <= TRIM_LOW;
            end

          // LOOP-GAIN TRIM
          TRIM_LOW: begin
            trim      <= 1'b1;
            preset_en <= 1'b1;
            sel       <= SEL_TRIM_LOW;
            state     <= MEASURE_SETTLE;
            resume    <= TRIM_RELEASE;
            timer     <= 10'(TAP_SETTLE - 1);
            window    <= 10'(TRIM_WINDOW - 1);
          end

          TRIM_RELEASE: begin
            previous  <= count;
            preset_en <= 1'b0;
            state     <= TRIM_PUMP_ON;
          end

          TRIM_PUMP_ON: begin
            en       <= 1'b1;
            force_up <= 1'b1;
            timer    <= 10'(PUMP_CYCLES - 1);
            state    <= TRIM_PUMP;
          end

          TRIM_PUMP:
            if (timer == '0) begin
              en       <= 1'b0;
              force_up <= 1'b0;
              state    <= MEASURE_SETTLE;
              resume   <= TRIM_DIVIDE;
              timer    <= 10'(PUMP_SETTLE - 1);
              window   <= 10'(TRIM_WINDOW - 1);
            end

          // ip <- round(ip * TRIM_TARGET / delta), as (2 ip TRIM_TARGET + delta) / (2 delta)
          TRIM_DIVIDE:
            if (delta <= 0) begin
              state <= FAIL;
            end else begin
              dividend     <= WIDE'(2 * TRIM_TARGET) * WIDE'(ip_reg) + WIDE'(delta);
              divisor      <= WIDE'(delta) << 1;
              divide_start <= 1'b1;
              state        <= TRIM_APPLY;
            end

          TRIM_APPLY:
            if (!divide_start && !divide_busy) begin
              if (quotient < WIDE'(IP_MIN) || quotient > WIDE'(IP_MAX)) begin
                state <= FAIL;
              end else begin
                ip_load  <= 1'b1;
                ip_value <= quotient[5:0];
                pass     <= 1'b1;
                if (!pass) begin
                  state <= TRIM_LOW;
                end else begin
                  state     <= FINISH_HOLD;
                  trim      <= 1'b0;
                  preset_en <= 1'b1;
                  sel       <= SEL_SEARCH;
                  timer     <= 10'(TAP_SETTLE - 1);
                end
              end
            end

          FINISH_HOLD:
            if (timer == '0) begin
              state     <= RUN;
              preset_en <= 1'b0;
              en        <= 1'b1;
              running   <= 1'b1;
              searching <= 1'b0;
              cal_done  <= 1'b1;
            end

          RUN: ;

          LOST:
            if (!lost) begin
              state <= HALT;
              watch <= 1'b0;
            end

          // No restart leaves this state but a start.
          FAIL: begin
            en        <= 1'b0;
            force_up  <= 1'b0;
            preset_en <= 1'b1;
            sel       <= SEL_SEARCH;
            trim      <= 1'b0;
            watch     <= 1'b0;
            running   <= 1'b0;
            searching <= 1'b0;
            cal_fail  <= 1'b1;
          end

          HALT: ;

          // COUNT WINDOW
          MEASURE_SETTLE:
            if (timer == '0) begin
              start_count <= div_count;
              timer       <= window;
              state       <= MEASURE_COUNT;
            end

          MEASURE_COUNT:
            if (timer == '0) begin
              count <= div_count - start_count;
              state <= resume;
            end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // TRIM DIVISION
  arlet_cal_quotient #(.WIDTH(WIDE)) quotient_unit (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (divide_busy),
    .quotient (quotient)
  );

endmodule

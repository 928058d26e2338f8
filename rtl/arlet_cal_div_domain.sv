// Divided-clock side of the calibration logic: edge count, N retiming and reference watchdog.
module arlet_cal_div_domain #(
  parameter int COUNT_BITS = 13
) (
  input  logic                  div_clk,
  input  logic                  ref_clk,
  input  logic                  rst_n,        // released in step with div_clk
  input  logic [2:0]            s_ref,        // N - 10, ref_clk domain
  input  logic                  arm_ref,      // pumps running, ref_clk domain
  output logic [COUNT_BITS-1:0] div_gray,
  output logic [2:0]            s,
  output logic                  ref_missing
);

  localparam logic [2:0] S_RESET = 3'd2;   // N = 12

  // EDGE COUNT
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;

  assign count_next = count + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      div_gray <= '0;
    end else begin
      count    <= count_next;
      div_gray <= count_next ^ (count_next >> 1);
    end
  end

  // N RETIMING
  // s_ref can change between two samples of its bits, so a new value is taken only
  // after it has been seen twice in a row.
  logic [2:0] s_meta, s_sync, s_last;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      s_meta <= S_RESET;
      s_sync <= S_RESET;
      s_last <= S_RESET;
      s      <= S_RESET;
    end else begin
      s_meta <= s_ref;
      s_sync <= s_meta;
      s_last <= s_sync;
      if (s_sync == s_last) s <= s_sync;
    end
  end

  // REFERENCE WATCHDOG
  // Each shift register counts divided edges while the reference stays at one level and
  // is cleared by the other level. Three edges at one level mean a missing reference
  // edge, so the pumps are off at most three divided cycles after it, wherever the
  // reference stopped. A divided clock below twice the reference never fills one.
  logic       arm_meta, armed;
  logic       clear_low_count;
  logic       clear_high_count;
  logic [2:0] low_edges;
  logic [2:0] high_edges;

  assign clear_low_count  = ref_clk || !rst_n;
  assign clear_high_count = !ref_clk || !rst_n;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      arm_meta <= 1'b0;
      armed    <= 1'b0;
    end else begin
      arm_meta <= arm_ref;
      armed    <= arm_meta;
    end
  end

  always_ff @(posedge div_clk or posedge clear_low_count) begin
    if (clear_low_count) low_edges <= '0;
    else                 low_edges <= {low_edges[1:0], armed};
  end

  always_ff @(posedge div_clk or posedge clear_high_count) begin
    if (clear_high_count) high_edges <= '0;
    else                  high_edges <= {high_edges[1:0], armed};
  end

  // A clear that is already active when simulation starts makes no edge, so a shift
  // register can read unknown until the reference first changes level. armed is low
  // until then, so the output never does.
  assign ref_missing = armed && (low_edges[2] || high_edges[2]);

endmodule

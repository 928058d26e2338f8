// Lock and slip detection on the running count of reference minus divider edges.
module arlet_cal_lock #(
  parameter int COUNT_BITS     = 13,
  parameter int LOCK_CYCLES    = 1024,
  parameter int TIMEOUT_CYCLES = 4096
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [COUNT_BITS-1:0] phase,     // reference minus divider edges, never cleared
  output logic                  locked,
  output logic                  slipped,   // one cycle, on a move of two or more while locked
  output logic                  timed_out  // one cycle, no lock within TIMEOUT_CYCLES of enable
);

  localparam int STABLE_BITS  = $clog2(LOCK_CYCLES);
  localparam int TIMEOUT_BITS = $clog2(TIMEOUT_CYCLES);

  logic [COUNT_BITS-1:0]  anchor;
  logic [COUNT_BITS-1:0]  drift;
  logic [STABLE_BITS-1:0] stable;
  logic                   moved;
  logic                   moved_two;

  assign drift     = phase - anchor;
  assign moved     = drift != '0;
  assign moved_two = moved && drift != COUNT_BITS'(1) && drift != '1;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor  <= '0;
      stable  <= '0;
      locked  <= 1'b0;
      slipped <= 1'b0;
    end else begin
      slipped <= 1'b0;
      if (!enable) begin
        anchor <= phase;
        stable <= '0;
        locked <= 1'b0;
      end else if (locked) begin
        if (moved_two) begin
          anchor  <= phase;
          stable  <= '0;
          locked  <= 1'b0;
          slipped <= 1'b1;
        end
      end else if (moved) begin
        anchor <= phase;
        stable <= '0;
      end else if (stable == STABLE_BITS'(LOCK_CYCLES - 1)) begin
        locked <= 1'b1;
      end else begin
        stable <= stable + 1'b1;
      end
    end
  end

  // LOCK TIME-OUT
  // Slips are seen only from the locked state, so a loop that never locks is caught here.
  logic [TIMEOUT_BITS-1:0] waited;
  logic                    waiting;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      waited    <= '0;
      waiting   <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      timed_out <= 1'b0;
      if (!enable) begin
        waited  <= '0;
        waiting <= 1'b1;
      end else if (locked) begin
        waiting <= 1'b0;
      end else if (waiting) begin
        if (waited == TIMEOUT_BITS'(TIMEOUT_CYCLES - 1)) begin
          waiting   <= 1'b0;
          timed_out <= 1'b1;
        end else begin
          waited <= waited + 1'b1;
        end
      end
    end
  end

endmodule

// Restoring divider, one quotient bit a clock.
module arlet_cal_quotient #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             busy,
  output logic [WIDTH-1:0] quotient
);

  localparam int STEP_BITS = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]     remainder;
  logic [WIDTH-1:0]     shifting;
  logic [STEP_BITS-1:0] remaining;
  logic [WIDTH:0]       trial;
  logic                 fits;

  assign trial = {remainder, shifting[WIDTH-1]};
  assign fits  = trial >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      shifting  <= '0;
      remaining <= '0;
      quotient  <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      shifting  <= dividend;
      remaining <= STEP_BITS'(WIDTH);
      quotient  <= '0;
      busy      <= 1'b1;
    end else if (busy) begin
      remainder <= fits ? WIDTH'(trial - {1'b0, divisor}) : trial[WIDTH-1:0];
      quotient  <= {quotient[WIDTH-2:0], fits};
      shifting  <= shifting << 1;
      remaining <= remaining - 1'b1;
      busy      <= remaining != STEP_BITS'(1);
    end
  end

endmodule

// Accumulator for the 125 MHz logic on clk250. A value is added to the low
// bits on every other cycle, in step with the gearbox's word_enable, and the
// carry reaches the high bits on the cycle between, so no clk250 path holds
// more than a short adder. The total is exact on every word_enable edge.
// Restart loads the value, or zero when add is low.
module pair_accumulator #(
  parameter int WIDTH = 12,
  parameter int LOW = 6,
  parameter int INPUT = 5,
  parameter bit SIGNED = 1'b0,
  parameter int REACH = 0
) (
  input  logic             clk250,
  input  logic             rst_n,
  input  logic             restart,
  input  logic             add,
  input  logic [INPUT-1:0] value,
  output logic [WIDTH-1:0] total,
  output logic             reached
);

  logic [LOW-1:0]       low;
  logic [WIDTH-LOW-1:0] high;
  logic signed [1:0]    carry;
  logic [LOW:0]         low_sum;
  logic                 negative;

  logic [LOW-1:0]       extended;
  logic                 enabled;

  // The sum is formed from the registers alone, and add and restart, which
  // come late through their decodes, only select at the end.
  assign negative = SIGNED && value[INPUT-1];
  assign extended = {{(LOW - INPUT){negative}}, value};
  assign low_sum = {1'b0, low} + {1'b0, extended};

  // a negative value adds all ones above the low bits, that is one less
  // Its own copy of word_enable keeps the enable's load small. The copy
  // toggles from the gearbox's reset, so it stays in step with the original.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      enabled <= 1'b1;
    else
      enabled <= !enabled;
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      low <= '0;
      high <= '0;
      carry <= '0;
    end else if (enabled) begin
      if (add) begin
        low <= restart ? extended : low_sum[LOW-1:0];
        carry <= $signed({1'b0, low_sum[LOW] && !restart}) - $signed({1'b0, negative});
      end else begin
        low <= restart ? '0 : low;
        carry <= '0;
      end
      if (restart)
        high <= '0;
    end else begin
      high <= high + (WIDTH-LOW)'(carry);
      carry <= '0;
    end
  end

  // Whether an unsigned total has reached REACH, a multiple of 2^LOW, ready
  // on the same edge as the total
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      reached <= 1'b0;
    else if (enabled)
      reached <= restart ? 1'b0 : reached;
    else
      reached <= REACH > 0 && high + (WIDTH-LOW)'(carry) >= (WIDTH-LOW)'(REACH >> LOW);
  end

  assign total = {high, low};

endmodule

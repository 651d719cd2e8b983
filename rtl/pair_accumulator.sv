// Accumulator for the 125 MHz logic on clk250. The value and the low bits
// hold for two cycles, so the low bits' add is formed in two halves on the
// cycle before a pair is taken, and the pair's edge only joins the halves and
// selects. The carry reaches the high bits on the cycle between, so no clk250
// path holds more than a few bits of add. The total is exact on every
// word_enable edge. Restart loads the value, or zero when add is low.
module pair_accumulator #(
  parameter int WIDTH = 12,
  parameter int LOW = 6,
  parameter int INPUT = 5,
  parameter bit SIGNED = 1'b0,
  parameter int REACH = 0
) (
  input  logic             clk250,
  input  logic             rst_n,
  input  logic             next_enable,
  input  logic             restart,
  input  logic             add,
  input  logic [INPUT-1:0] value,
  output logic [WIDTH-1:0] total,
  output logic             reached
);

  localparam int LOWER = LOW / 2;
  localparam int UPPER = LOW - LOWER;

  logic [LOW-1:0]       low;
  logic [WIDTH-LOW-1:0] high;
  logic signed [1:0]    carry;
  logic [LOWER:0]       lower_sum;
  logic [UPPER:0]       upper_sum, upper_total;
  logic                 negative;

  logic [LOW-1:0]       extended;
  logic                 enabled, waiting;

  // the copy holds the enable's inverse, so that its reset value 0 takes a reset flop
  assign enabled = !waiting;

  // The value comes from a register that moves only on word_enable edges, so
  // the halves taken a cycle early are those of the pair's own value. Add and
  // restart, which come late through their decodes, only select at the end.
  assign negative = SIGNED && value[INPUT-1];
  assign extended = {{(LOW - INPUT){negative}}, value};
  assign upper_total = {1'b0, upper_sum[UPPER-1:0]} + (UPPER + 1)'(lower_sum[LOWER]);

  // Its own copy of word_enable, loaded from the gearbox's next value so
  // that a copy knocked out of step heals on the next edge
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      waiting <= 1'b0;
    else
      waiting <= !next_enable;
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      low <= '0;
      high <= '0;
      carry <= '0;
      lower_sum <= '0;
      upper_sum <= '0;
    end else if (enabled) begin
      if (add) begin
        low <= restart ? extended : {upper_total[UPPER-1:0], lower_sum[LOWER-1:0]};
        // a negative value adds all ones above the low bits, that is one less
        carry <= $signed({1'b0, (upper_sum[UPPER] || upper_total[UPPER]) && !restart})
                 - $signed({1'b0, negative});
      end else begin
        low <= restart ? '0 : low;
        carry <= '0;
      end
      if (restart)
        high <= '0;
    end else begin
      lower_sum <= {1'b0, low[LOWER-1:0]} + {1'b0, extended[LOWER-1:0]};
      upper_sum <= {1'b0, low[LOW-1:LOWER]} + {1'b0, extended[LOW-1:LOWER]};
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

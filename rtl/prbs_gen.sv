// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 16 bits a word, oldest bit in bit 0.
// The state moves at most every other cycle, so the next word of each
// polynomial is formed on the cycle between and held in a register.
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,
  input  logic        load,
  input  logic [30:0] seed,
  output logic [15:0] word
);

  logic [30:0] state;
  logic [15:0] short_word, long_word;

  assign word = prbs31 ? long_word : short_word;

  // history[i] is the bit i + 1 places before the word, so state[0] is the newest bit
  function automatic logic [15:0] next_word(input logic [30:0] history, input logic long);
    logic [46:0] bits;
    for (int i = 0; i < 31; i++)
      bits[i] = history[30-i];
    for (int j = 31; j < 47; j++)
      bits[j] = long ? bits[j-31] ^ bits[j-28] : bits[j-7] ^ bits[j-6];
    return bits[46:31];
  endfunction

  function automatic logic [30:0] shift_in(input logic [14:0] history, input logic [15:0] bits);
    logic [30:0] shifted;
    shifted[30:16] = history;
    for (int j = 0; j < 16; j++)
      shifted[15-j] = bits[j];
    return shifted;
  endfunction

  // The state resets to zero, which a load always replaces before its words
  // are used, because a set flop is 0.4 ns slower at the slow corner.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      short_word <= '0;
      long_word <= '0;
    end else begin
      short_word <= next_word(state, 1'b0);
      long_word <= next_word(state, 1'b1);
      if (enable && load)
        state <= seed;
      else if (enable)
        state <= shift_in(state[14:0], word);
    end
  end

endmodule

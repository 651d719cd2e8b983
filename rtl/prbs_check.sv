// Self-synchronising PRBS checker on the received words.
// Out of sync, each received bit is predicted from the bits received before it,
// and four clean words in a row load the reference generator with the received
// history. In sync, the generator runs free, so a flipped bit counts as exactly
// one error. Four words in a row with 6 or more errors drop the sync.
module prbs_check (
  input  logic        clk125,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        prbs31,
  input  logic        clear,
  input  logic [15:0] word,
  output logic        synced,
  output logic [31:0] errors,
  output logic [31:0] bits
);

  logic enable_sync, prbs31_sync, clear_sync, clear_last, prbs31_last;

  synchronizer #(.WIDTH(3)) control_sync (
    .clk(clk125), .rst_n(rst_n), .d({enable, prbs31, clear}), .q({enable_sync, prbs31_sync, clear_sync}));

  logic [30:0] history, history_next;
  logic [15:0] reference;
  logic        load;

  prbs_gen generator (
    .clk(clk125), .rst_n(rst_n), .prbs31(prbs31_sync), .load(load),
    .seed(history_next), .word(reference));

  always_comb begin
    history_next[30:16] = history[14:0];
    for (int j = 0; j < 16; j++)
      history_next[15-j] = word[j];
  end

  // self-synchronous prediction
  logic [4:0] self_errors;
  always_comb begin
    logic [46:0] stream;
    logic        predicted;
    for (int i = 0; i < 31; i++)
      stream[i] = history[30-i];
    stream[46:31] = word;
    self_errors = '0;
    for (int j = 31; j < 47; j++) begin
      predicted = prbs31_sync ? stream[j-31] ^ stream[j-28] : stream[j-7] ^ stream[j-6];
      self_errors = self_errors + 5'(predicted != stream[j]);
    end

    // Both polynomials predict zeros from zeros, so a stopped transmitter
    // would look clean. An all-zero history counts as a word of errors and
    // never brings the sync back.
    if (prbs31_sync ? stream == '0 : stream[46:24] == '0)
      self_errors = 5'd16;
  end

  logic [4:0] word_errors;
  always_comb begin
    word_errors = '0;
    for (int j = 0; j < 16; j++)
      word_errors = word_errors + 5'(reference[j] != word[j]);
  end

  logic [1:0] clean_streak;
  logic [1:0] bad_streak;

  assign load = !synced && self_errors == 0 && clean_streak == 2'd3;

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      clear_last <= 1'b0;
      prbs31_last <= 1'b0;
      history <= '0;
      synced <= 1'b0;
      clean_streak <= '0;
      bad_streak <= '0;
      errors <= '0;
      bits <= '0;
    end else begin
      clear_last <= clear_sync;
      prbs31_last <= prbs31_sync;
      history <= history_next;

      if (prbs31_sync != prbs31_last) begin
        synced <= 1'b0;
        clean_streak <= '0;
      end else if (!synced) begin
        clean_streak <= self_errors != 0 ? 2'd0 : clean_streak == 2'd3 ? clean_streak : clean_streak + 1'b1;
        bad_streak <= '0;
        if (load)
          synced <= 1'b1;
      end else begin
        clean_streak <= '0;
        if (word_errors >= 5'd6) begin
          bad_streak <= bad_streak + 1'b1;
          if (bad_streak == 2'd3)
            synced <= 1'b0;
        end else begin
          bad_streak <= '0;
        end
      end

      if (clear_sync && !clear_last) begin
        errors <= '0;
        bits <= '0;
      end else if (synced && enable_sync) begin
        if (errors <= 32'hFFFF_FFFF - 32'(word_errors))
          errors <= errors + 32'(word_errors);
        if (bits <= 32'hFFFF_FFEF)
          bits <= bits + 32'd16;
      end
    end
  end

endmodule

// Self-synchronising PRBS checker on the received words, one word on each
// clk250 cycle with word_enable high.
// Out of sync, each received bit is predicted from the bits received before it,
// and four clean words in a row load the reference generator with the received
// history. In sync, the generator runs free, so a flipped bit counts as exactly
// one error. Four words in a row with 6 or more errors drop the sync. A word's
// errors are added up over four stages, and the counters are built from short
// segments, because the mission clock leaves room for about a 4-bit add a
// cycle at the slow library. word_enable alternates, so every register that
// moves with it holds for two cycles, and the work that only reads such
// registers is done on the cycle between.
module prbs_check (
  input  logic        clk250,
  input  logic        rst_n,
  input  logic        word_enable,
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
    .clk(clk250), .rst_n(rst_n), .d({enable, prbs31, clear}), .q({enable_sync, prbs31_sync, clear_sync}));

  // Local copies of word_enable, each with a small load. Each copy inverts
  // the one before, which predicts word_enable because it alternates, and
  // keeps synthesis from merging them into one flop.
  logic [3:0] taking;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      taking <= '1;
    else
      taking <= ~{taking[2:0], word_enable};
  end

  // The last 64 bits received, oldest in bit 0, so the newest word is in
  // bits 63:48 and every check below starts from registers.
  logic [63:0] received;
  logic [15:0] reference, reference_held;
  logic        load;
  logic        long, generator_long;

  // The mode in use, a cycle after the synchroniser, and the generator's copy
  // a cycle later still. A change of mode drops the sync, and both copies are
  // settled long before four clean words can load the generator again.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      long <= 1'b0;
      generator_long <= 1'b0;
    end else begin
      long <= prbs31_sync;
      generator_long <= long;
    end
  end

  // The newest word is checked a cycle after it arrives, and the load is
  // decided a cycle later still, so the generator takes the 31 bits that end
  // with the last checked word (bits 47:17, newest first in its seed). Its
  // reference for the next word is then held a cycle, and by then that word
  // sits in bits 31:16.
  logic [30:0] seed;

  always_comb
    for (int k = 0; k < 31; k++)
      seed[k] = received[47-k];

  prbs_gen generator (
    .clk(clk250), .rst_n(rst_n), .enable(taking[0]), .prbs31(generator_long), .load(load),
    .seed(seed), .word(reference));

  // Self-synchronous prediction by each polynomial, registered apart and
  // selected after, so that the mode's wide fan-out stays off the XOR tree.
  // Both polynomials predict zeros from zeros, so a stopped transmitter would
  // look clean. An all-zero history is never clean and never brings the sync
  // back.
  logic short_clean, long_clean;
  logic [15:0] short_wrong, long_wrong, short_wrong_held, long_wrong_held;
  logic [2:0]  short_live;
  logic [5:0]  long_live;
  logic [46:0] stream;

  always_comb begin
    stream = received[63:17];
    for (int j = 31; j < 47; j++) begin
      short_wrong[j-31] = stream[j-7] ^ stream[j-6] ^ stream[j];
      long_wrong[j-31] = stream[j-31] ^ stream[j-28] ^ stream[j];
    end
  end

  // The predictions and the history's nonzero flags in bytes are registered
  // on the cycle between, from the history that the next word_enable edge sees
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      short_wrong_held <= '0;
      long_wrong_held <= '0;
      short_live <= '0;
      long_live <= '0;
    end else begin
      short_wrong_held <= short_wrong;
      long_wrong_held <= long_wrong;
      short_live <= {stream[46:40] != '0, stream[39:32] != '0, stream[31:24] != '0};
      for (int k = 0; k < 5; k++)
        long_live[k] <= stream[8*k +: 8] != '0;
      long_live[5] <= stream[46:40] != '0;
    end
  end

  logic       clean_last;
  logic [1:0] clean_streak;
  logic       restart;

  // Both are formed on the cycle between two words. A change of mode between
  // them restarts the checker on the next word, so the stale mode is never used.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      clean_last <= 1'b0;
      load <= 1'b0;
    end else begin
      clean_last <= long ? long_clean : short_clean;
      load <= !synced && (long ? long_clean : short_clean) && clean_streak == 2'd3;
    end
  end

  assign restart = prbs31_sync != prbs31_last;

  // Errors of a word against the reference, in four stages
  logic [15:0]     wrong_bits;
  logic [3:0][2:0] quarter;
  logic [1:0][3:0] half;
  logic [4:0]      word_errors;
  logic            bad_word;
  logic [4:0]      checked;
  logic [1:0]      bad_streak;
  logic            drop, counting;

  // drop reads registers that move with word_enable alone
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      drop <= 1'b0;
    else
      drop <= checked[4] && bad_word && bad_streak == 2'd3;
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      clear_last <= 1'b0;
      prbs31_last <= 1'b0;
      received <= '0;
      synced <= 1'b0;
      short_clean <= 1'b0;
      long_clean <= 1'b0;
      clean_streak <= '0;
      bad_streak <= '0;
      reference_held <= '0;
      wrong_bits <= '0;
      quarter <= '0;
      half <= '0;
      word_errors <= '0;
      bad_word <= 1'b0;
      checked <= '0;
      counting <= 1'b0;
    end else if (taking[1]) begin
      clear_last <= clear_sync;
      prbs31_last <= prbs31_sync;
      received <= {word, received[63:16]};
      short_clean <= short_wrong_held == '0 && short_live != '0;
      long_clean <= long_wrong_held == '0 && long_live != '0;

      reference_held <= reference;
      wrong_bits <= reference_held ^ received[31:16];
      for (int k = 0; k < 4; k++)
        quarter[k] <= 3'(wrong_bits[4*k]) + 3'(wrong_bits[4*k+1]) + 3'(wrong_bits[4*k+2]) + 3'(wrong_bits[4*k+3]);
      half[0] <= 4'(quarter[0]) + 4'(quarter[1]);
      half[1] <= 4'(quarter[2]) + 4'(quarter[3]);
      word_errors <= 5'(half[0]) + 5'(half[1]);
      bad_word <= 5'(half[0]) + 5'(half[1]) >= 5'd6;
      checked <= {checked[3:0], synced && !restart};
      counting <= checked[3] && enable_sync;

      if (checked[4])
        bad_streak <= !bad_word ? 2'd0 : bad_streak + 1'b1;

      // A word taken before a drop or a restart was checked against a
      // reference no longer trusted, so the stages are emptied.
      if (restart || drop) begin
        synced <= 1'b0;
        clean_streak <= '0;
        bad_streak <= '0;
        checked <= '0;
        counting <= 1'b0;
      end else if (!synced) begin
        clean_streak <= !clean_last ? 2'd0 : clean_streak == 2'd3 ? clean_streak : clean_streak + 1'b1;
        if (load)
          synced <= 1'b1;
      end else begin
        clean_streak <= '0;
      end
    end
  end

  // Error count. A 5-bit low part takes each word's errors, and its carry
  // reaches the upper 27 bits a cycle later. The upper part is nine 3-bit
  // segments, each stepping when every segment below it is full, so they all
  // move on one edge. errors follows only while no carry is pending, so a
  // read never sees the two parts apart.
  localparam int ERROR_SEGMENTS = 9;
  localparam int ERROR_SEGMENT = 3;

  logic [4:0]                                    errors_low;
  logic [5:0]                                    low_sum;
  logic                                          errors_carry;
  logic [ERROR_SEGMENTS-1:0][ERROR_SEGMENT-1:0] errors_high;
  logic [ERROR_SEGMENTS-1:0]                     errors_full, errors_below;
  logic                                          clear_now;

  assign clear_now = taking[2] && clear_sync && !clear_last;

  // The low sum is formed on the cycle between two words, and the segments'
  // flags on the cycle between two carries, a carry being at most every
  // other cycle.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      low_sum <= '0;
      errors_below <= '0;
    end else begin
      low_sum <= 6'(errors_low) + 6'(word_errors);
      for (int i = 0; i < ERROR_SEGMENTS; i++)
        errors_below[i] <= &(errors_full | ~ERROR_SEGMENTS'((1 << i) - 1));
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      errors_low <= '0;
      errors_carry <= 1'b0;
      errors_high <= '0;
      errors_full <= '0;
      errors <= '0;
    end else if (clear_now) begin
      errors_low <= '0;
      errors_carry <= 1'b0;
      errors_high <= '0;
      errors_full <= '0;
      errors <= '0;
    end else begin
      errors_carry <= 1'b0;
      if (taking[3] && counting) begin
        if (low_sum[5] && &errors_full)
          errors_low <= 5'h1F;
        else begin
          errors_low <= low_sum[4:0];
          errors_carry <= low_sum[5];
        end
      end

      if (errors_carry) begin
        for (int i = 0; i < ERROR_SEGMENTS; i++) begin
          if (errors_below[i]) begin
            errors_high[i] <= errors_high[i] + 1'b1;
            errors_full[i] <= errors_high[i] == {{(ERROR_SEGMENT-1){1'b1}}, 1'b0};
          end
        end
      end else begin
        errors <= {errors_high, errors_low};
      end
    end
  end

  // Bit count, 16 a word: the word count is seven 4-bit segments that step
  // together as above, and it stops when full.
  localparam int WORD_SEGMENTS = 7;
  localparam int WORD_SEGMENT = 4;

  logic [WORD_SEGMENTS-1:0][WORD_SEGMENT-1:0] words;
  logic [WORD_SEGMENTS-1:0]                   words_full, words_below;
  logic                                       words_stopped;

  assign bits = {words, 4'd0};

  // every segment below this one full, formed on the cycle between two words
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      words_below <= '0;
      words_stopped <= 1'b0;
    end else begin
      for (int i = 0; i < WORD_SEGMENTS; i++)
        words_below[i] <= &(words_full | ~WORD_SEGMENTS'((1 << i) - 1));
      words_stopped <= &words_full;
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      words <= '0;
      words_full <= '0;
    end else if (clear_now) begin
      words <= '0;
      words_full <= '0;
    end else if (taking[3] && counting && !words_stopped) begin
      for (int i = 0; i < WORD_SEGMENTS; i++) begin
        if (words_below[i]) begin
          words[i] <= words[i] + 1'b1;
          words_full[i] <= words[i] == {{(WORD_SEGMENT-1){1'b1}}, 1'b0};
        end
      end
    end
  end

endmodule

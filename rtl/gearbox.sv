// Gearbox from the slice's 8 + 8 bits at clk250 to 16-bit words and their
// Alexander votes, all on clk250. The phase flop splits the cycles into pairs,
// and word_enable marks the cycle in which the 125 MHz logic takes a word
// pair and its summed votes. Each word's votes are counted two positions at
// a time, then summed for the word and for the pair, one registered step
// each. The loop's proportional path gets the sign of the last word's votes,
// from early and late flags that are formed ahead of the capture register.
module gearbox (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic [7:0]        data,
  input  logic [7:0]        edges,
  output logic              word_enable,
  output logic              next_word_enable,
  output logic              clk125,
  output logic [15:0]       word,
  output logic              vote_up,
  output logic              vote_down,
  output logic signed [5:0] vote,
  output logic [4:0]        crossings,
  output logic [4:0]        invalid,
  output logic [4:0]        run_crossings,
  output logic signed [5:0] run_vote,
  output logic [4:0]        single_crossings,
  output logic signed [5:0] single_vote
);

  // Counts of two bit positions. A vote count is held with an offset of 2
  // per pair of positions, so it is a count of set flags and every sum below
  // adds unsigned numbers. The offset of 16 comes off the older word's copy.
  typedef struct packed {
    logic [2:0] vote;
    logic [1:0] crossings;
    logic [1:0] invalid;
    logic [1:0] run_crossings;
    logic [2:0] run_vote;
    logic [1:0] single_crossings;
    logic [2:0] single_vote;
  } duo_t;

  // Counts of one word
  typedef struct packed {
    logic [4:0] vote;
    logic [3:0] crossings;
    logic [3:0] invalid;
    logic [3:0] run_crossings;
    logic [4:0] run_vote;
    logic [3:0] single_crossings;
    logic [4:0] single_vote;
  } votes_t;

  // No crossings, with the offsets, for the reset
  localparam duo_t NO_DUO = {3'd2, 2'd0, 2'd0, 2'd0, 3'd2, 2'd0, 3'd2};
  localparam votes_t NO_VOTES = {5'd8, 4'd0, 4'd0, 4'd0, 5'd8, 4'd0, 5'd8};

  // late crossings less early ones, plus 2
  function automatic logic [2:0] balance(input logic [1:0] late, input logic [1:0] counted);
    return 3'(late[0]) + 3'(late[1]) + 3'(!(counted[0] && !late[0])) + 3'(!(counted[1] && !late[1]));
  endfunction

  // Votes of two positions, given the two bits before them. A vote is +1
  // for a late crossing and -1 for an early one.
  function automatic duo_t count_duo(input logic [1:0] bits, input logic [1:0] crossing_bits,
                                     input logic [1:0] preceding);
    duo_t       result;
    logic [3:0] stream;
    logic [1:0] crossing, late, run, single, stray;

    stream = {bits, preceding};
    for (int k = 0; k < 2; k++) begin
      crossing[k] = stream[k+1] != stream[k+2];
      late[k]     = crossing[k] && crossing_bits[k] == stream[k+2];
      run[k]      = crossing[k] && stream[k] == stream[k+1];
      single[k]   = crossing[k] && stream[k] != stream[k+1];
      stray[k]    = !crossing[k] && crossing_bits[k] != stream[k+2];
    end

    result.crossings = 2'(crossing[0]) + 2'(crossing[1]);
    result.invalid = 2'(stray[0]) + 2'(stray[1]);
    result.run_crossings = 2'(run[0]) + 2'(run[1]);
    result.single_crossings = 2'(single[0]) + 2'(single[1]);
    result.vote = balance(late, crossing);
    result.run_vote = balance(late & run, run);
    result.single_vote = balance(late & single, single);
    return result;
  endfunction

  function automatic votes_t add_duos(input duo_t [3:0] duos);
    votes_t result;
    result.vote = 5'(duos[0].vote) + 5'(duos[1].vote) + 5'(duos[2].vote) + 5'(duos[3].vote);
    result.crossings = 4'(duos[0].crossings) + 4'(duos[1].crossings) + 4'(duos[2].crossings)
                       + 4'(duos[3].crossings);
    result.invalid = 4'(duos[0].invalid) + 4'(duos[1].invalid) + 4'(duos[2].invalid) + 4'(duos[3].invalid);
    result.run_crossings = 4'(duos[0].run_crossings) + 4'(duos[1].run_crossings) + 4'(duos[2].run_crossings)
                           + 4'(duos[3].run_crossings);
    result.run_vote = 5'(duos[0].run_vote) + 5'(duos[1].run_vote) + 5'(duos[2].run_vote) + 5'(duos[3].run_vote);
    result.single_crossings = 4'(duos[0].single_crossings) + 4'(duos[1].single_crossings)
                              + 4'(duos[2].single_crossings) + 4'(duos[3].single_crossings);
    result.single_vote = 5'(duos[0].single_vote) + 5'(duos[1].single_vote) + 5'(duos[2].single_vote)
                         + 5'(duos[3].single_vote);
    return result;
  endfunction

  logic       phase;
  logic [7:0] older_data, older_word, newer_data;
  logic [7:0] latest_data, latest_edges;
  logic [1:0] preceding;

  // Words: the older of a pair is captured as phase rises, the newer as it
  // falls. Every word is also captured in one place for the vote counts.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 1'b0;
      older_data <= '0;
      newer_data <= '0;
      older_word <= '0;
      latest_data <= '0;
      latest_edges <= '0;
      preceding <= '0;
    end else begin
      phase <= !phase;
      latest_data <= data;
      latest_edges <= edges;
      preceding <= latest_data[7:6];
      if (!phase) begin
        older_data <= data;
      end else begin
        newer_data <= data;
        older_word <= older_data;
      end
    end
  end

  // The word clock out has no asynchronous reset, so it only ever changes on
  // a clk250 edge and every phase is a whole clk250 period. Reset holds its D
  // low, so it stops low after its next fall. Reset's assertion can change D
  // only while clk125 is low and due to rise, so a late decision at that edge
  // can drop or delay that one rise but never cuts a phase short.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk250)
    clk125 <= !phase && rst_n;
  /* verilator lint_on SYNCASYNCNET */

  // The sign of the word captured last drives the proportional path on the
  // next cycle, because the loop's dither grows with every cycle of latency.
  // Each position's early and late flag is formed on the input path, in the
  // half cycle between the slice's change after the falling edge and the
  // capture, so the cycle to fine holds only the sign and a select.
  logic [7:0] late_next, early_next, late, early;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      logic older;
      older = k == 0 ? latest_data[7] : data[k-1];
      late_next[k] = (data[k] != older) && edges[k] == data[k];
      early_next[k] = (data[k] != older) && edges[k] != data[k];
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      late <= '0;
      early <= '0;
    end else begin
      late <= late_next;
      early <= early_next;
    end
  end

  // at_least(bits)[j] is set when j or more of the four bits are set
  function automatic logic [4:0] at_least(input logic [3:0] bits);
    logic [4:0] result;
    result[0] = 1'b1;
    result[1] = |bits;
    result[2] = (bits[0] && bits[1]) || (bits[0] && bits[2]) || (bits[0] && bits[3])
                || (bits[1] && bits[2]) || (bits[1] && bits[3]) || (bits[2] && bits[3]);
    result[3] = (bits[0] && bits[1] && bits[2]) || (bits[0] && bits[1] && bits[3])
                || (bits[0] && bits[2] && bits[3]) || (bits[1] && bits[2] && bits[3]);
    result[4] = &bits;
    return result;
  endfunction

  // Balance of four votes as a thermometer: bit i is set when late minus
  // early is at least i - 4, for i = 0 to 8.
  function automatic logic [8:0] balance_four(input logic [3:0] late_bits, input logic [3:0] early_bits);
    logic [4:0] lates, earlies;
    logic [8:0] result;
    lates = at_least(late_bits);
    earlies = at_least(early_bits);
    for (int i = 0; i < 9; i++) begin
      result[i] = 1'b0;
      for (int j = 0; j < 5; j++) begin
        int k;
        k = j - (i - 4) + 1;
        if (k > 4)
          result[i] = result[i] || lates[j];
        else if (k > 0)
          result[i] = result[i] || (lates[j] && !earlies[k]);
      end
    end
    return result;
  endfunction

  // The word's sign from its two halves: the sum is positive when the low
  // half reaches t and the high half 1 - t for some t, and negative alike.
  logic [8:0] low_half, high_half;

  always_comb begin
    low_half = balance_four(late[3:0], early[3:0]);
    high_half = balance_four(late[7:4], early[7:4]);
    vote_up = 1'b0;
    vote_down = 1'b0;
    for (int t = -3; t <= 4; t++)
      vote_up = vote_up || (low_half[t+4] && high_half[5-t]);
    for (int t = -4; t <= 3; t++)
      vote_down = vote_down || (!low_half[t+5] && !high_half[4-t]);
  end

  // Vote counts in three registered steps: two positions at a time, the
  // word, and the pair, which the 125 MHz logic takes on the next word_enable.
  duo_t [3:0] latest_duos, duos;

  always_comb begin
    latest_duos[0] = count_duo(latest_data[1:0], latest_edges[1:0], preceding);
    for (int i = 1; i < 4; i++)
      latest_duos[i] = count_duo(latest_data[2*i +: 2], latest_edges[2*i +: 2], latest_data[2*i-2 +: 2]);
  end

  // A word's votes are summed on every cycle into a register without an
  // enable, which keeps the select off the sum's path, and the older word's
  // are copied on the cycle before word_enable, with the pair's offset of 16
  // taken off its vote counts there.
  votes_t word_votes;

  typedef struct packed {
    logic signed [5:0] vote;
    logic [3:0]        crossings;
    logic [3:0]        invalid;
    logic [3:0]        run_crossings;
    logic signed [5:0] run_vote;
    logic [3:0]        single_crossings;
    logic signed [5:0] single_vote;
  } older_t;

  older_t older_votes;

  // A copy of the phase flop for the vote registers. It loads the phase
  // flop's own D, so a slip in either heals on the next edge.
  logic vote_phase;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      vote_phase <= 1'b0;
    else
      vote_phase <= !phase;
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      duos <= {4{NO_DUO}};
      word_votes <= NO_VOTES;
      older_votes <= {-6'sd8, 4'd0, 4'd0, 4'd0, -6'sd8, 4'd0, -6'sd8};
      vote <= '0;
      crossings <= '0;
      invalid <= '0;
      run_crossings <= '0;
      run_vote <= '0;
      single_crossings <= '0;
      single_vote <= '0;
    end else begin
      duos <= latest_duos;
      word_votes <= add_duos(duos);
      if (vote_phase) begin
        older_votes.vote <= 6'(word_votes.vote) - 6'd16;
        older_votes.crossings <= word_votes.crossings;
        older_votes.invalid <= word_votes.invalid;
        older_votes.run_crossings <= word_votes.run_crossings;
        older_votes.run_vote <= 6'(word_votes.run_vote) - 6'd16;
        older_votes.single_crossings <= word_votes.single_crossings;
        older_votes.single_vote <= 6'(word_votes.single_vote) - 6'd16;
      end else begin
        vote <= older_votes.vote + 6'(word_votes.vote);
        crossings <= 5'(older_votes.crossings) + 5'(word_votes.crossings);
        invalid <= 5'(older_votes.invalid) + 5'(word_votes.invalid);
        run_crossings <= 5'(older_votes.run_crossings) + 5'(word_votes.run_crossings);
        run_vote <= older_votes.run_vote + 6'(word_votes.run_vote);
        single_crossings <= 5'(older_votes.single_crossings) + 5'(word_votes.single_crossings);
        single_vote <= older_votes.single_vote + 6'(word_votes.single_vote);
      end
    end
  end

  // Every copy of word_enable elsewhere loads next_word_enable, the value
  // word_enable takes on the next edge, instead of toggling itself.
  assign word_enable = !phase;
  assign next_word_enable = phase;
  assign word = {newer_data, older_word};

endmodule

// Gearbox from the slice's 8 + 8 bits at clk250 to 16-bit words and their
// Alexander votes, all on clk250. The phase flop splits the cycles into pairs,
// and the word enable marks the cycle in which the 125 MHz logic takes a word
// pair and its summed votes. Each word's votes are counted by an adder tree
// and registered, and the pair sums are registered once more. The sign of the
// word captured last goes straight to the loop's proportional path.
module gearbox (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic [7:0]        data,
  input  logic [7:0]        edges,
  output logic              word_enable,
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

  typedef struct packed {
    logic signed [4:0] vote;
    logic [3:0]        crossings;
    logic [3:0]        invalid;
    logic [3:0]        run_crossings;
    logic signed [4:0] run_vote;
    logic [3:0]        single_crossings;
    logic signed [4:0] single_vote;
  } votes_t;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [1:0] pair [4];
    logic [2:0] quad [2];
    for (int i = 0; i < 4; i++)
      pair[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
    for (int i = 0; i < 2; i++)
      quad[i] = 3'(pair[2*i]) + 3'(pair[2*i+1]);
    return 4'(quad[0]) + 4'(quad[1]);
  endfunction

  // Votes of one word, given the two bits before it
  function automatic votes_t count_votes(input logic [7:0] bits, input logic [7:0] crossing_bits,
                                         input logic [1:0] preceding);
    votes_t     result;
    logic [9:0] stream;
    logic [7:0] crossing, late, run, single, stray;
    logic [3:0] late_count, run_late_count, single_late_count;

    stream = {bits, preceding};
    for (int k = 0; k < 8; k++) begin
      crossing[k] = stream[k+1] != stream[k+2];
      late[k]     = crossing_bits[k] == stream[k+2];
      run[k]      = crossing[k] && stream[k] == stream[k+1];
      single[k]   = crossing[k] && stream[k] != stream[k+1];
      stray[k]    = !crossing[k] && !late[k];
    end

    // a vote is late minus early, so twice the late count less the crossings
    result.crossings = ones(crossing);
    result.run_crossings = ones(run);
    result.single_crossings = ones(single);
    result.invalid = ones(stray);
    late_count = ones(crossing & late);
    run_late_count = ones(run & late);
    single_late_count = ones(single & late);
    result.vote = $signed({late_count, 1'b0}) - $signed({1'b0, result.crossings});
    result.run_vote = $signed({run_late_count, 1'b0}) - $signed({1'b0, result.run_crossings});
    result.single_vote = $signed({single_late_count, 1'b0}) - $signed({1'b0, result.single_crossings});
    return result;
  endfunction

  // Sign of a word's vote alone, for the proportional path
  function automatic logic [1:0] vote_sign(input logic [7:0] bits, input logic [7:0] crossing_bits,
                                           input logic [1:0] preceding);
    logic [9:0] stream;
    logic [7:0] late, early;
    logic [3:0] late_count, early_count;

    stream = {bits, preceding};
    for (int k = 0; k < 8; k++) begin
      late[k]  = stream[k+1] != stream[k+2] && crossing_bits[k] == stream[k+2];
      early[k] = stream[k+1] != stream[k+2] && crossing_bits[k] != stream[k+2];
    end
    late_count = ones(late);
    early_count = ones(early);
    return {late_count > early_count, late_count < early_count};
  endfunction

  logic       phase;
  logic [7:0] older_data, older_edges;
  logic [7:0] newer_data, newer_edges;
  logic [7:0] older_word;
  votes_t     older_votes, newer_votes;
  logic [1:0] older_sign, newer_sign;

  // Words: the older of a pair is captured as phase rises, the newer as it falls
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 1'b0;
      clk125 <= 1'b0;
      older_data <= '0;
      older_edges <= '0;
      newer_data <= '0;
      newer_edges <= '0;
      older_word <= '0;
    end else begin
      phase <= !phase;
      clk125 <= !phase;
      if (!phase) begin
        older_data <= data;
        older_edges <= edges;
      end else begin
        newer_data <= data;
        newer_edges <= edges;
        older_word <= older_data;
      end
    end
  end

  // Counted votes: the older word's as the newer arrives, the newer word's
  // on the next cycle, and the pair's sum one cycle after that
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      older_votes <= '0;
      newer_votes <= '0;
      vote <= '0;
      crossings <= '0;
      invalid <= '0;
      run_crossings <= '0;
      run_vote <= '0;
      single_crossings <= '0;
      single_vote <= '0;
    end else if (phase) begin
      older_votes <= count_votes(older_data, older_edges, newer_data[7:6]);
      vote <= 6'(older_votes.vote) + 6'(newer_votes.vote);
      crossings <= 5'(older_votes.crossings) + 5'(newer_votes.crossings);
      invalid <= 5'(older_votes.invalid) + 5'(newer_votes.invalid);
      run_crossings <= 5'(older_votes.run_crossings) + 5'(newer_votes.run_crossings);
      run_vote <= 6'(older_votes.run_vote) + 6'(newer_votes.run_vote);
      single_crossings <= 5'(older_votes.single_crossings) + 5'(newer_votes.single_crossings);
      single_vote <= 6'(older_votes.single_vote) + 6'(newer_votes.single_vote);
    end else begin
      newer_votes <= count_votes(newer_data, newer_edges, older_data[7:6]);
    end
  end

  // The pair sums change as phase falls, so the 125 MHz logic takes them
  // half a pair later, when phase rises.
  assign word_enable = !phase;

  assign older_sign = vote_sign(older_data, older_edges, newer_data[7:6]);
  assign newer_sign = vote_sign(newer_data, newer_edges, older_data[7:6]);
  assign {vote_up, vote_down} = phase ? older_sign : newer_sign;

  assign word = {newer_data, older_word};

endmodule

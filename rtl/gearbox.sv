// Gearbox from the slice's 8 + 8 bits at clk250 to 16-bit words at clk125.
// The older word of each pair is captured where clk125 rises and the newer one
// where it falls, so nothing read on clk125 changes on its own edge. The
// Alexander votes are formed at 250 MHz, and the newer word's are added on the
// way to the clk125 flops to keep the loop's latency down. The votes of the
// word captured last also go straight to the loop's proportional path.
module gearbox (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic [7:0]        data,
  input  logic [7:0]        edges,
  output logic              clk125,
  output logic [15:0]       word,
  output logic signed [5:0] vote,
  output logic signed [4:0] word_vote,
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

  // Votes of one word, given the two bits before it
  function automatic votes_t count_votes(input logic [7:0] bits, input logic [7:0] crossing_bits,
                                         input logic [1:0] preceding);
    votes_t     result;
    logic [9:0] stream;
    logic       older, previous, current, late;

    stream = {bits, preceding};
    result = '0;
    for (int k = 0; k < 8; k++) begin
      older    = stream[k];
      previous = stream[k+1];
      current  = stream[k+2];
      late     = crossing_bits[k] == current;

      if (previous != current) begin
        result.crossings = result.crossings + 1'b1;
        result.vote = late ? result.vote + 5'sd1 : result.vote - 5'sd1;
        if (older == previous) begin
          result.run_crossings = result.run_crossings + 1'b1;
          result.run_vote = late ? result.run_vote + 5'sd1 : result.run_vote - 5'sd1;
        end else begin
          result.single_crossings = result.single_crossings + 1'b1;
          result.single_vote = late ? result.single_vote + 5'sd1 : result.single_vote - 5'sd1;
        end
      end else if (!late) begin
        result.invalid = result.invalid + 1'b1;
      end
    end
    return result;
  endfunction

  logic [7:0] older_data, older_edges;
  logic [7:0] newer_data, newer_edges;
  logic [7:0] older_word;
  logic [1:0] older_tail;
  votes_t     older_votes, older_next, newer_votes;
  logic       older_latest;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      clk125 <= 1'b0;
      older_latest <= 1'b0;
      older_data <= '0;
      older_edges <= '0;
      newer_data <= '0;
      newer_edges <= '0;
      older_word <= '0;
      older_tail <= '0;
      older_votes <= '0;
    end else begin
      clk125 <= ~clk125;
      older_latest <= ~older_latest;
      if (!clk125) begin
        older_data <= data;
        older_edges <= edges;
      end else begin
        newer_data <= data;
        newer_edges <= edges;
        older_word <= older_data;
        older_tail <= older_data[7:6];
        older_votes <= older_next;
      end
    end
  end

  assign older_next = count_votes(older_data, older_edges, newer_data[7:6]);
  assign newer_votes = count_votes(newer_data, newer_edges, older_tail);

  // older_latest copies clk125 so that no clock net is used as data
  assign word_vote = older_latest ? older_next.vote : newer_votes.vote;

  assign word = {newer_data, older_word};
  assign vote = 6'(older_votes.vote) + 6'(newer_votes.vote);
  assign crossings = 5'(older_votes.crossings) + 5'(newer_votes.crossings);
  assign invalid = 5'(older_votes.invalid) + 5'(newer_votes.invalid);
  assign run_crossings = 5'(older_votes.run_crossings) + 5'(newer_votes.run_crossings);
  assign run_vote = 6'(older_votes.run_vote) + 6'(newer_votes.run_vote);
  assign single_crossings = 5'(older_votes.single_crossings) + 5'(newer_votes.single_crossings);
  assign single_vote = 6'(older_votes.single_vote) + 6'(newer_votes.single_vote);

endmodule

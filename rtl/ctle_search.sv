// CTLE boost search on the votes of the tracking loop.
// For each boost code we add the votes of the first 256 crossings after a run
// and of the first 256 after a single bit, and a well equalised eye puts both
// kinds in the same place. The open code with the smallest difference wins,
// where an eye is open with enough crossings, few invalid patterns and a
// difference under its bound, the last of which catches an eye closed by ISI.
module ctle_search (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic              next_word_enable,
  input  logic              run,
  input  logic [3:0]        eye_bound,
  input  logic [7:0]        imbalance_bound,
  input  logic [4:0]        crossings,
  input  logic [4:0]        invalid,
  input  logic [4:0]        run_crossings,
  input  logic signed [5:0] run_vote,
  input  logic [4:0]        single_crossings,
  input  logic signed [5:0] single_vote,
  output logic              active,
  output logic [2:0]        boost,
  output logic              done,
  output logic              eye_closed,
  output logic [7:0]        open_codes
);

  localparam int SETTLE = 32;
  localparam int LONGEST = 128;
  localparam int SAMPLES = 256;

  logic run_sync;

  synchronizer run_synchronizer (.clk(clk250), .rst_n(rst_n), .d(run), .q(run_sync));

  // Copies of the gearbox's word_enable, each with a small load. They load
  // the gearbox's next value, so a copy that slips heals on the next edge.
  // Each copy holds the enable's inverse, whose reset value of 0 takes a
  // reset flop: a set flop's output came 1.37 ns after the clock at the
  // slow library, against 0.78 ns for a reset flop.
  logic [1:0] word_enable, word_wait;

  assign word_enable = ~word_wait;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      word_wait <= '0;
    else
      word_wait <= {2{!next_word_enable}};
  end

  typedef enum logic [2:0] {IDLE, SETTLE_WAIT, GATHER, JUDGE, CHOOSE, FINISHED} step_t;

  step_t       step;
  logic [7:0]  timer;
  logic        last_pair;     // the timer reads LONGEST - 1 in GATHER
  logic [2:0]  code;
  logic [10:0] best_imbalance;
  logic [2:0]  best_code;
  logic        any_open;

  // Sums of a code. The run and single votes are summed apart, and their
  // difference is taken four bits a pair in the judgement's first pairs.
  logic        clearing, gathering, deciding, run_open, single_open, run_full, single_full;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  run_count, single_count;   // the reach flags stand in for them
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] crossing_count, invalid_count;
  logic [10:0] run_vote_total, single_vote_total;
  logic        gathered;

  assign clearing = step == SETTLE_WAIT;
  assign gathered = run_full && single_full;
  assign deciding = gathered || last_pair;
  assign gathering = step == GATHER && !deciding;
  assign run_open = gathering && !run_full;
  assign single_open = gathering && !single_full;

  /* verilator lint_off PINCONNECTEMPTY */
  pair_accumulator #(.WIDTH(12), .LOW(6), .INPUT(5)) crossing_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(gathering),
    .value(crossings), .total(crossing_count), .reached());

  pair_accumulator #(.WIDTH(12), .LOW(6), .INPUT(5)) invalid_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(gathering),
    .value(invalid), .total(invalid_count), .reached());
  /* verilator lint_on PINCONNECTEMPTY */

  pair_accumulator #(.WIDTH(10), .LOW(6), .INPUT(5), .REACH(SAMPLES)) run_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(run_open),
    .value(run_crossings), .total(run_count), .reached(run_full));

  pair_accumulator #(.WIDTH(10), .LOW(6), .INPUT(5), .REACH(SAMPLES)) single_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(single_open),
    .value(single_crossings), .total(single_count), .reached(single_full));

  /* verilator lint_off PINCONNECTEMPTY */
  pair_accumulator #(.WIDTH(11), .LOW(8), .INPUT(6), .SIGNED(1'b1)) run_vote_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(run_open),
    .value(run_vote), .total(run_vote_total), .reached());

  pair_accumulator #(.WIDTH(11), .LOW(8), .INPUT(6), .SIGNED(1'b1)) single_vote_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(clearing), .add(single_open),
    .value(single_vote), .total(single_vote_total), .reached());
  /* verilator lint_on PINCONNECTEMPTY */

  // Run votes less single votes, four bits a pair, least significant first
  logic [11:0] minuend, subtrahend, difference;
  logic        subtract_carry;
  logic [4:0]  digit;

  assign digit = {1'b0, minuend[3:0]} + {1'b0, ~subtrahend[3:0]} + 5'(subtract_carry);

  // Serial judgement over 17 pairs, least significant bit first: 16 x invalid
  // against crossings x eye_bound, |difference| against imbalance_bound and
  // against the best so far. A compare takes the later bits' verdict wherever
  // they differ. The difference is complete after the second pair, so its
  // compares run from the fourth pair to the fourteenth.
  localparam int JUDGE_BITS = 17;
  localparam int MAGNITUDE_FIRST = 3;

  // the judgement's phases, registered from the count a pair ahead
  logic subtracting, difference_loading, comparing, judged;

  logic [4:0]  judge_count;
  logic [16:0] crossing_bits, invalid_bits;
  logic [10:0] difference_bits, bound_bits, best_bits, magnitude;
  logic [2:0]  crossing_history;
  logic [2:0]  eye_carry, eye_sum;
  logic        negative, seen_one, was_gathered;
  logic        eye_clean, within_bound, better;
  logic        crossing_bit, invalid_bit, magnitude_bit, open;

  always_comb begin
    crossing_bit = crossing_bits[0];
    invalid_bit = invalid_bits[0];
    magnitude_bit = difference_bits[0] ^ (negative && seen_one);
    eye_sum = eye_carry + 3'(eye_bound[0] && crossing_bit) + 3'(eye_bound[1] && crossing_history[0])
              + 3'(eye_bound[2] && crossing_history[1]) + 3'(eye_bound[3] && crossing_history[2]);
    open = was_gathered && eye_clean && within_bound;
  end

  // Control, and on its own copy of the enable the serial judgement's registers
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      active <= 1'b0;
      boost <= '0;
      done <= 1'b0;
      eye_closed <= 1'b0;
      open_codes <= '0;
      timer <= '0;
      last_pair <= 1'b0;
      code <= '0;
      best_imbalance <= '1;
      best_code <= '0;
      any_open <= 1'b0;
      was_gathered <= 1'b0;
    end else if (word_enable[0]) begin
      case (step)
        IDLE: begin
          if (run_sync) begin
            active <= 1'b1;
            done <= 1'b0;
            eye_closed <= 1'b0;
            open_codes <= '0;
            code <= '0;
            boost <= '0;
            best_imbalance <= '1;
            any_open <= 1'b0;
            timer <= '0;
            step <= SETTLE_WAIT;
          end
        end

        SETTLE_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == 8'(SETTLE - 1)) begin
            timer <= '0;
            step <= GATHER;
          end
        end

        // the pair that ends a code is not added
        GATHER: begin
          timer <= timer + 1'b1;
          last_pair <= timer == 8'(LONGEST - 2);
          if (deciding) begin
            timer <= '0;
            last_pair <= 1'b0;
            was_gathered <= gathered;
            step <= JUDGE;
          end
        end

        JUDGE: step <= CHOOSE;

        CHOOSE: begin
          if (judged) begin
            if (open) begin
              open_codes[code] <= 1'b1;
              any_open <= 1'b1;
              if (better) begin
                best_imbalance <= magnitude;
                best_code <= code;
              end
            end
            if (code == 3'd7) begin
              step <= FINISHED;
            end else begin
              code <= code + 1'b1;
              boost <= code + 1'b1;
              step <= SETTLE_WAIT;
            end
          end
        end

        FINISHED: begin
          boost <= any_open ? best_code : 3'd0;
          done <= 1'b1;
          eye_closed <= !any_open;
          if (!run_sync) begin
            active <= 1'b0;
            step <= IDLE;
          end
        end

        default: step <= IDLE;
      endcase
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      minuend <= '0;
      subtrahend <= '0;
      difference <= '0;
      subtract_carry <= 1'b0;
      judge_count <= '0;
      subtracting <= 1'b0;
      difference_loading <= 1'b0;
      comparing <= 1'b0;
      judged <= 1'b0;
      crossing_bits <= '0;
      invalid_bits <= '0;
      difference_bits <= '0;
      bound_bits <= '0;
      best_bits <= '0;
      magnitude <= '0;
      crossing_history <= '0;
      eye_carry <= '0;
      negative <= 1'b0;
      seen_one <= 1'b0;
      eye_clean <= 1'b1;
      within_bound <= 1'b1;
      better <= 1'b0;
    end else if (word_enable[1]) begin
      case (step)
        GATHER: begin
          if (deciding) begin
            minuend <= 12'($signed(run_vote_total));
            subtrahend <= 12'($signed(single_vote_total));
            subtract_carry <= 1'b1;
          end
        end

        // the sums hold from here
        JUDGE: begin
          difference <= {digit[3:0], difference[11:4]};
          minuend <= minuend >> 4;
          subtrahend <= subtrahend >> 4;
          subtract_carry <= digit[4];
          crossing_bits <= 17'(crossing_count);
          invalid_bits <= {1'b0, invalid_count, 4'd0};
          bound_bits <= 11'(imbalance_bound);
          best_bits <= best_imbalance;
          seen_one <= 1'b0;
          crossing_history <= '0;
          eye_carry <= '0;
          eye_clean <= 1'b1;
          within_bound <= 1'b1;
          better <= 1'b0;
          judge_count <= '0;
          subtracting <= 1'b1;
          difference_loading <= 1'b0;
          comparing <= 1'b0;
          judged <= 1'b0;
        end

        CHOOSE: begin
          judge_count <= judge_count + 1'b1;
          subtracting <= judge_count < 5'(MAGNITUDE_FIRST - 2);
          difference_loading <= judge_count == 5'(MAGNITUDE_FIRST - 2);
          comparing <= judge_count >= 5'(MAGNITUDE_FIRST - 1) && judge_count < 5'(MAGNITUDE_FIRST + 10);
          judged <= judge_count == 5'(JUDGE_BITS - 1);
          crossing_bits <= crossing_bits >> 1;
          invalid_bits <= invalid_bits >> 1;
          crossing_history <= {crossing_history[1:0], crossing_bit};
          eye_carry <= eye_sum >> 1;
          if (invalid_bit != eye_sum[0])
            eye_clean <= eye_sum[0];

          if (subtracting) begin
            difference <= {digit[3:0], difference[11:4]};
            minuend <= minuend >> 4;
            subtrahend <= subtrahend >> 4;
            subtract_carry <= digit[4];
          end
          if (difference_loading) begin
            difference_bits <= difference[10:0];
            negative <= difference[10];
          end

          if (comparing) begin
            difference_bits <= {difference_bits[10], difference_bits[10:1]};
            bound_bits <= bound_bits >> 1;
            best_bits <= best_bits >> 1;
            seen_one <= seen_one || difference_bits[0];
            magnitude <= {magnitude_bit, magnitude[10:1]};
            if (magnitude_bit != bound_bits[0])
              within_bound <= bound_bits[0];
            if (magnitude_bit != best_bits[0])
              better <= best_bits[0];
          end
        end

        default: ;
      endcase
    end
  end

endmodule

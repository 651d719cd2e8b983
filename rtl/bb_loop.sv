// Second-order bang-bang loop on the fine code, with its lock detector.
// Each word pair (every other clk250 cycle, in step with the gearbox's
// word_enable) the sign of the pair's votes moves the integral path by
// 2^-ki_shift LSB. Each clk250 cycle the sign of the last word's votes adds
// or takes off the proportional offset of kp/8 LSB, and a first-order noise
// shaper turns the sum into the fine code, so fractions of an LSB in either
// path reach the ring on average. The
// detector counts evidence over windows of 64 pairs (1024 UI): crossings
// above a floor, few invalid patterns and no integral step clamped at an end
// of the fine range keep lock, and balanced votes and a still integral path
// must join them to declare it.
module bb_loop (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic              next_word_enable,
  input  logic              run,
  input  logic              hold,
  input  logic              eye_check,
  input  logic [7:0]        start_fine,
  input  logic [7:0]        kp,
  input  logic [3:0]        ki_shift,
  input  logic [3:0]        lock_bound,
  input  logic [3:0]        eye_bound,
  input  logic signed [5:0] vote,
  input  logic [7:0]        data,
  input  logic [7:0]        edges,
  input  logic [4:0]        crossings,
  input  logic [4:0]        invalid,
  output logic              active,
  output logic [7:0]        fine,
  output logic [7:0]        slice_fine,
  output logic              locked,
  output logic              no_data,
  output logic              eye_bad,
  output logic              railed,
  output logic [10:0]       window_crossings,
  output logic [10:0]       window_invalid
);

  localparam int WINDOW = 64;
  localparam int FLOOR = 128;       // crossings in a window, an eighth of the bits
  localparam int JUDGE_BITS = 16;   // serial judgement of a window, one bit a pair

  logic run_sync, hold_sync, eye_check_sync, eye_check_last, eye_check_pair, steady;
  // Each copy holds the enable's inverse, whose reset value of 0 takes a
  // reset flop: a set flop's output came 1.37 ns after the clock at the
  // slow library, against 0.78 ns for a reset flop.
  logic [1:0] word_enable, word_wait;

  assign word_enable = ~word_wait;
  logic [7:0] start_code;

  // Copies of the gearbox's word_enable, each with a small load. They load
  // the gearbox's next value, so a copy that slips heals on the next edge.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      word_wait <= '0;
    else
      word_wait <= {2{!next_word_enable}};
  end

  synchronizer #(.WIDTH(3)) control_sync (
    .clk(clk250), .rst_n(rst_n), .d({run, hold, eye_check}), .q({run_sync, hold_sync, eye_check_sync}));

  // The start code is settled on the reference side before run is raised,
  // and run takes two more cycles through its synchroniser, so a plain copy
  // here is safe and keeps the crossing to one register.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      start_code <= '0;
    else
      start_code <= start_fine;
  end

  // Integral path: a code and ten fraction bits. The integral moves on
  // word_enable only, so the fraction's step, the carry into the code and
  // the code's two neighbours are registered on the cycle between, and the
  // word_enable edge only picks among them.
  // The step is formed in two halves of five bits, the upper half for each
  // carry out of the lower, and the lower half's carry picks after the
  // registers: one ten-bit carry came out as a ripple of ten gates, 1.1 ns
  // over the mission clock at the slow library.
  logic [7:0]  integral_code;
  logic [9:0]  integral_fraction;
  logic [10:0] step;
  logic [9:0]  below_step;
  logic [4:0]  from_step, upper_from_step;
  logic [4:0]  up_part_low, up_part_high, up_part_carried, down_part_low, down_part_high, down_part_borrowed;
  logic        up_part_low_carry, up_part_high_carry, up_part_carried_carry;
  logic        down_part_low_borrow, down_part_high_borrow, down_part_borrowed_borrow;
  logic [9:0]  up_fraction, down_fraction;
  logic        up_carry, down_borrow, at_top, at_bottom;
  logic [7:0]  code_above, code_below;
  logic        pushed_up, pushed_down, clamped;

  // Five bits of the fraction plus or minus one set bit of the step, or a
  // carry into its lowest bit. The carry into bit i is a run of ones or
  // zeros from the step up to bit i - 1, so it is written as one wide AND
  // with the bits below the step masked.
  function automatic logic [5:0] step_half(input logic [4:0] fraction, input logic [4:0] increment,
                                           input logic [4:0] below, input logic [4:0] above,
                                           input logic down);
    logic [5:0] result;
    logic [4:0] ones;
    ones = (down ? ~fraction : fraction) | below;
    for (int i = 0; i <= 5; i++) begin
      logic carry;
      carry = i > 0 && above[i - 1] && &(ones | (5'h1F << i));
      result[i] = (i < 5 && fraction[i]) ^ (i < 5 && increment[i]) ^ carry;
    end
    return result;
  endfunction

  // the code one up or one down, each bit's carry a wide AND of the bits below
  function automatic logic [7:0] next_code(input logic [7:0] code, input logic down);
    logic [7:0] result;
    for (int i = 0; i < 8; i++)
      result[i] = code[i] ^ &((down ? ~code : code) | (8'hFF << i));
    return result;
  endfunction

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      step <= '0;
      below_step <= '0;
      from_step <= '0;
      upper_from_step <= '0;
      {up_part_low_carry, up_part_low} <= '0;
      {up_part_high_carry, up_part_high} <= '0;
      {up_part_carried_carry, up_part_carried} <= '0;
      {down_part_low_borrow, down_part_low} <= '0;
      {down_part_high_borrow, down_part_high} <= '0;
      {down_part_borrowed_borrow, down_part_borrowed} <= '0;
      at_top <= 1'b0;
      at_bottom <= 1'b0;
      code_above <= '0;
      code_below <= '0;
    end else begin
      step <= ki_shift <= 4'd10 ? 11'd1 << (4'd10 - ki_shift) : 11'd0;
      below_step <= ki_shift <= 4'd10 ? ~(10'h3FF << (4'd10 - ki_shift)) : 10'h3FF;
      from_step <= ki_shift <= 4'd10 ? 5'(10'h3FF << (4'd10 - ki_shift)) : 5'h00;
      // the upper half's own step only when the step lies in it; else it moves only by a carry
      upper_from_step <= ki_shift <= 4'd5 ? 5'h1F << (4'd5 - ki_shift) : 5'h00;
      {up_part_low_carry, up_part_low} <= step_half(integral_fraction[4:0], step[4:0], below_step[4:0],
                                          from_step, 1'b0);
      {up_part_high_carry, up_part_high} <= step_half(integral_fraction[9:5], step[9:5], below_step[9:5],
                                            upper_from_step, 1'b0);
      {up_part_carried_carry, up_part_carried} <= step_half(integral_fraction[9:5], 5'b00001, 5'b00000,
                                                            5'b11111, 1'b0);
      {down_part_low_borrow, down_part_low} <= step_half(integral_fraction[4:0], step[4:0], below_step[4:0],
                                               from_step, 1'b1);
      {down_part_high_borrow, down_part_high} <= step_half(integral_fraction[9:5], step[9:5], below_step[9:5],
                                                 upper_from_step, 1'b1);
      {down_part_borrowed_borrow, down_part_borrowed} <= step_half(integral_fraction[9:5], 5'b00001, 5'b00000,
                                                                   5'b11111, 1'b1);
      at_top <= integral_code == 8'd255;
      // the code's neighbours, registered on the cycle between word_enables like the fraction's step
      code_above <= next_code(integral_code, 1'b0);
      code_below <= next_code(integral_code, 1'b1);
      at_bottom <= integral_code == 8'd0;
    end
  end

  // A step in the upper half leaves the lower half without a carry, so the
  // upper half takes either its own step or the carry, never both. A step
  // of a whole LSB (ki_shift 0) moves the code alone.
  assign up_fraction = {up_part_low_carry ? up_part_carried : up_part_high, up_part_low};
  assign up_carry = step[10] || (up_part_low_carry ? up_part_carried_carry : up_part_high_carry);
  assign down_fraction = {down_part_low_borrow ? down_part_borrowed : down_part_high, down_part_low};
  assign down_borrow = step[10] || (down_part_low_borrow ? down_part_borrowed_borrow : down_part_high_borrow);

  // The pair's vote is registered by the gearbox two cycles before the
  // integral takes it, so its sign is registered here on the cycle between.
  logic vote_above, vote_below;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      vote_above <= 1'b0;
      vote_below <= 1'b0;
    end else begin
      vote_above <= vote > 0;
      vote_below <= vote < 0;
    end
  end

  // votes pushing the integral path past code 0 or 255
  assign pushed_up = vote_above && at_top && up_carry;
  assign pushed_down = vote_below && at_bottom && down_borrow;
  assign clamped = active && !hold_sync && (pushed_up || pushed_down);

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      integral_code <= '0;
      integral_fraction <= '0;
    end else if (word_enable[0]) begin
      if (!run_sync) begin
        active <= 1'b0;
      end else if (!active) begin
        active <= 1'b1;
        integral_code <= start_code;
        integral_fraction <= 10'h200;
      end else if (!hold_sync && vote_above) begin
        integral_code <= pushed_up ? 8'd255 : up_carry ? code_above : integral_code;
        integral_fraction <= pushed_up ? 10'h3FF : up_fraction;
      end else if (!hold_sync && vote_below) begin
        integral_code <= pushed_down ? 8'd0 : down_borrow ? code_below : integral_code;
        integral_fraction <= pushed_down ? 10'h000 : down_fraction;
      end
    end
  end

  // Proportional path and noise shaper. The integral plus or minus kp eighths
  // of an LSB is formed in three registered steps, as the two codes either
  // side of it and its eighths, for each sign of the vote. Each clk250 cycle
  // the sign selects one, and the shaper's eighths choose between its codes,
  // so fractions of an LSB reach the ring on average. The shaper keeps
  // eighths because kp is in eighths; finer integral bits do not reach it.
  typedef struct packed {
    logic [7:0] code;
    logic [7:0] code_next;
    logic [2:0] eighths;
  } choice_t;

  logic [7:0]        kp_held;
  logic [3:0]        up_lower, up_upper, up_upper_carried, down_lower, down_upper, down_upper_borrowed;
  logic [7:0]        up_top, up_top_carried, down_top, down_top_borrowed;
  logic              up_middle_carry, down_middle_borrow;
  logic [10:0]       still_eighths;
  logic signed [7:0] up_high, down_high;
  logic [5:0]        up_low_q, down_low_q;
  logic [10:0]       still_q;
  choice_t           up_choice, down_choice, still_choice;
  logic              shaping;
  logic [2:0]        residue;

  // the code plus one, each bit's carry a wide AND of the bits below
  function automatic logic [10:0] increment(input logic [10:0] code);
    logic [10:0] result;
    for (int i = 0; i < 11; i++)
      result[i] = code[i] ^ &(code | (11'h7FF << i));
    return result;
  endfunction

  function automatic logic [7:0] clamp_code(input logic signed [10:0] code);
    return code < 0 ? 8'd0 : code > 11'sd255 ? 8'd255 : 8'(code);
  endfunction

  function automatic choice_t choose(input logic signed [7:0] high, input logic [5:0] low);
    choice_t           result;
    logic signed [10:0] code;
    code = $signed({high, low[5:3]});
    result.code = clamp_code(code);
    result.code_next = clamp_code($signed(increment(code)));
    result.eighths = low[2:0];
    return result;
  endfunction

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      kp_held <= '0;
      up_lower <= '0;
      up_upper <= '0;
      up_upper_carried <= '0;
      up_top <= '0;
      up_top_carried <= '0;
      down_lower <= '0;
      down_upper <= '0;
      down_upper_borrowed <= '0;
      down_top <= '0;
      down_top_borrowed <= '0;
      still_eighths <= '0;
      up_high <= '0;
      down_high <= '0;
      up_low_q <= '0;
      down_low_q <= '0;
      still_q <= '0;
      up_choice <= '0;
      down_choice <= '0;
      still_choice <= '0;
      shaping <= 1'b0;
    end else begin
      // Every add is formed for both carries into it, three bits of eighths,
      // three bits of code and the five bits above, so the next step only
      // picks. A six-bit add with its carry into the top did not fit a cycle.
      kp_held <= kp;
      up_lower <= {1'b0, integral_fraction[9:7]} + {1'b0, kp_held[2:0]};
      up_upper <= {1'b0, integral_code[2:0]} + {1'b0, kp_held[5:3]};
      up_upper_carried <= {1'b0, integral_code[2:0]} + {1'b0, kp_held[5:3]} + 4'd1;
      up_top <= {3'b000, integral_code[7:3]} + {6'd0, kp_held[7:6]};
      up_top_carried <= {3'b000, integral_code[7:3]} + {6'd0, kp_held[7:6]} + 8'd1;
      down_lower <= {1'b0, integral_fraction[9:7]} - {1'b0, kp_held[2:0]};
      down_upper <= {1'b0, integral_code[2:0]} - {1'b0, kp_held[5:3]};
      down_upper_borrowed <= {1'b0, integral_code[2:0]} - {1'b0, kp_held[5:3]} - 4'd1;
      down_top <= {3'b000, integral_code[7:3]} - {6'd0, kp_held[7:6]};
      down_top_borrowed <= {3'b000, integral_code[7:3]} - {6'd0, kp_held[7:6]} - 8'd1;
      still_eighths <= {integral_code, integral_fraction[9:7]};

      // the lower carries pick, high bits signed so that the ends of the range can be clamped
      up_low_q <= {up_lower[3] ? up_upper_carried[2:0] : up_upper[2:0], up_lower[2:0]};
      down_low_q <= {down_lower[3] ? down_upper_borrowed[2:0] : down_upper[2:0], down_lower[2:0]};
      up_high <= up_middle_carry ? up_top_carried : up_top;
      down_high <= down_middle_borrow ? down_top_borrowed : down_top;
      still_q <= still_eighths;

      up_choice <= choose(up_high, up_low_q);
      down_choice <= choose(down_high, down_low_q);
      still_choice <= choose($signed({3'b000, still_q[10:6]}), still_q[5:0]);

      // the choices trail the integral by three cycles, and the shaper waits for them
      shaping <= active;
    end
  end

  assign up_middle_carry = up_lower[3] ? up_upper_carried[3] : up_upper[3];
  assign down_middle_borrow = down_lower[3] ? down_upper_borrowed[3] : down_upper[3];

  // The shaper's step: a choice's eighths plus the residue carried, whose
  // carry picks the choice's next code.
  typedef struct packed {
    logic       carry;
    logic [2:0] residue;
  } shaped_t;

  function automatic shaped_t shape(input logic [2:0] eighths, input logic [2:0] carried);
    logic [3:0] sum;
    sum = {1'b0, eighths} + {1'b0, carried};
    return sum;
  endfunction

  // Everything but the vote's sign is settled from registers, so the sign
  // is registered on its own beside the three values it may pick, and the
  // pick is made after the registers. fine moves on the same edge as it
  // would from a register of its own, with the select's few gates after it.
  // Each candidate keeps its choice's two codes and the shaper's carry
  // between them, so the carry picks the code after the register too: a
  // pick before it put a carry's fanout of eight into the shaper's loop.
  logic [1:0]  shaping_delay;
  logic        vote_up, vote_down;
  logic        steering, steer_up, steer_down;
  logic [7:0]  held_code;
  logic [2:0]  held_residue;
  shaped_t     next_up, next_down, next_still;
  shaped_t     shaped_up, shaped_down, shaped_still;
  logic [7:0]  code_up, code_down, code_still, code_next_up, code_next_down, code_next_still;

  // The shaper carries the residue of whichever candidate the sign picked,
  // so each choice is shaped with all three residues and the sign picks last.
  // Shaping after the pick put the sign flags in front of an add.
  function automatic shaped_t shape_picked(input logic [2:0] eighths, input logic up, input logic down,
                                           input logic [2:0] up_residue, input logic [2:0] down_residue,
                                           input logic [2:0] still_residue);
    shaped_t after_up, after_down, after_still;
    after_up = shape(eighths, up_residue);
    after_down = shape(eighths, down_residue);
    after_still = shape(eighths, still_residue);
    return up ? after_up : down ? after_down : after_still;
  endfunction

  always_comb begin
    steering = shaping_delay[1] && !hold_sync;
    held_code = shaping_delay[1] ? still_choice.code : start_code;
    held_residue = shaping_delay[1] ? residue : 3'd0;
    next_up = steering ? shape_picked(up_choice.eighths, steer_up, steer_down, shaped_up.residue,
                                      shaped_down.residue, shaped_still.residue) : {1'b0, held_residue};
    next_down = steering ? shape_picked(down_choice.eighths, steer_up, steer_down, shaped_up.residue,
                                        shaped_down.residue, shaped_still.residue) : {1'b0, held_residue};
    next_still = steering ? shape_picked(still_choice.eighths, steer_up, steer_down, shaped_up.residue,
                                         shaped_down.residue, shaped_still.residue) : {1'b0, held_residue};
  end

  vote_sign word_sign (
    .clk250(clk250), .rst_n(rst_n), .data(data), .edges(edges), .up(vote_up), .down(vote_down));

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      shaping_delay <= '0;
      steer_up <= 1'b0;
      steer_down <= 1'b0;
      shaped_up <= '0;
      shaped_down <= '0;
      shaped_still <= '0;
      code_up <= 8'd128;
      code_down <= 8'd128;
      code_still <= 8'd128;
      code_next_up <= 8'd128;
      code_next_down <= 8'd128;
      code_next_still <= 8'd128;
    end else begin
      shaping_delay <= {shaping_delay[0], shaping};
      steer_up <= vote_up;
      steer_down <= vote_down;
      shaped_up <= next_up;
      shaped_down <= next_down;
      shaped_still <= next_still;
      code_up <= steering ? up_choice.code : held_code;
      code_down <= steering ? down_choice.code : held_code;
      code_still <= steering ? still_choice.code : held_code;
      code_next_up <= up_choice.code_next;
      code_next_down <= down_choice.code_next;
      code_next_still <= still_choice.code_next;
    end
  end

  // each candidate's code, its carry picking between its two codes
  logic [7:0] fine_up, fine_down, fine_still;

  assign fine_up = shaped_up.carry ? code_next_up : code_up;
  assign fine_down = shaped_down.carry ? code_next_down : code_down;
  assign fine_still = shaped_still.carry ? code_next_still : code_still;
  assign fine = steer_up ? fine_up : steer_down ? fine_down : fine_still;
  assign residue = steer_up ? shaped_up.residue : steer_down ? shaped_down.residue : shaped_still.residue;

  // The code to the slice is the start code until the loop runs. An inverted
  // copy of active makes that select, so it has a net of its own: synthesis
  // merges an identical copy but keeps an inverted one.
  logic idle;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      idle <= 1'b1;
    else if (word_enable[0])
      idle <= !run_sync;
  end

  assign slice_fine = idle ? start_fine : fine;

  // Lock detector. Sums run over windows of 64 pairs, and each window is
  // judged bit-serially over the next 16 pairs, so its multiplies and
  // compares cost a few gates a cycle.
  logic [5:0]         window_cycles;
  logic               window_end, judging, judged;
  logic [10:0]        sum_crossings, sum_invalid;
  logic [11:0]        sum_vote;
  logic               sum_clamped;
  logic [7:0]         integral_last;
  logic [1:0]         good_streak;
  logic [2:0]         bad_streak;
  logic [1:0]         rail_quiet;

  logic               window_clamped, window_still, enough;
  logic [3:0]         judge_count;
  logic [15:0]        crossing_bits, invalid_bits, vote_bits;
  logic               vote_negative, vote_seen_one;
  logic [2:0]         crossing_history;
  logic [2:0]         clean_carry, eye_carry;
  logic               clean, eye_clean, balanced;
  logic               holding, good;
  logic               still_now;
  logic [7:0]         last_above, last_below;

  /* verilator lint_off PINCONNECTEMPTY */
  pair_accumulator #(.WIDTH(11), .LOW(6), .INPUT(5)) crossing_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(window_end || !active),
    .add(active), .value(crossings), .total(sum_crossings), .reached());

  pair_accumulator #(.WIDTH(11), .LOW(6), .INPUT(5)) invalid_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(window_end || !active),
    .add(active), .value(invalid), .total(sum_invalid), .reached());

  pair_accumulator #(.WIDTH(12), .LOW(7), .INPUT(6), .SIGNED(1'b1)) vote_sum (
    .clk250(clk250), .rst_n(rst_n), .next_enable(next_word_enable), .restart(window_end || !active),
    .add(active), .value(vote), .total(sum_vote), .reached());
  /* verilator lint_on PINCONNECTEMPTY */

  // window_end is registered with the count it marks, so the sums' restart
  // comes straight from a flop

  // one bit of each product and compare, least significant first
  logic       crossing_bit, invalid_bit, vote_bit, magnitude_bit;
  logic [2:0] clean_sum, eye_sum;

  always_comb begin
    crossing_bit = crossing_bits[0];
    invalid_bit = invalid_bits[0];
    vote_bit = vote_bits[0];
    magnitude_bit = vote_bit ^ (vote_negative && vote_seen_one);
    clean_sum = clean_carry + 3'(lock_bound[0] && crossing_bit) + 3'(lock_bound[1] && crossing_history[0])
                + 3'(lock_bound[2] && crossing_history[1]) + 3'(lock_bound[3] && crossing_history[2]);
    eye_sum = eye_carry + 3'(eye_bound[0] && crossing_bit) + 3'(eye_bound[1] && crossing_history[0])
              + 3'(eye_bound[2] && crossing_history[1]) + 3'(eye_bound[3] && crossing_history[2]);

    // Balanced votes and a still integral path are needed to declare lock
    // but not to keep it, because tracking sinusoidal jitter unbalances the
    // votes and moves the integral path too. A ring that cannot reach the
    // data rate slips cycles with the integral path pinned at a rail, where
    // the votes still balance now and then, so one clamped step keeps a
    // window from declaring or keeping lock.
    holding = enough && !window_clamped && (eye_check_pair ? eye_clean : clean);
    good = holding && (locked || (balanced && window_still));
  end

  // integral_code and integral_last hold through the cycle before a window
  // closes, so their comparison is registered on that cycle. integral_last
  // holds for a whole window, so its neighbours are registered beside it.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      last_above <= '0;
      last_below <= '0;
      still_now <= 1'b0;
    end else begin
      last_above <= next_code(integral_last, 1'b0);
      last_below <= next_code(integral_last, 1'b1);
      still_now <= integral_code == integral_last
                   || (integral_last != 8'd255 && integral_code == last_above)
                   || (integral_last != 8'd0 && integral_code == last_below);
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      eye_check_last <= 1'b0;
      eye_check_pair <= 1'b0;
      steady <= 1'b0;
      window_cycles <= '0;
      window_end <= 1'b0;
      sum_clamped <= 1'b0;
      integral_last <= '0;
      good_streak <= '0;
      bad_streak <= '0;
      rail_quiet <= '0;
      locked <= 1'b0;
      no_data <= 1'b0;
      eye_bad <= 1'b0;
      railed <= 1'b0;
      window_crossings <= '0;
      window_invalid <= '0;
      window_clamped <= 1'b0;
      window_still <= 1'b0;
      enough <= 1'b0;
      judging <= 1'b0;
      judged <= 1'b0;
      judge_count <= '0;
      crossing_bits <= '0;
      invalid_bits <= '0;
      vote_bits <= '0;
      vote_negative <= 1'b0;
      vote_seen_one <= 1'b0;
      crossing_history <= '0;
      clean_carry <= '0;
      eye_carry <= '0;
      clean <= 1'b1;
      eye_clean <= 1'b1;
      balanced <= 1'b1;
    end else if (word_enable[1]) begin
      eye_check_last <= eye_check_pair;
      judged <= 1'b0;

      // Serial judgement: 16 x invalid against crossings x bound, and
      // 4 x |vote| against crossings. A compare takes the later bits' verdict
      // wherever they differ.
      if (judging) begin
        crossing_bits <= crossing_bits >> 1;
        invalid_bits <= invalid_bits >> 1;
        vote_bits <= vote_bits >> 1;
        crossing_history <= {crossing_history[1:0], crossing_bit};
        vote_seen_one <= vote_seen_one || vote_bit;
        clean_carry <= clean_sum >> 1;
        eye_carry <= eye_sum >> 1;
        if (invalid_bit != clean_sum[0])
          clean <= clean_sum[0];
        if (invalid_bit != eye_sum[0])
          eye_clean <= eye_sum[0];
        if (magnitude_bit != crossing_bit)
          balanced <= crossing_bit;
        judge_count <= judge_count + 1'b1;
        if (judge_count == 4'(JUDGE_BITS - 1)) begin
          judging <= 1'b0;
          judged <= 1'b1;
        end
      end

      if (!steady) begin
        window_cycles <= '0;
        window_end <= 1'b0;
        integral_last <= integral_code;
        good_streak <= '0;
        bad_streak <= '0;
        sum_clamped <= 1'b0;
        locked <= 1'b0;
        judging <= 1'b0;
        judged <= 1'b0;
        if (!active) begin
          no_data <= 1'b0;
          eye_bad <= 1'b0;
          railed <= 1'b0;
          rail_quiet <= '0;
        end
      end else begin
        window_cycles <= window_cycles + 1'b1;
        window_end <= window_cycles == 6'(WINDOW - 2);
        sum_clamped <= window_end ? clamped : sum_clamped || clamped;

        // the window closes with the sums of its 64 pairs, and this pair starts the next
        if (window_end) begin
          integral_last <= integral_code;
          window_crossings <= sum_crossings;
          window_invalid <= sum_invalid;
          window_clamped <= sum_clamped;
          window_still <= still_now;
          enough <= sum_crossings >= 11'(FLOOR);
          crossing_bits <= {5'd0, sum_crossings};
          invalid_bits <= {1'b0, sum_invalid, 4'd0};
          vote_bits <= {{2{sum_vote[11]}}, sum_vote, 2'd0};
          vote_negative <= sum_vote[11];
          vote_seen_one <= 1'b0;
          crossing_history <= '0;
          clean_carry <= '0;
          eye_carry <= '0;
          clean <= 1'b1;
          eye_clean <= 1'b1;
          balanced <= 1'b1;
          judge_count <= '0;
          judging <= 1'b1;
        end

        if (judged) begin
          no_data <= !enough;
          eye_bad <= enough && !(eye_check_pair ? eye_clean : clean);

          // A ring held at a rail slips cycles, and the slips leave about one
          // window in four unclamped, so railed holds until four windows in a
          // row are free of clamped steps.
          if (window_clamped) begin
            railed <= 1'b1;
            rail_quiet <= '0;
          end else if (rail_quiet == 2'd3) begin
            railed <= 1'b0;
          end else begin
            rail_quiet <= rail_quiet + 1'b1;
          end

          if (good) begin
            bad_streak <= '0;
            if (good_streak == 2'd1)
              locked <= 1'b1;
            else
              good_streak <= good_streak + 1'b1;
          end else begin
            good_streak <= '0;
            if (bad_streak == 3'd3)
              locked <= 1'b0;
            else
              bad_streak <= bad_streak + 1'b1;
          end
        end
      end
    end else begin
      // On the cycle before each word_enable the detector's restart is
      // decided and registered, with the eye-check setting that the pair
      // uses, so the restart reaches its many registers from a flop. Decoded
      // on the word_enable cycle it took 0.55 ns over the mission clock at
      // the slow library. active and eye_check_last move only on word_enable.
      eye_check_pair <= eye_check_sync;
      steady <= active && eye_check_sync == eye_check_last;
    end
  end

endmodule


// Sign of a word's eight Alexander votes for the loop's proportional path,
// from the slice's data and edge samples. We keep our own capture registers
// instead of reading the gearbox's flags, and each holds one pair of
// positions' balance as a thermometer formed on the input path. The cycle
// after the capture then holds two AND-OR steps: the halves' thermometers
// and the sign. A vote is +1 for a late crossing and -1 for an early one.
module vote_sign (
  input  logic       clk250,
  input  logic       rst_n,
  input  logic [7:0] data,
  input  logic [7:0] edges,
  output logic       up,
  output logic       down
);

  // bit 4j + i of pair is set when the balance of positions 2j and 2j+1 is at least i - 1
  logic        last_bit;
  logic [15:0] pair_next, pair;

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      logic [1:0] late, early;
      for (int m = 0; m < 2; m++) begin
        logic older, crossing;
        older = 2 * j + m == 0 ? last_bit : data[2 * j + m - 1];
        crossing = data[2 * j + m] != older;
        late[m] = crossing && edges[2 * j + m] == data[2 * j + m];
        early[m] = crossing && edges[2 * j + m] != data[2 * j + m];
      end
      pair_next[4 * j]     = !(early[0] && early[1]);
      pair_next[4 * j + 1] = !(early[0] && !late[1]) && !(early[1] && !late[0]);
      pair_next[4 * j + 2] = (late[0] && !early[1]) || (late[1] && !early[0]);
      pair_next[4 * j + 3] = late[0] && late[1];
    end
  end

  // the reset value is a balance of zero, as the gearbox's cleared flags give
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      last_bit <= 1'b0;
      pair <= {4{4'b0011}};
    end else begin
      last_bit <= data[7];
      pair <= pair_next;
    end
  end

  // a pair's balance is always at least -2 and never above 2
  function automatic logic pair_at_least(input logic [3:0] bits, input int level);
    return level <= -2 ? 1'b1 : level >= 3 ? 1'b0 : bits[level + 1];
  endfunction

  // a half's balance is at least t when one pair reaches s and the other t - s
  function automatic logic [8:0] half_balance(input logic [3:0] low, input logic [3:0] high);
    logic [8:0] result;
    for (int t = -4; t <= 4; t++) begin
      result[t + 4] = 1'b0;
      for (int s = -2; s <= 2; s++)
        result[t + 4] = result[t + 4] || (pair_at_least(low, s) && pair_at_least(high, t - s));
    end
    return result;
  endfunction

  function automatic logic half_at_least(input logic [8:0] bits, input int level);
    return level <= -4 ? 1'b1 : level >= 5 ? 1'b0 : bits[level + 4];
  endfunction

  logic [8:0] low_half, high_half;
  logic       positive, not_negative;

  always_comb begin
    low_half = half_balance(pair[3:0], pair[7:4]);
    high_half = half_balance(pair[11:8], pair[15:12]);
    positive = 1'b0;
    not_negative = 1'b0;
    for (int t = -4; t <= 4; t++) begin
      positive = positive || (half_at_least(low_half, t) && half_at_least(high_half, 1 - t));
      not_negative = not_negative || (half_at_least(low_half, t) && half_at_least(high_half, -t));
    end
    up = positive;
    down = !not_negative;
  end

endmodule

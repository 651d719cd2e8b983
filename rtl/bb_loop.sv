// Second-order bang-bang loop on the fine code, with its lock detector.
// Each clk125 cycle the sign of the votes of a word pair moves the integral
// path by 2^-ki_shift LSB. Each clk250 cycle the sign of the last word's votes
// adds or takes off the proportional offset of kp/8 LSB, and a first-order
// noise shaper turns the sum into the fine code, so fractions of an LSB in
// either path reach the ring on average. The detector counts evidence over
// windows of 64 cycles (1024 UI): crossings above a floor, few invalid
// patterns and no integral step clamped at an end of the fine range keep
// lock, and balanced votes and a still integral path must join them to
// declare it.
module bb_loop (
  input  logic              clk125,
  input  logic              rst_n,
  input  logic              clk250,
  input  logic              clk250_rst_n,
  input  logic              run,
  input  logic              hold,
  input  logic              eye_check,
  input  logic [7:0]        start_fine,
  input  logic [7:0]        kp,
  input  logic [3:0]        ki_shift,
  input  logic [3:0]        lock_bound,
  input  logic [3:0]        eye_bound,
  input  logic signed [5:0] vote,
  input  logic signed [4:0] word_vote,
  input  logic [4:0]        crossings,
  input  logic [4:0]        invalid,
  output logic              active,
  output logic [7:0]        fine,
  output logic              locked,
  output logic              no_data,
  output logic              eye_bad,
  output logic              railed,
  output logic [10:0]       window_crossings,
  output logic [10:0]       window_invalid
);

  localparam int WINDOW = 64;
  localparam int FLOOR = 128;       // crossings in a window, an eighth of the bits

  logic run_sync, hold_sync, eye_check_sync, eye_check_last;

  synchronizer #(.WIDTH(3)) control_sync (
    .clk(clk125), .rst_n(rst_n), .d({run, hold, eye_check}), .q({run_sync, hold_sync, eye_check_sync}));

  // Integral path
  localparam logic signed [19:0] INTEGRAL_MAX = 20'sd262143;   // code 255 and all fraction bits

  logic signed [19:0] integral;
  logic signed [19:0] step;
  logic [7:0]         integral_code;
  logic               clamped;

  assign step = 20'sd1 <<< (10 - ki_shift);
  assign integral_code = 8'(integral >>> 10);

  // votes pushing the integral path past code 0 or 255
  assign clamped = active && !hold_sync &&
                   ((vote > 0 && integral > INTEGRAL_MAX - step) || (vote < 0 && integral < step));

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      integral <= '0;
    end else if (!run_sync) begin
      active <= 1'b0;
    end else if (!active) begin
      active <= 1'b1;
      integral <= {2'b00, start_fine, 10'h200};
    end else if (!hold_sync && vote > 0) begin
      integral <= integral > INTEGRAL_MAX - step ? INTEGRAL_MAX : integral + step;
    end else if (!hold_sync && vote < 0) begin
      integral <= integral < step ? 20'sd0 : integral - step;
    end
  end

  // Proportional path and noise shaper. The word's vote arrives late from the
  // gearbox, so the three outcomes are prepared from registered values and
  // the vote's sign only selects.
  logic signed [20:0] proportional, sum_up, sum_down, sum_still;
  logic [9:0]         residue;

  function automatic logic [7:0] clamp_code(input logic signed [20:0] value);
    return value < 0 ? 8'd0 : value > 21'(INTEGRAL_MAX) ? 8'd255 : 8'(value >>> 10);
  endfunction

  always_comb begin
    proportional = 21'(kp) <<< 7;
    sum_up = 21'(integral) + proportional + 21'(residue);
    sum_down = 21'(integral) - proportional + 21'(residue);
    sum_still = 21'(integral) + 21'(residue);
  end

  always_ff @(posedge clk250 or negedge clk250_rst_n) begin
    if (!clk250_rst_n) begin
      residue <= '0;
      fine <= 8'd128;
    end else if (!active) begin
      residue <= '0;
      fine <= start_fine;
    end else if (hold_sync) begin
      fine <= integral_code;
    end else if (word_vote > 0) begin
      residue <= sum_up[9:0];
      fine <= clamp_code(sum_up);
    end else if (word_vote < 0) begin
      residue <= sum_down[9:0];
      fine <= clamp_code(sum_down);
    end else begin
      residue <= sum_still[9:0];
      fine <= clamp_code(sum_still);
    end
  end

  // Lock detector
  logic [5:0]         window_cycles;
  logic [10:0]        sum_crossings, sum_invalid;
  logic signed [11:0] sum_vote;
  logic [7:0]         integral_last;
  logic [1:0]         good_streak;
  logic [2:0]         bad_streak;
  logic               sum_clamped;

  logic [10:0]        total_crossings, total_invalid;
  logic signed [11:0] total_vote;
  logic [11:0]        vote_magnitude;
  logic               still, balanced, enough, clean, eye_clean, in_range, holding, good;

  always_comb begin
    total_crossings = sum_crossings + 11'(crossings);
    total_invalid = sum_invalid + 11'(invalid);
    total_vote = sum_vote + 12'(vote);
    vote_magnitude = total_vote < 0 ? 12'(-total_vote) : 12'(total_vote);
    still = (integral_code > integral_last ? integral_code - integral_last : integral_last - integral_code) <= 8'd1;
    balanced = {vote_magnitude, 2'b00} <= 14'(total_crossings);
    enough = total_crossings >= 11'(FLOOR);
    clean = {total_invalid, 4'b0000} <= 15'(total_crossings) * 15'(lock_bound);
    eye_clean = {total_invalid, 4'b0000} <= 15'(total_crossings) * 15'(eye_bound);
    in_range = !(sum_clamped || clamped);

    // Balanced votes and a still integral path are needed to declare lock
    // but not to keep it, because tracking sinusoidal jitter unbalances the
    // votes and moves the integral path too. A ring that cannot reach the
    // data rate slips cycles with the integral path pinned at a rail, where
    // the votes still balance now and then, so one clamped step keeps a
    // window from declaring or keeping lock.
    holding = enough && in_range && (eye_check_sync ? eye_clean : clean);
    good = holding && (locked || (balanced && still));
  end

  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      eye_check_last <= 1'b0;
      window_cycles <= '0;
      sum_crossings <= '0;
      sum_invalid <= '0;
      sum_vote <= '0;
      integral_last <= '0;
      good_streak <= '0;
      bad_streak <= '0;
      sum_clamped <= 1'b0;
      locked <= 1'b0;
      no_data <= 1'b0;
      eye_bad <= 1'b0;
      railed <= 1'b0;
      window_crossings <= '0;
      window_invalid <= '0;
    end else begin
      eye_check_last <= eye_check_sync;

      if (!active || eye_check_sync != eye_check_last) begin
        window_cycles <= '0;
        sum_crossings <= '0;
        sum_invalid <= '0;
        sum_vote <= '0;
        integral_last <= integral_code;
        good_streak <= '0;
        bad_streak <= '0;
        sum_clamped <= 1'b0;
        locked <= 1'b0;
        if (!active) begin
          no_data <= 1'b0;
          eye_bad <= 1'b0;
          railed <= 1'b0;
        end
      end else if (window_cycles == 6'(WINDOW - 1)) begin
        window_cycles <= '0;
        sum_crossings <= '0;
        sum_invalid <= '0;
        sum_vote <= '0;
        integral_last <= integral_code;
        sum_clamped <= 1'b0;
        window_crossings <= total_crossings;
        window_invalid <= total_invalid;
        no_data <= !enough;
        eye_bad <= enough && !(eye_check_sync ? eye_clean : clean);
        railed <= !in_range;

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
      end else begin
        window_cycles <= window_cycles + 1'b1;
        sum_crossings <= total_crossings;
        sum_invalid <= total_invalid;
        sum_vote <= total_vote;
        sum_clamped <= !in_range;
      end
    end
  end

endmodule

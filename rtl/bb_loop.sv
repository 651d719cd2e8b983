// Second-order bang-bang loop on the fine code, with its lock detector.
// Each word pair (every other clk250 cycle, on word_enable) the sign of the
// pair's votes moves the integral path by 2^-ki_shift LSB. Each clk250 cycle
// the sign of the last word's votes adds or takes off the proportional offset
// of kp/8 LSB, and a first-order noise shaper turns the sum into the fine
// code, so fractions of an LSB in either path reach the ring on average. The
// detector counts evidence over windows of 64 pairs (1024 UI): crossings
// above a floor, few invalid patterns and no integral step clamped at an end
// of the fine range keep lock, and balanced votes and a still integral path
// must join them to declare it.
module bb_loop (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic              word_enable,
  input  logic              run,
  input  logic              hold,
  input  logic              eye_check,
  input  logic [7:0]        start_fine,
  input  logic [7:0]        kp,
  input  logic [3:0]        ki_shift,
  input  logic [3:0]        lock_bound,
  input  logic [3:0]        eye_bound,
  input  logic signed [5:0] vote,
  input  logic              vote_up,
  input  logic              vote_down,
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
    .clk(clk250), .rst_n(rst_n), .d({run, hold, eye_check}), .q({run_sync, hold_sync, eye_check_sync}));

  // Integral path. The integral only moves on word_enable, so its next values
  // and clamp flags are registered on the cycle between and are ready for it.
  localparam logic signed [19:0] INTEGRAL_MAX = 20'sd262143;   // code 255 and all fraction bits

  logic signed [19:0] integral, integral_up, integral_down;
  logic signed [19:0] step;
  logic [7:0]         integral_code;
  logic               at_top, at_bottom, clamped;

  assign step = 20'sd1 <<< (10 - ki_shift);
  assign integral_code = 8'(integral >>> 10);

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      integral_up <= '0;
      integral_down <= '0;
      at_top <= 1'b0;
      at_bottom <= 1'b1;
    end else begin
      integral_up <= integral + step;
      integral_down <= integral - step;
      at_top <= integral > INTEGRAL_MAX - step;
      at_bottom <= integral < step;
    end
  end

  // votes pushing the integral path past code 0 or 255
  assign clamped = active && !hold_sync && ((vote > 0 && at_top) || (vote < 0 && at_bottom));

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      integral <= '0;
    end else if (word_enable) begin
      if (!run_sync) begin
        active <= 1'b0;
      end else if (!active) begin
        active <= 1'b1;
        integral <= {2'b00, start_fine, 10'h200};
      end else if (!hold_sync && vote > 0) begin
        integral <= at_top ? INTEGRAL_MAX : integral_up;
      end else if (!hold_sync && vote < 0) begin
        integral <= at_bottom ? 20'sd0 : integral_down;
      end
    end
  end

  // Proportional path and noise shaper. The word's vote sign arrives late
  // from the gearbox, so the integral plus or minus the proportional offset is
  // registered beforehand, and the sign only selects which sum takes the
  // residue. Those sums trail the integral by a cycle, so the shaper starts a
  // cycle after the loop does.
  logic signed [20:0] proportional, base_up, base_down, base_still;
  logic signed [20:0] sum_up, sum_down, sum_still;
  logic [9:0]         residue;
  logic               shaping;

  function automatic logic [7:0] clamp_code(input logic signed [20:0] value);
    return value[20] ? 8'd0 : |value[19:18] ? 8'd255 : value[17:10];
  endfunction

  assign proportional = 21'(kp) <<< 7;

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      base_up <= '0;
      base_down <= '0;
      base_still <= '0;
      shaping <= 1'b0;
    end else begin
      shaping <= active;
      base_up <= 21'(integral) + proportional;
      base_down <= 21'(integral) - proportional;
      base_still <= 21'(integral);
    end
  end

  assign sum_up = base_up + 21'(residue);
  assign sum_down = base_down + 21'(residue);
  assign sum_still = base_still + 21'(residue);

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      fine <= 8'd128;
    end else if (!shaping) begin
      residue <= '0;
      fine <= start_fine;
    end else if (hold_sync) begin
      fine <= integral_code;
    end else if (vote_up) begin
      residue <= sum_up[9:0];
      fine <= clamp_code(sum_up);
    end else if (vote_down) begin
      residue <= sum_down[9:0];
      fine <= clamp_code(sum_down);
    end else begin
      residue <= sum_still[9:0];
      fine <= clamp_code(sum_still);
    end
  end

  // Lock detector. A window's totals are registered at its end, their bounds
  // on the next pair and the compares on the one after, and the verdict
  // lands three pairs after the window closed.
  logic [5:0]         window_cycles;
  logic [10:0]        sum_crossings, sum_invalid;
  logic signed [11:0] sum_vote;
  logic [7:0]         integral_last;
  logic [1:0]         good_streak;
  logic [2:0]         bad_streak;
  logic [1:0]         rail_quiet;
  logic               sum_clamped;

  logic [10:0]        total_crossings, total_invalid;
  logic signed [11:0] total_vote;
  logic               window_end;

  logic               closed, bounded, judged;
  logic signed [11:0] window_vote;
  logic               window_clamped, window_still;
  logic [11:0]        vote_magnitude;
  logic [14:0]        clean_limit, eye_limit, invalid_scaled;
  logic               still, balanced, enough, clean, eye_clean, in_range, holding, good;

  always_comb begin
    total_crossings = sum_crossings + 11'(crossings);
    total_invalid = sum_invalid + 11'(invalid);
    total_vote = sum_vote + 12'(vote);
    in_range = !(sum_clamped || clamped);
    window_end = window_cycles == 6'(WINDOW - 1);

    // Balanced votes and a still integral path are needed to declare lock
    // but not to keep it, because tracking sinusoidal jitter unbalances the
    // votes and moves the integral path too. A ring that cannot reach the
    // data rate slips cycles with the integral path pinned at a rail, where
    // the votes still balance now and then, so one clamped step keeps a
    // window from declaring or keeping lock.
    holding = enough && !window_clamped && (eye_check_sync ? eye_clean : clean);
    good = holding && (locked || (balanced && window_still));
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      eye_check_last <= 1'b0;
      window_cycles <= '0;
      sum_crossings <= '0;
      sum_invalid <= '0;
      sum_vote <= '0;
      integral_last <= '0;
      good_streak <= '0;
      bad_streak <= '0;
      rail_quiet <= '0;
      sum_clamped <= 1'b0;
      locked <= 1'b0;
      no_data <= 1'b0;
      eye_bad <= 1'b0;
      railed <= 1'b0;
      window_crossings <= '0;
      window_invalid <= '0;
      closed <= 1'b0;
      bounded <= 1'b0;
      judged <= 1'b0;
      window_vote <= '0;
      window_clamped <= 1'b0;
      window_still <= 1'b0;
      vote_magnitude <= '0;
      clean_limit <= '0;
      eye_limit <= '0;
      invalid_scaled <= '0;
      still <= 1'b0;
      balanced <= 1'b0;
      enough <= 1'b0;
      clean <= 1'b0;
      eye_clean <= 1'b0;
    end else if (word_enable) begin
      eye_check_last <= eye_check_sync;

      // bounds of the closed window
      bounded <= closed;
      vote_magnitude <= window_vote < 0 ? 12'(-window_vote) : 12'(window_vote);
      clean_limit <= 15'(window_crossings) * 15'(lock_bound);
      eye_limit <= 15'(window_crossings) * 15'(eye_bound);
      invalid_scaled <= {window_invalid, 4'b0000};
      window_still <= still;

      // compares
      judged <= bounded;
      balanced <= {vote_magnitude, 2'b00} <= 14'(window_crossings);
      enough <= window_crossings >= 11'(FLOOR);
      clean <= invalid_scaled <= clean_limit;
      eye_clean <= invalid_scaled <= eye_limit;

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
        closed <= 1'b0;
        bounded <= 1'b0;
        judged <= 1'b0;
        if (!active) begin
          no_data <= 1'b0;
          eye_bad <= 1'b0;
          railed <= 1'b0;
          rail_quiet <= '0;
        end
      end else begin
        closed <= window_end;
        if (window_end) begin
          window_cycles <= '0;
          sum_crossings <= '0;
          sum_invalid <= '0;
          sum_vote <= '0;
          integral_last <= integral_code;
          sum_clamped <= 1'b0;
          window_crossings <= total_crossings;
          window_invalid <= total_invalid;
          window_vote <= total_vote;
          window_clamped <= !in_range;
          still <= (integral_code > integral_last ? integral_code - integral_last
                                                  : integral_last - integral_code) <= 8'd1;
        end else begin
          window_cycles <= window_cycles + 1'b1;
          sum_crossings <= total_crossings;
          sum_invalid <= total_invalid;
          sum_vote <= total_vote;
          sum_clamped <= !in_range;
        end

        if (judged) begin
          no_data <= !enough;
          eye_bad <= enough && !(eye_check_sync ? eye_clean : clean);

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
    end
  end

endmodule

// Counter frequency detector for the ring, run from the reference clock.
// Both edges of clk250 are counted by Gray counters (edge_counter), and the band is found by
// successive approximation in 0.256 us windows. The fine search measures the
// LSB from 1 us windows at codes 0 and 255, jumps to the code they predict and
// then counts one unbroken 10 us span, jumping again at its middle by what the
// first 4 us measured. The whole span, less the known effect of that jump, sets
// the last trim, so the hand-over carries the quantisation of 10 us.
module freq_detector (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clk250,
  input  logic               follow,
  input  logic               restart,
  input  logic               band_go,
  input  logic               fine_go,
  input  logic               band_fixed,
  input  logic [3:0]         start_band,
  input  logic [7:0]         start_fine,
  output logic [3:0]         band,
  output logic [7:0]         fine,
  output logic               band_done,
  output logic               fine_done,
  output logic               no_clock,
  output logic               fine_range,
  output logic               clock_ok,
  output logic               monitor_done,
  output logic               too_fast,
  output logic [15:0]        lsb_ppm,
  output logic [7:0]         kp,
  output logic signed [15:0] error_ppm,
  output logic [15:0]        window_count
);

  // Windows in reference cycles (clk250 at 250 MHz gives 4 edges a cycle)
  localparam int SETTLE = 8;
  localparam int BAND_WINDOW = 32;
  localparam int BAND_TARGET = 128;
  localparam int MONITOR_WINDOW = 32;

  // The mission clock's bound of 540 MHz of ring is 138.2 edges a monitor
  // window. A window counts the edges it holds rounded either way, so 138 is
  // always reached from 539.1 MHz and can be reached from 535.2 MHz.
  localparam int TOO_FAST_EDGES = 138;

  // Fine counts are scaled to the 10 us span, where the target is 5000
  // counts and one count is 200 ppm.
  localparam int END_WINDOW = 125;
  localparam int END_SCALE = 10;
  localparam int SPAN = 1250;
  localparam int SPAN_TARGET = 4 * SPAN;
  localparam int PROBE = 500;
  localparam int HALF = 625;

  // Codes kept clear of the ends of the range at the band's choice
  localparam int EDGE_MARGIN = 16;

  // A new code reaches cycle_edges through the Gray synchroniser and the
  // difference register 3 cycles late, so the mid-span jump is made that
  // much early to split the counts at the half.
  localparam int COUNT_DELAY = 3;

  // The second half alone resolves 400 ppm a count. Six counts off fails the
  // search, which never happens within 2000 ppm and always from 2800 ppm.
  localparam int CHECK_TARGET = 4 * (SPAN - HALF);
  localparam int CHECK_BOUND = 6;

  // Fine LSB in span counts per code, times 256 (one unit is 0.78 ppm)
  localparam logic [9:0] LSB_NOMINAL = 10'd352;   // 275 ppm
  localparam logic [9:0] LSB_LOWEST = 10'd128;    // 100 ppm
  localparam logic [9:0] LSB_HIGHEST = 10'd896;   // 700 ppm

  // Kp in eighths of an LSB, the smallest with Kp x LSB of at least 860 ppm.
  // With 550 ppm the ring's measured jitter took the 1 MHz tolerance down to 0.2 UIpp at tt.
  localparam int KP_RULE = 8806;                  // 8 x 860 ppm in LSB units
  localparam logic [7:0] KP_LOWEST = 8'd8;
  localparam logic [7:0] KP_HIGHEST = 8'd36;      // 4.5 LSB holds the rule down to a 191 ppm LSB

  // Edges seen in each reference cycle
  logic [4:0] rise_gray, fall_gray;
  logic [4:0] rise_sync, fall_sync;
  logic [4:0] rise_binary, fall_binary;
  logic [4:0] rise_last, fall_last;
  logic [3:0] cycle_edges;

  // The counters' reset synchroniser is released from a register of its own,
  // because rst_n's tree over the whole reference side is too slow for it.
  logic count_release;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      count_release <= 1'b0;
    else
      count_release <= 1'b1;
  end

  edge_counter edge_counter (.clk250(clk250), .rst_n(count_release), .rise_gray(rise_gray), .fall_gray(fall_gray));

  synchronizer #(.WIDTH(10)) gray_sync (
    .clk(ref_clk), .rst_n(rst_n), .d({rise_gray, fall_gray}), .q({rise_sync, fall_sync}));

  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int i = 3; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign rise_binary = gray_to_binary(rise_sync);
  assign fall_binary = gray_to_binary(fall_sync);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_last <= '0;
      fall_last <= '0;
      cycle_edges <= '0;
    end else begin
      rise_last <= rise_binary;
      fall_last <= fall_binary;
      cycle_edges <= 4'(rise_binary - rise_last) + 4'(fall_binary - fall_last);
    end
  end

  // Clock monitor
  logic [4:0]  monitor_cycles;
  logic [13:0] monitor_edges;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      monitor_cycles <= '0;
      monitor_edges <= '0;
      clock_ok <= 1'b0;
      monitor_done <= 1'b0;
      too_fast <= 1'b0;
    end else begin
      monitor_cycles <= monitor_cycles + 1'b1;
      monitor_done <= monitor_cycles == 5'(MONITOR_WINDOW - 1);
      if (monitor_cycles == 5'(MONITOR_WINDOW - 1)) begin
        clock_ok <= monitor_edges + 14'(cycle_edges) >= 14'(BAND_TARGET / 4);
        too_fast <= monitor_edges + 14'(cycle_edges) >= 14'(TOO_FAST_EDGES);
        monitor_edges <= '0;
      end else begin
        monitor_edges <= monitor_edges + 14'(cycle_edges);
      end
    end
  end

  // Span counter, free of the search steps so that no edge is lost
  logic        span_start, span_running;
  logic [10:0] span_timer;
  logic [14:0] span_count;
  logic signed [15:0] probe_offset;    // span count less the probe's target
  logic signed [15:0] check_error;     // second half's count less its target

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      span_running <= 1'b0;
      span_timer <= '0;
      span_count <= '0;
    end else if (restart) begin
      span_running <= 1'b0;
    end else if (span_start) begin
      span_running <= 1'b1;
      span_timer <= '0;
      span_count <= '0;
    end else if (span_running) begin
      span_count <= span_count + 15'(cycle_edges);
      span_timer <= span_timer + 1'b1;
      if (span_timer == 11'(SPAN - 1))
        span_running <= 1'b0;
    end
  end

  // The probe and check counts are read only at the probe and at SPAN_END of
  // a span that ran unbroken, so they skip the restart's priority.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      probe_offset <= '0;
      check_error <= '0;
    end else begin
      if (span_start)
        probe_offset <= -16'(4 * PROBE);
      else if (span_running)
        probe_offset <= probe_offset + 16'(cycle_edges);

      if (span_running)
        check_error <= (span_timer == 11'(HALF) ? -16'(CHECK_TARGET) : check_error) + 16'(cycle_edges);
    end
  end

  // Search
  typedef enum logic [4:0] {
    IDLE, SETTLE_WAIT, COUNT, BAND_MEASURE, BAND_STEP, SCALE, COMPARE, FINE_STEP, DIVIDE, LSB_UPDATE, JUMP, JUMP_HIGH, TARGET,
    APPLY, SPAN_WAIT, SPAN_END, KP_UPDATE
  } step_t;

  typedef enum logic [2:0] {
    BAND_SAR, BAND_UPPER, BAND_LOWER, FINE_LOW, FINE_HIGH, FINE_PROBE, FINE_SPAN
  } phase_t;

  typedef enum logic [1:0] {FOR_LSB, FOR_JUMP, FOR_KP} purpose_t;

  step_t    step;
  phase_t   phase;
  purpose_t purpose;

  logic [9:0]  timer;
  logic [9:0]  window;
  logic [13:0] count;
  logic [1:0]  bit_index;
  logic [3:0]  band_best;
  logic        lower_known;
  logic [13:0] lower_distance, upper_distance, count_distance;
  logic        band_floor, band_within;
  logic        nearer_than_lower, farther_than_upper;
  logic        band_moved;

  logic signed [15:0] low_scaled;
  logic signed [24:0] error;          // span counts, times 256
  logic signed [8:0]  span_jump;
  logic [9:0]         lsb;

  // Sequential divider: quotient = dividend / divisor
  logic [23:0] dividend, quotient;
  logic [9:0]  remainder;
  logic [10:0] remainder_next;
  logic [9:0]  remainder_less;
  logic        remainder_short;
  logic [9:0]  divisor;
  logic [4:0]  divide_bit;
  logic        divide_negative;
  logic        jump_carry;

  // |error| + lsb / 2 is added six bits at a time over JUMP and JUMP_HIGH,
  // and the top twelve bits are taken as they are or from their increment,
  // prepared in JUMP.
  logic [11:0] jump_high, jump_high_next;
  logic [5:0]  jump_middle, jump_middle_magnitude;
  logic        jump_middle_carry;

  assign {jump_middle_carry, jump_middle} = {1'b0, jump_middle_magnitude} + 7'(lsb[9:7]) + 7'(jump_carry);

  // The dividend shifts out its top bit and the quotient shifts in, so no
  // step selects a bit by its index.
  assign remainder_next = {remainder, dividend[23]};
  // The remainder stays under the divisor, so the difference lies within
  // +-1023 and its top bit is the borrow.
  assign {remainder_short, remainder_less} = remainder_next - {1'b0, divisor};

  // end window's count on the span's scale, and its error
  // registered in SCALE and COMPARE, ahead of FINE_STEP
  logic signed [15:0] scaled, scaled_error, scaled_rise;
  logic               too_few, rising;

  // errors of the probe, scaled by 2.5 to the span, and of the whole span
  // less the first half's offset from the mid-span jump
  logic signed [24:0] probe_error, span_error, jump_offset;
  logic               check_failed;
  logic signed [15:0] probe_scaled;
  assign probe_scaled = probe_offset + (probe_offset <<< 2);
  assign probe_error = {{2{probe_scaled[15]}}, probe_scaled, 7'd0};

  // The span's error and check are registered from the counts on every
  // cycle. The counts stop a cycle before SPAN_END reads them, and the jump's
  // offset settles long before.
  logic signed [16:0] span_base, span_error_high;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      span_base <= '0;
      span_error_high <= '0;
      check_failed <= 1'b0;
    end else begin
      span_base <= jump_offset[24:8] - 17'(SPAN_TARGET);
      span_error_high <= 17'(span_count) + span_base;
      check_failed <= check_error >= 16'sd0 ? check_error >= 16'(CHECK_BOUND)
                                            : -check_error >= 16'(CHECK_BOUND);
    end
  end

  assign span_error = {span_error_high, jump_offset[7:0]};

  // fine code after the jump, before clamping, registered in TARGET from a
  // copy of fine, which holds through the divide
  logic signed [24:0] target;
  logic [7:0]         fine_held;
  logic signed [10:0] target_near, target_up, target_down, quotient_near;
  logic [7:0]         clamped;

  assign quotient_near = $signed({2'b00, quotient[8:0]});
  assign target_up = $signed({3'b000, fine_held}) + quotient_near;
  assign target_down = $signed({3'b000, fine_held}) - quotient_near;
  assign target_near = divide_negative ? target_up : target_down;
  assign clamped = target < 0 ? 8'd0 : target > 255 ? 8'd255 : 8'(target);

  // The mid-span jump's share of the span is ready long before the span ends,
  // so it is multiplied one bit of the LSB a cycle and refreshed every 12
  // cycles. The jump itself is taken from fine a cycle after the jump.
  logic [7:0]         jump_from, jump_to;
  logic [9:0]         lsb_held;
  logic [3:0]         multiply_step;
  logic [9:0]         multiply_lsb, multiply_low;
  logic signed [8:0]  multiply_jump;
  logic signed [10:0] multiply_high, multiply_sum;
  logic [11:0]        lsb_triple;
  logic [15:0]        lsb_scaled;

  assign multiply_sum = multiply_high + (multiply_lsb[0] ? 11'(multiply_jump) : 11'sd0);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      jump_to <= '0;
      fine_held <= '0;
      lsb_held <= '0;
      span_jump <= '0;
      multiply_step <= '0;
      multiply_lsb <= '0;
      multiply_jump <= '0;
      multiply_high <= '0;
      multiply_low <= '0;
      jump_offset <= '0;
      lsb_triple <= '0;
      lsb_scaled <= '0;
      target <= '0;
    end else begin
      jump_to <= fine;
      span_jump <= 9'(jump_to) - 9'(jump_from);
      fine_held <= fine;
      lsb_held <= lsb;

      multiply_step <= multiply_step == 4'd11 ? 4'd0 : multiply_step + 1'b1;
      if (multiply_step == 4'd0) begin
        multiply_lsb <= lsb;
        multiply_jump <= span_jump;
        multiply_high <= '0;
        multiply_low <= '0;
      end else if (multiply_step <= 4'd10) begin
        multiply_lsb <= multiply_lsb >> 1;
        multiply_high <= multiply_sum >>> 1;
        multiply_low <= {multiply_sum[0], multiply_low[9:1]};
      end else begin
        jump_offset <= 25'($signed({multiply_high, multiply_low}) >>> 1);
      end

      // LSB in ppm, x 25 / 32
      lsb_triple <= 12'(lsb_held) + 12'({lsb_held, 1'b0});
      lsb_scaled <= 16'(({5'd0, lsb_triple, 3'd0} + 20'(lsb_held)) >> 5);

      // a quotient of 512 or more puts the target outside 0 to 255 either way
      if (|quotient[23:9])
        target <= divide_negative ? 25'sd1023 : -25'sd1024;
      else
        target <= 25'(target_near);
    end
  end

  // FINE_ERROR is error x 25 / 32, saturated to 16 bits. It is worked out
  // bit-serially from a copy of error, least significant bit first
  // (x 25 = x 1 + x 8 + x 16), and lands 31 cycles after error.
  logic               ppm_pending, ppm_running, ppm_outside, ppm_sign;
  logic signed [29:0] ppm_bits;
  logic [4:0]         ppm_count;
  logic [3:0]         ppm_history;
  logic [1:0]         ppm_carry;
  logic [2:0]         ppm_sum;
  logic [15:0]        ppm_value;

  assign ppm_sum = 3'(ppm_bits[0]) + 3'(ppm_history[2]) + 3'(ppm_history[3]) + 3'(ppm_carry);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ppm_running <= 1'b0;
      ppm_outside <= 1'b0;
      ppm_sign <= 1'b0;
      ppm_bits <= '0;
      ppm_count <= '0;
      ppm_history <= '0;
      ppm_carry <= '0;
      ppm_value <= '0;
      error_ppm <= '0;
    end else if (ppm_pending) begin
      ppm_running <= 1'b1;
      ppm_outside <= 1'b0;
      ppm_bits <= 30'(error);
      ppm_count <= '0;
      ppm_history <= '0;
      ppm_carry <= '0;
    end else if (ppm_running) begin
      ppm_bits <= ppm_bits >>> 1;
      ppm_history <= {ppm_history[2:0], ppm_bits[0]};
      ppm_carry <= ppm_sum[2:1];
      ppm_count <= ppm_count + 1'b1;

      // product bits 5 to 20 are the result, and the bits above must all match bit 20
      if (ppm_count >= 5'd5 && ppm_count <= 5'd20)
        ppm_value <= {ppm_sum[0], ppm_value[15:1]};
      if (ppm_count > 5'd20 && ppm_sum[0] != ppm_value[15])
        ppm_outside <= 1'b1;
      if (ppm_count == 5'd29)
        ppm_sign <= ppm_sum[0];

      if (ppm_count == 5'd30) begin
        ppm_running <= 1'b0;
        if (ppm_outside)
          error_ppm <= ppm_sign ? -16'sd32767 : 16'sd32767;
        else if (ppm_value == 16'h8000)
          error_ppm <= -16'sd32767;
        else
          error_ppm <= ppm_value;
      end
    end
  end

  // A count is nearer the target than a stored distance when it lies strictly
  // between the target less and plus that distance, so the band step's
  // compares are bounds registered long before the next window. A band
  // window holds at most 32 x 15 counts, so the bounds are clipped to ten bits.
  logic [9:0] lower_lowest, lower_highest, upper_lowest, upper_highest;

  function automatic logic [9:0] below(input logic [13:0] value, input logic [13:0] distance);
    return distance >= value ? 10'd0 : 10'(value - distance);
  endfunction

  function automatic logic [9:0] above(input logic [13:0] value, input logic [13:0] distance);
    return distance >= 14'd1023 - value ? 10'd1023 : 10'(value + distance);
  endfunction

  // The compares are trees over bit pairs with every level kept. A plain compare,
  // or a tree that synthesis may restructure, maps to a ripple of majority
  // gates, 0.85 ns a bit at the slow library.
  logic under_lower, over_lower, under_upper, over_upper, scaled_above;

  less_tree #(.WIDTH(10)) under_lower_compare (.a(count[9:0]), .b(lower_lowest), .less(under_lower));
  less_tree #(.WIDTH(10)) over_lower_compare (.a(lower_highest), .b(count[9:0]), .less(over_lower));
  less_tree #(.WIDTH(10)) under_upper_compare (.a(count[9:0]), .b(upper_lowest), .less(under_upper));
  less_tree #(.WIDTH(10)) over_upper_compare (.a(upper_highest), .b(count[9:0]), .less(over_upper));
  less_tree #(.WIDTH(16)) rising_compare (.a(low_scaled ^ 16'h8000), .b(scaled ^ 16'h8000), .less(scaled_above));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lower_lowest <= '0;
      lower_highest <= '0;
      upper_lowest <= '0;
      upper_highest <= '0;
    end else begin
      lower_lowest <= below(14'(BAND_TARGET + 1), lower_distance);
      lower_highest <= above(14'(BAND_TARGET - 1), lower_distance);
      upper_lowest <= below(14'(BAND_TARGET), upper_distance);
      upper_highest <= above(14'(BAND_TARGET), upper_distance);
    end
  end

  function automatic logic [13:0] distance(input logic [13:0] value);
    return value > 14'(BAND_TARGET) ? value - 14'(BAND_TARGET) : 14'(BAND_TARGET) - value;
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      phase <= BAND_SAR;
      purpose <= FOR_JUMP;
      band <= 4'd8;
      fine <= 8'd128;
      band_done <= 1'b0;
      fine_done <= 1'b0;
      no_clock <= 1'b0;
      fine_range <= 1'b0;
      lsb_ppm <= '0;
      kp <= 8'd16;
      ppm_pending <= 1'b0;
      window_count <= '0;
      span_start <= 1'b0;
      timer <= '0;
      window <= '0;
      count <= '0;
      bit_index <= '0;
      band_best <= '0;
      lower_known <= 1'b0;
      band_moved <= 1'b0;
      lower_distance <= '0;
      upper_distance <= '0;
      count_distance <= '0;
      band_floor <= 1'b0;
      band_within <= 1'b0;
      low_scaled <= '0;
      scaled <= '0;
      scaled_error <= '0;
      scaled_rise <= '0;
      too_few <= 1'b0;
      rising <= 1'b0;
      error <= '0;
      lsb <= LSB_NOMINAL;
      dividend <= '0;
      quotient <= '0;
      remainder <= '0;
      divisor <= '0;
      divide_bit <= '0;
      divide_negative <= 1'b0;
      jump_carry <= 1'b0;
      jump_high <= '0;
      jump_high_next <= '0;
      jump_middle_magnitude <= '0;
      jump_from <= '0;
      nearer_than_lower <= 1'b0;
      farther_than_upper <= 1'b0;
    end else begin
      band_done <= 1'b0;
      fine_done <= 1'b0;
      span_start <= 1'b0;
      ppm_pending <= 1'b0;

      case (step)
        IDLE: begin
          if (follow) begin
            band <= start_band;
            fine <= start_fine;
          end
          if (band_go) begin
            phase <= BAND_SAR;
            bit_index <= 2'd3;
            band_best <= '0;
            band <= 4'd8;
            lower_known <= 1'b0;
            no_clock <= 1'b0;
            fine_range <= 1'b0;
            window <= 10'(BAND_WINDOW);
            timer <= '0;
            step <= SETTLE_WAIT;
          end else if (fine_go) begin
            phase <= FINE_LOW;
            fine <= 8'd0;
            lsb <= LSB_NOMINAL;
            band_moved <= 1'b0;
            no_clock <= 1'b0;
            fine_range <= 1'b0;
            window <= 10'(END_WINDOW);
            timer <= '0;
            step <= SETTLE_WAIT;
          end
        end

        SETTLE_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE - 1)) begin
            timer <= '0;
            count <= '0;
            if (phase == FINE_PROBE) begin
              span_start <= 1'b1;
              step <= SPAN_WAIT;
            end else begin
              step <= COUNT;
            end
          end
        end

        COUNT: begin
          count <= count + 14'(cycle_edges);
          timer <= timer + 1'b1;
          if (timer == window - 1'b1) begin
            if (phase == BAND_SAR || phase == BAND_UPPER || phase == BAND_LOWER)
              step <= BAND_MEASURE;
            else
              step <= SCALE;
          end
        end

        // the band window's compares, registered ahead of BAND_STEP
        BAND_MEASURE: begin
          band_floor <= count < 14'(BAND_TARGET / 4);
          band_within <= count <= 14'(BAND_TARGET);
          count_distance <= distance(count);
          nearer_than_lower <= !under_lower && !over_lower;
          farther_than_upper <= under_upper || over_upper;
          step <= BAND_STEP;
        end

        BAND_STEP: begin
          window_count <= 16'(count);
          timer <= '0;
          step <= SETTLE_WAIT;
          if (band_floor) begin
            no_clock <= 1'b1;
            step <= IDLE;
          end else begin
            case (phase)
              BAND_SAR: begin
                if (band_within) begin
                  band_best <= band;
                  lower_known <= 1'b1;
                  lower_distance <= count_distance;
                end
                if (bit_index != 0) begin
                  bit_index <= bit_index - 1'b1;
                  band <= (band_within ? band : band_best) | (4'd1 << (bit_index - 1'b1));
                end else if ((band_within ? band : band_best) != 4'd15) begin
                  phase <= BAND_UPPER;
                  band <= (band_within ? band : band_best) + 1'b1;
                end else begin
                  band <= 4'd15;
                  band_done <= 1'b1;
                  step <= IDLE;
                end
              end

              BAND_UPPER: begin
                upper_distance <= count_distance;
                if (lower_known) begin
                  band <= nearer_than_lower ? band : band_best;
                  band_done <= 1'b1;
                  step <= IDLE;
                end else begin
                  phase <= BAND_LOWER;
                  band <= band_best;
                end
              end

              default: begin
                band <= farther_than_upper ? band + 1'b1 : band;
                band_done <= 1'b1;
                step <= IDLE;
              end
            endcase
          end
        end

        // windows at codes 0 and 255
        SCALE: begin
          scaled <= 16'(count) * 16'(END_SCALE);
          step <= COMPARE;
        end

        COMPARE: begin
          scaled_error <= scaled - 16'(SPAN_TARGET);
          scaled_rise <= scaled - low_scaled;
          too_few <= scaled < 16'(SPAN_TARGET / 4);
          rising <= scaled_above;
          step <= FINE_STEP;
        end

        FINE_STEP: begin
          window_count <= 16'(count);
          error <= 25'(scaled_error) * 25'sd256;
          ppm_pending <= 1'b1;
          timer <= '0;
          if (too_few) begin
            no_clock <= 1'b1;
            step <= IDLE;
          end else if (phase == FINE_LOW) begin
            low_scaled <= scaled;
            fine <= 8'd255;
            phase <= FINE_HIGH;
            step <= SETTLE_WAIT;
          end else begin
            if (rising) begin
              dividend <= 24'(scaled_rise) * 24'd256 + 24'd127;
              divisor <= 10'd255;
              divide_negative <= 1'b0;
              purpose <= FOR_LSB;
              remainder <= '0;
              divide_bit <= 5'd23;
              step <= DIVIDE;
            end else begin
              step <= JUMP;
            end
          end
        end

        // A measured LSB outside 100 to 700 ppm is dropped and the nominal one stays
        LSB_UPDATE: begin
          if (quotient >= 24'(LSB_LOWEST) && quotient <= 24'(LSB_HIGHEST))
            lsb <= 10'(quotient);
          step <= JUMP;
        end

        // set up the jump by error over LSB, rounded
        // |error| as the one's complement plus one
        JUMP: begin
          {jump_carry, dividend[5:0]} <= {1'b0, error < 0 ? ~error[5:0] : error[5:0]} + 7'(lsb[6:1]) + 7'(error < 0);
          jump_middle_magnitude <= error < 0 ? ~error[11:6] : error[11:6];
          jump_high <= error < 0 ? ~error[23:12] : error[23:12];
          jump_high_next <= (error < 0 ? ~error[23:12] : error[23:12]) + 1'b1;
          divisor <= lsb;
          divide_negative <= error < 0;
          purpose <= FOR_JUMP;
          remainder <= '0;
          divide_bit <= 5'd23;
          step <= JUMP_HIGH;
        end

        JUMP_HIGH: begin
          dividend[11:6] <= jump_middle;
          dividend[23:12] <= jump_middle_carry ? jump_high_next : jump_high;
          step <= DIVIDE;
        end

        DIVIDE: begin
          dividend <= dividend << 1;
          if (!remainder_short) begin
            remainder <= remainder_less;
            quotient <= {quotient[22:0], 1'b1};
          end else begin
            remainder <= 10'(remainder_next);
            quotient <= {quotient[22:0], 1'b0};
          end
          divide_bit <= divide_bit - 1'b1;
          if (divide_bit == 0) begin
            case (purpose)
              FOR_LSB:  step <= LSB_UPDATE;
              FOR_JUMP: step <= TARGET;
              default:  step <= KP_UPDATE;
            endcase
          end
        end

        TARGET: step <= APPLY;

        APPLY: begin
          case (phase)
            // The band windows resolve only 7800 ppm, so near the edge of a
            // band's reach the search may have picked the wrong neighbour.
            // When the end windows put 500 MHz within 16 codes of an end of
            // the range or beyond it, the search moves once to the band on
            // that side and starts again, which leaves the loop its headroom.
            FINE_HIGH: begin
              timer <= '0;
              step <= SETTLE_WAIT;
              if (!band_fixed && !band_moved && target > 25'(255 - EDGE_MARGIN) && band != 4'd15) begin
                band <= band + 1'b1;
                band_moved <= 1'b1;
                fine <= 8'd0;
                lsb <= LSB_NOMINAL;
                phase <= FINE_LOW;
              end else if (!band_fixed && !band_moved && target < 25'(EDGE_MARGIN) && band != 4'd0) begin
                band <= band - 1'b1;
                band_moved <= 1'b1;
                fine <= 8'd0;
                lsb <= LSB_NOMINAL;
                phase <= FINE_LOW;
              end else begin
                fine <= clamped;
                phase <= FINE_PROBE;
              end
            end

            FINE_PROBE: begin
              if (!span_running || span_timer >= 11'(HALF - COUNT_DELAY - 1)) begin
                fine <= clamped;
                jump_from <= fine;
                phase <= FINE_SPAN;
                step <= SPAN_WAIT;
              end
            end

            default: begin
              if (target < 0 || target > 255) begin
                fine_range <= 1'b1;
                step <= IDLE;
              end else begin
                fine <= clamped;
                lsb_ppm <= lsb_scaled;
                dividend <= 24'(KP_RULE);
                divisor <= lsb;
                purpose <= FOR_KP;
                remainder <= '0;
                divide_bit <= 5'd23;
                step <= DIVIDE;
              end
            end
          endcase
        end

        SPAN_WAIT: begin
          if (phase == FINE_PROBE && span_running && span_timer == 11'(PROBE)) begin
            window_count <= 16'(span_count);
            error <= probe_error;
            ppm_pending <= 1'b1;
            step <= JUMP;
          end else if (phase == FINE_SPAN && !span_running) begin
            step <= SPAN_END;
          end
        end

        // the second half alone checks the search, then the whole span sets the trim
        SPAN_END: begin
          window_count <= 16'(span_count);
          error <= span_error;
          ppm_pending <= 1'b1;
          if (check_failed) begin
            fine_range <= 1'b1;
            step <= IDLE;
          end else begin
            step <= JUMP;
          end
        end

        KP_UPDATE: begin
          if (quotient + 24'(remainder != 0) < 24'(KP_LOWEST))
            kp <= KP_LOWEST;
          else if (quotient + 24'(remainder != 0) > 24'(KP_HIGHEST))
            kp <= KP_HIGHEST;
          else
            kp <= 8'(quotient + 24'(remainder != 0));
          fine_done <= 1'b1;
          step <= IDLE;
        end

        default: step <= IDLE;
      endcase

      // A training stops any search and clears its flags, whatever the state.
      if (restart) begin
        step <= IDLE;
        no_clock <= 1'b0;
        fine_range <= 1'b0;
      end
    end
  end

endmodule

// Unsigned a < b as a tree over bit pairs, each level kept through synthesis
module less_tree #(
  parameter int WIDTH = 16
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  output logic             less
);

  localparam int LEVELS = $clog2(WIDTH);
  localparam int SIZE = 1 << LEVELS;

  (* keep *) logic [SIZE-1:0] below [LEVELS+1];
  (* keep *) logic [SIZE-1:0] equal [LEVELS+1];

  logic [SIZE-1:0] a_wide, b_wide;

  assign a_wide = SIZE'(a);
  assign b_wide = SIZE'(b);
  assign below[0] = ~a_wide & b_wide;
  assign equal[0] = ~(a_wide ^ b_wide);

  for (genvar level = 0; level < LEVELS; level++) begin : levels
    for (genvar pair = 0; pair < SIZE >> (level + 1); pair++) begin : pairs
      assign below[level + 1][pair] = below[level][2 * pair + 1] | equal[level][2 * pair + 1] & below[level][2 * pair];
      assign equal[level + 1][pair] = equal[level][2 * pair + 1] & equal[level][2 * pair];
    end
    assign below[level + 1][SIZE-1:SIZE >> (level + 1)] = '0;
    assign equal[level + 1][SIZE-1:SIZE >> (level + 1)] = '0;
  end

  assign less = below[LEVELS][0];

endmodule

// Counter frequency detector for the ring, run from the reference clock.
// Both edges of clk250 are counted by Gray counters and summed in reference
// windows. The band is found by successive approximation in 0.256 us windows
// with the fine code at its start value. The fine search then jumps by the
// measured error over the fine LSB in windows of 1, 2 and 6 us, measuring
// the LSB between the first window's code and the later ones, and lands the
// ring within 500 ppm of twice the reference frequency. A last window of
// 1.2 us at the hand-over code catches a jump that missed by far.
module freq_detector (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               clk250,
  input  logic               follow,
  input  logic               band_go,
  input  logic               fine_go,
  input  logic [3:0]         start_band,
  input  logic [7:0]         start_fine,
  output logic [3:0]         band,
  output logic [7:0]         fine,
  output logic               band_done,
  output logic               fine_done,
  output logic               no_clock,
  output logic               fine_range,
  output logic               clock_ok,
  output logic [15:0]        lsb_ppm,
  output logic [2:0]         kp,
  output logic signed [15:0] error_ppm,
  output logic [15:0]        window_count
);

  // Window lengths in reference cycles and their target counts (clk250 at
  // 250 MHz gives 4 edges a reference cycle). Fine counts are scaled to the
  // 6 us window, where one count is 333 ppm.
  localparam int SETTLE = 8;
  localparam int BAND_WINDOW = 32;
  localparam int BAND_TARGET = 128;
  localparam int FINE_TARGET = 3000;
  localparam int MONITOR_WINDOW = 32;

  // The check window resolves 1667 ppm a count. Two counts off fails the
  // hand-over, which never happens within 1667 ppm and always from 3333 ppm.
  localparam int CHECK_WINDOW = 150;
  localparam int CHECK_TARGET = 4 * CHECK_WINDOW;
  localparam int CHECK_BOUND = 2;

  // Fine LSB in counts of the 6 us window per code, times 256
  localparam logic [9:0] LSB_NOMINAL = 10'd211;   // 275 ppm
  localparam logic [9:0] LSB_LOWEST = 10'd77;     // 100 ppm
  localparam logic [9:0] LSB_HIGHEST = 10'd538;   // 700 ppm
  localparam logic [9:0] LSB_KP2 = 10'd212;       // 2 LSB reach 550 ppm
  localparam logic [9:0] LSB_KP3 = 10'd141;       // 3 LSB reach 550 ppm

  // Edge counters on clk250
  logic       count_rst_n;
  logic [7:0] rise_count, fall_count;
  logic [7:0] rise_gray, fall_gray;

  synchronizer count_reset (.clk(clk250), .rst_n(rst_n), .d(1'b1), .q(count_rst_n));

  always_ff @(posedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      rise_count <= '0;
      rise_gray <= '0;
    end else begin
      rise_count <= rise_count + 1'b1;
      rise_gray <= (rise_count + 1'b1) ^ ((rise_count + 1'b1) >> 1);
    end
  end

  always_ff @(negedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      fall_count <= '0;
      fall_gray <= '0;
    end else begin
      fall_count <= fall_count + 1'b1;
      fall_gray <= (fall_count + 1'b1) ^ ((fall_count + 1'b1) >> 1);
    end
  end

  // Edges seen in each reference cycle
  logic [7:0] rise_sync, fall_sync;
  logic [7:0] rise_binary, fall_binary;
  logic [7:0] rise_last, fall_last;
  logic [3:0] cycle_edges;

  synchronizer #(.WIDTH(16)) gray_sync (
    .clk(ref_clk), .rst_n(rst_n), .d({rise_gray, fall_gray}), .q({rise_sync, fall_sync}));

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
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
    end else begin
      monitor_cycles <= monitor_cycles + 1'b1;
      if (monitor_cycles == 5'(MONITOR_WINDOW - 1)) begin
        clock_ok <= monitor_edges + 14'(cycle_edges) >= 14'(BAND_TARGET / 4);
        monitor_edges <= '0;
      end else begin
        monitor_edges <= monitor_edges + 14'(cycle_edges);
      end
    end
  end

  // Search
  typedef enum logic [3:0] {
    IDLE, SETTLE_WAIT, COUNT, BAND_STEP, FINE_STEP, DIVIDE, JUMP, LSB_UPDATE, DONE
  } step_t;

  typedef enum logic [2:0] {
    BAND_SAR, BAND_UPPER, BAND_LOWER, FINE_FIRST, FINE_SECOND, FINE_THIRD, FINE_CHECK
  } phase_t;

  step_t  step;
  phase_t phase;

  logic [9:0]  timer;
  logic [9:0]  window;
  logic [13:0] count;
  logic [1:0]  bit_index;
  logic [3:0]  band_best;
  logic        lower_known;
  logic [13:0] lower_count, upper_count;

  logic signed [15:0] error_counts;
  logic signed [15:0] first_scaled;
  logic [7:0]         first_fine;
  logic [9:0]         lsb;

  // Sequential divider: quotient = dividend / divisor
  logic [21:0] dividend, quotient;
  logic [9:0]  remainder;
  logic [10:0] remainder_next;
  logic [9:0]  divisor;
  logic [4:0]  divide_bit;
  logic        divide_negative;
  logic        divide_for_lsb;

  assign remainder_next = {remainder, dividend[divide_bit]};

  // scaled count and its error for the window just ended
  logic signed [15:0] scaled;
  always_comb begin
    case (phase)
      FINE_FIRST:  scaled = 16'(count) * 16'sd6;
      FINE_SECOND: scaled = 16'(count) * 16'sd3;
      default:     scaled = 16'(count);
    endcase
  end

  // distances between the first window and this one, and the error's size
  logic [15:0] scaled_span;
  logic [7:0]  code_span;
  logic [15:0] error_magnitude;
  always_comb begin
    scaled_span = scaled > first_scaled ? 16'(scaled - first_scaled) : 16'(first_scaled - scaled);
    code_span = fine > first_fine ? fine - first_fine : first_fine - fine;
    error_magnitude = error_counts < 0 ? 16'(-error_counts) : 16'(error_counts);
  end

  // fine code after the jump, before clamping
  logic signed [23:0] target;
  assign target = 24'(fine) + (divide_negative ? 24'(quotient) : -24'(quotient));

  // check window's error in its own counts
  logic signed [15:0] check_error;
  logic [15:0]        check_magnitude;
  assign check_error = 16'(count) - 16'(CHECK_TARGET);
  assign check_magnitude = check_error < 0 ? 16'(-check_error) : 16'(check_error);

  function automatic logic [13:0] distance(input logic [13:0] value);
    return value > 14'(BAND_TARGET) ? value - 14'(BAND_TARGET) : 14'(BAND_TARGET) - value;
  endfunction

  function automatic logic signed [15:0] saturate_ppm(input logic signed [31:0] value);
    if (value > 32'sd32767)
      return 16'sd32767;
    else if (value < -32'sd32767)
      return -16'sd32767;
    else
      return 16'(value);
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      phase <= BAND_SAR;
      band <= 4'd8;
      fine <= 8'd128;
      band_done <= 1'b0;
      fine_done <= 1'b0;
      no_clock <= 1'b0;
      fine_range <= 1'b0;
      lsb_ppm <= '0;
      kp <= 3'd2;
      error_ppm <= '0;
      window_count <= '0;
      timer <= '0;
      window <= '0;
      count <= '0;
      bit_index <= '0;
      band_best <= '0;
      lower_known <= 1'b0;
      lower_count <= '0;
      upper_count <= '0;
      error_counts <= '0;
      first_scaled <= '0;
      first_fine <= '0;
      lsb <= LSB_NOMINAL;
      dividend <= '0;
      quotient <= '0;
      remainder <= '0;
      divisor <= '0;
      divide_bit <= '0;
      divide_negative <= 1'b0;
      divide_for_lsb <= 1'b0;
    end else begin
      band_done <= 1'b0;
      fine_done <= 1'b0;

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
            phase <= FINE_FIRST;
            first_fine <= fine;
            lsb <= LSB_NOMINAL;
            no_clock <= 1'b0;
            fine_range <= 1'b0;
            window <= 10'd125;
            timer <= '0;
            step <= SETTLE_WAIT;
          end
        end

        SETTLE_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE - 1)) begin
            timer <= '0;
            count <= '0;
            step <= COUNT;
          end
        end

        COUNT: begin
          count <= count + 14'(cycle_edges);
          timer <= timer + 1'b1;
          if (timer == window - 1'b1) begin
            if (phase == BAND_SAR || phase == BAND_UPPER || phase == BAND_LOWER)
              step <= BAND_STEP;
            else
              step <= FINE_STEP;
          end
        end

        BAND_STEP: begin
          window_count <= 16'(count);
          timer <= '0;
          step <= SETTLE_WAIT;
          if (count < 14'(BAND_TARGET / 4)) begin
            no_clock <= 1'b1;
            step <= IDLE;
          end else begin
            case (phase)
              BAND_SAR: begin
                if (count <= 14'(BAND_TARGET)) begin
                  band_best <= band;
                  lower_known <= 1'b1;
                  lower_count <= count;
                end
                if (bit_index != 0) begin
                  bit_index <= bit_index - 1'b1;
                  band <= (count <= 14'(BAND_TARGET) ? band : band_best) | (4'd1 << (bit_index - 1'b1));
                end else if ((count <= 14'(BAND_TARGET) ? band : band_best) != 4'd15) begin
                  phase <= BAND_UPPER;
                  band <= (count <= 14'(BAND_TARGET) ? band : band_best) + 1'b1;
                end else begin
                  band <= 4'd15;
                  band_done <= 1'b1;
                  step <= IDLE;
                end
              end

              BAND_UPPER: begin
                upper_count <= count;
                if (lower_known) begin
                  band <= distance(count) < distance(lower_count) ? band : band_best;
                  band_done <= 1'b1;
                  step <= IDLE;
                end else begin
                  phase <= BAND_LOWER;
                  band <= band_best;
                end
              end

              default: begin
                band <= distance(upper_count) < distance(count) ? band + 1'b1 : band;
                band_done <= 1'b1;
                step <= IDLE;
              end
            endcase
          end
        end

        FINE_STEP: begin
          window_count <= 16'(count);
          error_counts <= scaled - 16'(FINE_TARGET);
          error_ppm <= saturate_ppm(32'(scaled - 16'(FINE_TARGET)) * 32'sd333);
          if (phase == FINE_CHECK) begin
            error_ppm <= saturate_ppm(32'(check_error) * 32'sd1667);
            if (count < 14'(CHECK_TARGET / 4))
              no_clock <= 1'b1;
            else if (check_magnitude >= 16'(CHECK_BOUND))
              fine_range <= 1'b1;
            else
              fine_done <= 1'b1;
            step <= IDLE;
          end else if (scaled < 16'(FINE_TARGET / 4)) begin
            no_clock <= 1'b1;
            step <= IDLE;
          end else if (phase != FINE_FIRST && code_span >= 8'd32) begin
            // LSB between the first window and this one. Closer than 32 codes the
            // 1 us window's count step would swamp it, so the nominal LSB stays.
            dividend <= 22'(scaled_span) * 22'd256 + 22'(code_span >> 1);
            divisor <= 10'(code_span);
            divide_negative <= (scaled > first_scaled) != (fine > first_fine);
            divide_for_lsb <= 1'b1;
            remainder <= '0;
            divide_bit <= 5'd21;
            step <= DIVIDE;
          end else begin
            if (phase == FINE_FIRST)
              first_scaled <= scaled;
            step <= JUMP;
          end
        end

        // set up the jump by error over LSB
        JUMP: begin
          dividend <= 22'(error_magnitude) * 22'd256 + 22'(lsb >> 1);
          divisor <= lsb;
          divide_negative <= error_counts < 0;
          divide_for_lsb <= 1'b0;
          remainder <= '0;
          divide_bit <= 5'd21;
          step <= DIVIDE;
        end

        DIVIDE: begin
          if (remainder_next >= 11'(divisor)) begin
            remainder <= 10'(remainder_next - 11'(divisor));
            quotient[divide_bit] <= 1'b1;
          end else begin
            remainder <= 10'(remainder_next);
            quotient[divide_bit] <= 1'b0;
          end
          divide_bit <= divide_bit - 1'b1;
          if (divide_bit == 0 && divide_for_lsb)
            step <= LSB_UPDATE;
          else if (divide_bit == 0)
            step <= DONE;
        end

        LSB_UPDATE: begin
          if (!divide_negative && quotient >= 22'(LSB_LOWEST) && quotient <= 22'(LSB_HIGHEST))
            lsb <= 10'(quotient);
          step <= JUMP;
        end

        // apply the jump and start the next window
        DONE: begin
          if (target < 0)
            fine <= 8'd0;
          else if (target > 255)
            fine <= 8'd255;
          else
            fine <= 8'(target);

          timer <= '0;
          step <= SETTLE_WAIT;
          case (phase)
            FINE_FIRST: begin
              phase <= FINE_SECOND;
              window <= 10'd250;
            end
            FINE_SECOND: begin
              phase <= FINE_THIRD;
              window <= 10'd750;
            end
            default: begin
              phase <= FINE_CHECK;
              window <= 10'(CHECK_WINDOW);
              lsb_ppm <= 16'((26'(lsb) * 26'd1333) >> 10);
              kp <= lsb >= LSB_KP2 ? 3'd2 : lsb >= LSB_KP3 ? 3'd3 : 3'd4;
              if (target < 0 || target > 255) begin
                fine_range <= 1'b1;
                step <= IDLE;
              end
            end
          endcase
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule

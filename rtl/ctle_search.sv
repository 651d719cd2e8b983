// CTLE boost search on the votes of the tracking loop.
// For each boost code we add the votes of the first 256 crossings after a run
// and of the first 256 after a single bit, and a well equalised eye puts both
// kinds in the same place. The open code with the smallest difference wins,
// where an eye is open with enough crossings, few invalid patterns and a
// difference under its bound, the last of which catches an eye closed by ISI.
module ctle_search (
  input  logic              clk250,
  input  logic              rst_n,
  input  logic              word_enable,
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

  typedef enum logic [2:0] {IDLE, SETTLE_WAIT, GATHER, JUDGE, FINISHED} step_t;

  step_t              step;
  logic [7:0]         timer;
  logic [2:0]         code;
  logic [9:0]         run_count, single_count;
  logic signed [10:0] run_sum, single_sum;
  logic [11:0]        crossing_count, invalid_count;
  logic [10:0]        best_imbalance;
  logic [2:0]         best_code;
  logic               any_open;

  // The imbalance and the eye bound of a code's sums are registered as its
  // gathering ends, and the compares are made on the next pair.
  logic               gathered, was_gathered, open;
  logic signed [11:0] difference;
  logic [10:0]        imbalance;
  logic [15:0]        eye_limit;

  always_comb begin
    gathered = run_count >= 10'(SAMPLES) && single_count >= 10'(SAMPLES);
    difference = 12'(run_sum) - 12'(single_sum);
    open = was_gathered && {invalid_count, 4'b0000} <= eye_limit && imbalance <= 11'(imbalance_bound);
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      was_gathered <= 1'b0;
      imbalance <= '0;
      eye_limit <= '0;
    end else if (word_enable && step == GATHER) begin
      was_gathered <= gathered;
      imbalance <= difference < 0 ? 11'(-difference) : 11'(difference);
      eye_limit <= 16'(crossing_count) * 16'(eye_bound);
    end
  end

  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      active <= 1'b0;
      boost <= '0;
      done <= 1'b0;
      eye_closed <= 1'b0;
      open_codes <= '0;
      timer <= '0;
      code <= '0;
      run_count <= '0;
      single_count <= '0;
      run_sum <= '0;
      single_sum <= '0;
      crossing_count <= '0;
      invalid_count <= '0;
      best_imbalance <= '1;
      best_code <= '0;
      any_open <= 1'b0;
    end else if (word_enable) begin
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
          run_count <= '0;
          single_count <= '0;
          run_sum <= '0;
          single_sum <= '0;
          crossing_count <= '0;
          invalid_count <= '0;
          if (timer == 8'(SETTLE - 1)) begin
            timer <= '0;
            step <= GATHER;
          end
        end

        // the pair that ends a code is not added, as the judgement takes the
        // sums from before it
        GATHER: begin
          timer <= timer + 1'b1;
          if (gathered || timer == 8'(LONGEST - 1)) begin
            timer <= '0;
            step <= JUDGE;
          end else begin
            crossing_count <= crossing_count + 12'(crossings);
            invalid_count <= invalid_count + 12'(invalid);
            if (run_count < 10'(SAMPLES)) begin
              run_count <= run_count + 10'(run_crossings);
              run_sum <= run_sum + 11'(run_vote);
            end
            if (single_count < 10'(SAMPLES)) begin
              single_count <= single_count + 10'(single_crossings);
              single_sum <= single_sum + 11'(single_vote);
            end
          end
        end

        JUDGE: begin
          if (open) begin
            open_codes[code] <= 1'b1;
            any_open <= 1'b1;
            if (imbalance < best_imbalance) begin
              best_imbalance <= imbalance;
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

endmodule

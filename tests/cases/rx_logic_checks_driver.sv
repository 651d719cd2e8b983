`timescale 1ps/1ps
// Drives rx_logic_checks directly, one named sequence a run (+sequence=NAME)
module rx_logic_checks_driver;
  localparam logic [3:0] IDLE = 0, START = 1, BAND = 2, FINE = 3, LOCK = 4, CTLE = 5, RELOCK = 6, READY = 7,
                         FAILED = 8;
  localparam int MICROSECOND = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] state = IDLE;
  logic [3:0] failure = '0;
  logic       ready;
  logic       start;
  logic       train = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [3:0] band = 4'd8;
  logic [7:0] fine = 8'd128;
  logic [2:0] boost = 3'd0;
  logic [7:0] band_timeout = 8'd3;
  logic [7:0] fine_timeout = 8'd5;
  logic [7:0] lock_timeout = 8'd6;
  logic [7:0] ctle_timeout = 8'd7;
  logic       no_clock = 1'b0;
  logic       clock_ok = 1'b1;
  logic       too_fast = 1'b0;
  logic       fine_range = 1'b0;
  logic       no_data = 1'b0;
  logic       locked = 1'b0;
  logic       eye_bad = 1'b0;
  logic       railed = 1'b0;
  logic       ctle_done = 1'b0;
  logic       ctle_eye_closed = 1'b0;
  logic       band_override = 1'b0;
  logic [3:0] override_band = 4'd8;
  logic       lost_lock = 1'b0;
  logic       lost_data = 1'b0;

  logic ready_forced = 1'b0;
  logic start_forced = 1'b0;
  assign ready = state == READY || ready_forced;
  assign start = state == START || start_forced;

  always #4000 clk = !clk;

  rx_logic_checks #(.MICROSECOND(MICROSECOND)) checks (.*);

  // An edge counter's Gray counts, on a ring clock of their own
  logic       ring = 1'b0;
  logic [4:0] rise_gray = '0;
  logic [4:0] fall_gray = '0;

  always #1500 ring = !ring;

  edge_counter_checks count_checks (.clk(ring), .rst_n(rst_n), .rise_gray(rise_gray), .fall_gray(fall_gray));

  // inputs change on the falling edge, away from the checker's sampling
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic enter(logic [3:0] next, logic [3:0] code = '0);
    state = next;
    failure = code;
    cycles(1);
  endtask

  task automatic training(int start_hold = 3);
    train = 1'b1;
    cycles(1);
    train = 1'b0;
    enter(START);
    cycles(start_hold);
  endtask

  // up to the cycle in which a time-out of limit_us runs out, counting the entry's own cycle
  task automatic stay(int limit_us);
    cycles(limit_us * MICROSECOND);
  endtask

  task automatic to_ready();
    training();
    enter(BAND);
    cycles(4);
    enter(FINE);
    cycles(6);
    enter(LOCK);
    locked = 1'b1;
    cycles(5);
    enter(CTLE);
    ctle_done = 1'b1;
    cycles(1);
    enter(RELOCK);
    cycles(16);
    enter(READY);
  endtask

  function automatic logic [4:0] gray_of(int binary);
    return 5'(binary ^ (binary >> 1));
  endfunction

  // each count changes just after its own edge
  task automatic rise_steps(int binary[$]);
    foreach (binary[k]) begin
      @(posedge ring);
      #200 rise_gray = gray_of(binary[k]);
    end
    @(posedge ring);
  endtask

  task automatic fall_steps(int binary[$]);
    foreach (binary[k]) begin
      @(negedge ring);
      #200 fall_gray = gray_of(binary[k]);
    end
    @(negedge ring);
  endtask

  string sequence_name;

  initial begin
    if (!$value$plusargs("sequence=%s", sequence_name))
      $fatal(1, "no +sequence=NAME given");
    cycles(2);
    rst_n = 1'b1;
    cycles(2);

    case (sequence_name)
      // a whole training, hold in READY, then mission mode
      "legal_training": begin
        to_ready();
        mode = 2'd2;
        cycles(30);
        mode = 2'd0;
        cycles(2);
        fine = 8'd131;
        cycles(3);
      end

      // ready and failure
      "ready_with_failure": begin
        training();
        enter(BAND);
        no_clock = 1'b1;
        cycles(1);
        enter(FAILED, 4'd1);
        ready_forced = 1'b1;
        cycles(2);
      end
      "ready_outside_ready": begin
        training();
        enter(BAND);
        ready_forced = 1'b1;
        cycles(2);
      end
      "failure_outside_failed": begin
        training();
        enter(BAND);
        failure = 4'd2;
        cycles(2);
      end
      "failed_without_code": begin
        training();
        enter(BAND);
        stay(3);
        enter(FAILED, 4'd0);
        cycles(2);
      end

      // time-outs
      "band_timeout_legal": begin
        training();
        enter(BAND);
        stay(3);
        enter(FAILED, 4'd2);
        cycles(2);
      end
      "band_timeout_early": begin
        training();
        enter(BAND);
        stay(2);
        enter(FAILED, 4'd2);
        cycles(2);
      end
      "fine_timeout_legal": begin
        training();
        enter(BAND);
        cycles(3);
        enter(FINE);
        stay(5);
        enter(FAILED, 4'd4);
        cycles(2);
      end
      "fine_timeout_on_band_limit": begin
        training();
        enter(BAND);
        cycles(3);
        enter(FINE);
        stay(3);
        enter(FAILED, 4'd4);
        cycles(2);
      end
      "relock_timeout_legal": begin
        to_ready_relock();
        locked = 1'b0;
        stay(6);
        enter(FAILED, 4'd9);
        cycles(2);
      end
      "relock_timeout_on_ctle_limit": begin
        ctle_timeout = 8'd5;
        to_ready_relock();
        locked = 1'b0;
        stay(5);
        enter(FAILED, 4'd9);
        cycles(2);
      end

      // evidence
      "no_clock_legal": begin
        training();
        enter(BAND);
        cycles(2);
        no_clock = 1'b1;
        cycles(1);
        enter(FAILED, 4'd1);
        cycles(2);
      end
      "no_clock_unseen": begin
        training();
        enter(BAND);
        cycles(3);
        enter(FAILED, 4'd1);
        cycles(2);
      end
      "clock_lost_legal": begin
        to_lock();
        clock_ok = 1'b0;
        cycles(1);
        enter(FAILED, 4'd1);
        cycles(2);
      end
      "clock_lost_unseen": begin
        to_lock();
        no_clock = 1'b1;
        cycles(1);
        enter(FAILED, 4'd1);
        cycles(2);
      end
      "railed_legal": begin
        to_lock();
        railed = 1'b1;
        stay(6);
        enter(FAILED, 4'd3);
        cycles(2);
      end
      "railed_early": begin
        to_lock();
        railed = 1'b1;
        stay(4);
        enter(FAILED, 4'd3);
        cycles(2);
      end
      "eye_closed_legal": begin
        to_lock();
        cycles(2);
        enter(CTLE);
        ctle_done = 1'b1;
        ctle_eye_closed = 1'b1;
        cycles(1);
        enter(FAILED, 4'd7);
        cycles(2);
      end
      "eye_closed_open": begin
        to_lock();
        cycles(2);
        enter(CTLE);
        ctle_done = 1'b1;
        cycles(1);
        enter(FAILED, 4'd7);
        cycles(2);
      end
      "no_data_legal": begin
        to_lock();
        no_data = 1'b1;
        cycles(1);
        enter(FAILED, 4'd5);
        cycles(2);
      end
      "no_data_in_fine": begin
        training();
        enter(BAND);
        cycles(2);
        enter(FINE);
        no_data = 1'b1;
        cycles(2);
        enter(FAILED, 4'd5);
        cycles(2);
      end

      // state graph
      "band_to_ready": begin
        training();
        enter(BAND);
        cycles(2);
        enter(READY);
        cycles(2);
      end
      "unknown_state": begin
        to_lock();
        enter(4'd12);
        cycles(2);
      end

      // start
      "train_without_start": begin
        train = 1'b1;
        cycles(1);
        train = 1'b0;
        cycles(4);
      end
      "start_without_train": begin
        enter(START);
        cycles(3);
      end
      "start_hold_longest": begin
        training(255);
        enter(BAND);
        cycles(2);
      end
      "start_stuck": begin
        training(300);
      end

      // codes in loop-hold
      "hold_settling": begin
        to_ready();
        mode = 2'd2;
        cycles(3);
        fine = 8'd129;
        cycles(20);
      end
      "hold_moving": begin
        to_ready();
        mode = 2'd2;
        cycles(4);
        boost = 3'd1;
        cycles(5);
      end

      // Gray counts. A count may hold any value between two of its own
      // edges, so each count below also passes through a value two bits
      // away that only the other edge sees.
      "gray_counting": begin
        rise_steps('{1, 2, 3, 4, 5, 5, 6});
        fall_steps('{1, 2, 3, 4});
        rise_steps('{7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29,
                      30, 31, 0, 1});
        @(posedge ring);
        #200 rise_gray = gray_of(2) ^ 5'b00100;
        @(negedge ring);
        #200 rise_gray = gray_of(2);
        rise_steps('{3});
        @(negedge ring);
        #200 fall_gray = gray_of(5) ^ 5'b10000;
        @(posedge ring);
        #200 fall_gray = gray_of(5);
        fall_steps('{6});
      end
      "gray_rise_skip": begin
        rise_steps('{1, 2, 4});
      end
      "gray_fall_skip": begin
        fall_steps('{1, 3});
      end

      // failure 11, a band override outside bands 3 to 9
      "band_refused_legal": begin
        band_override = 1'b1;
        override_band = 4'd2;
        training(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      "band_refused_above": begin
        band_override = 1'b1;
        override_band = 4'd10;
        training(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      "band_refused_highest": begin
        band_override = 1'b1;
        override_band = 4'd9;
        training(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      "band_refused_lowest": begin
        band_override = 1'b1;
        override_band = 4'd3;
        training(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      // failure 11 in CDR lock, with and without the monitor's too-fast verdict
      "band_refused_too_fast": begin
        band_override = 1'b1;
        override_band = 4'd8;
        training(1);
        enter(LOCK);
        cycles(3);
        too_fast = 1'b1;
        cycles(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      "band_refused_in_lock": begin
        band_override = 1'b1;
        override_band = 4'd8;
        training(1);
        enter(LOCK);
        cycles(4);
        enter(FAILED, 4'd11);
        cycles(2);
      end
      "band_refused_without_override": begin
        override_band = 4'd2;
        training(1);
        enter(FAILED, 4'd11);
        cycles(2);
      end

      // failure 10, lock or data lost in READY, and its sticky status
      "link_lost_legal": begin
        to_ready();
        cycles(3);
        locked = 1'b0;
        cycles(1);
        lost_lock = 1'b1;
        enter(FAILED, 4'd10);
        cycles(2);
      end
      "link_lost_data_legal": begin
        to_ready();
        cycles(3);
        no_data = 1'b1;
        cycles(1);
        lost_data = 1'b1;
        enter(FAILED, 4'd10);
        cycles(2);
      end
      "link_lost_while_locked": begin
        to_ready();
        cycles(3);
        lost_lock = 1'b1;
        enter(FAILED, 4'd10);
        cycles(2);
      end
      "link_lost_from_relock": begin
        to_ready_relock();
        cycles(3);
        locked = 1'b0;
        cycles(1);
        lost_lock = 1'b1;
        enter(FAILED, 4'd10);
        cycles(2);
      end
      "link_lost_without_status": begin
        to_ready();
        cycles(3);
        locked = 1'b0;
        cycles(1);
        enter(FAILED, 4'd10);
        cycles(2);
      end
      "lost_status_in_ready": begin
        to_ready();
        cycles(3);
        lost_data = 1'b1;
        cycles(2);
      end

      default: $fatal(1, "unknown sequence '%s'", sequence_name);
    endcase
    $display("done");
    $finish;
  end

  task automatic to_lock();
    training();
    enter(BAND);
    cycles(3);
    enter(FINE);
    cycles(3);
    enter(LOCK);
  endtask

  task automatic to_ready_relock();
    to_lock();
    locked = 1'b1;
    cycles(2);
    enter(CTLE);
    ctle_done = 1'b1;
    cycles(1);
    enter(RELOCK);
  endtask

endmodule

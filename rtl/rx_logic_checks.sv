// Concurrent checks of the logic's own rules, bound in for simulation only.
// rx_logic_checks sees the sequencer's state and failure, the evidence that
// the sequencer reads and the codes to the slice. edge_counter_checks sits in
// each edge counter and sees its Gray counts on their own clock edges. Neither
// is synthesised: rtl/files.f does not list them, and rx_logic_bind.sv
// connects them to the design's internal signals.
module rx_logic_checks #(
  parameter int MICROSECOND = 125,      // reference cycles
  parameter int TIMEOUT_SLACK = 2,      // reference cycles
  parameter int START_LATENCY = 2,      // reference cycles from train to start
  parameter int START_LONGEST = 260,    // reference cycles, the largest start hold and a margin
  parameter int HOLD_LATENCY = 3       // reference cycles, see codes_held
) (
  input logic                                  clk,
  input logic                                  rst_n,

  input logic [3:0]                            state,
  input logic [3:0]                            failure,
  input logic                                  ready,
  input logic                                  start,
  input logic                                  train,
  input logic [1:0]                            mode,

  input logic [3:0]                            band,
  input logic [7:0]                            fine,
  input logic [2:0]                            boost,

  input logic [7:0]                            band_timeout,
  input logic [7:0]                            fine_timeout,
  input logic [7:0]                            lock_timeout,
  input logic [7:0]                            ctle_timeout,

  input logic                                  no_clock,
  input logic                                  clock_ok,
  input logic                                  too_fast,
  input logic                                  fine_range,
  input logic                                  no_data,
  input logic                                  locked,
  input logic                                  eye_bad,
  input logic                                  railed,
  input logic                                  ctle_done,
  input logic                                  ctle_eye_closed,

  input logic                                  band_override,
  input logic [3:0]                            override_band,
  input logic                                  lost_lock,
  input logic                                  lost_data
);

  // Sequencer states, failure codes and modes
  localparam int STATES = 16;

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] START  = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] FINE   = 4'd3;
  localparam logic [3:0] LOCK   = 4'd4;
  localparam logic [3:0] CTLE   = 4'd5;
  localparam logic [3:0] RELOCK = 4'd6;
  localparam logic [3:0] READY  = 4'd7;
  localparam logic [3:0] FAILED = 4'd8;

  localparam logic [3:0] NO_CLOCK       = 4'd1;
  localparam logic [3:0] BAND_TIMEOUT   = 4'd2;
  localparam logic [3:0] FINE_RANGE     = 4'd3;
  localparam logic [3:0] FINE_TIMEOUT   = 4'd4;
  localparam logic [3:0] NO_DATA        = 4'd5;
  localparam logic [3:0] NO_LOCK        = 4'd6;
  localparam logic [3:0] EYE_CLOSED     = 4'd7;
  localparam logic [3:0] CTLE_TIMEOUT   = 4'd8;
  localparam logic [3:0] RELOCK_TIMEOUT = 4'd9;
  localparam logic [3:0] LINK_LOST      = 4'd10;
  localparam logic [3:0] BAND_REFUSED   = 4'd11;

  // Bands the mission logic is timed for
  localparam logic [3:0] BAND_LOWEST  = 4'd3;
  localparam logic [3:0] BAND_HIGHEST = 4'd9;

  localparam logic [1:0] MODE_HOLD = 2'd2;

  function automatic logic [STATES-1:0] one(logic [3:0] name);
    return STATES'(1) << name;
  endfunction

  // State graph: the states each state may move to. A training moves any
  // state to START, which the start rule below checks on its own.
  localparam logic [STATES-1:0] GRAPH [STATES] = '{
    IDLE:    one(START),
    START:   one(BAND) | one(FINE) | one(LOCK) | one(FAILED),
    BAND:    one(FINE) | one(LOCK) | one(FAILED),
    FINE:    one(LOCK) | one(FAILED),
    LOCK:    one(CTLE) | one(RELOCK) | one(FAILED),
    CTLE:    one(RELOCK) | one(FAILED),
    RELOCK:  one(READY) | one(FAILED),
    READY:   one(FAILED),
    FAILED:  '0,
    default: '0
  };

  // Time-out register of each state: 0 none, 1 band, 2 fine, 3 lock, 4 ctle
  localparam logic [2:0] TIMEOUT_OF [STATES] = '{
    BAND: 3'd1, FINE: 3'd2, LOCK: 3'd3, CTLE: 3'd4, RELOCK: 3'd3, default: 3'd0
  };

  // Evidence, one bit each
  localparam int CAUSES = 11;
  localparam logic [CAUSES-1:0] TIMED_OUT      = 11'h001;  // the state's time-out ran out
  localparam logic [CAUSES-1:0] NO_CLOCK_SEEN  = 11'h002;  // the detector saw no clk250
  localparam logic [CAUSES-1:0] CLOCK_LOST     = 11'h004;  // the clock monitor dropped clock_ok
  localparam logic [CAUSES-1:0] OUT_OF_RANGE   = 11'h008;  // the fine search found no code
  localparam logic [CAUSES-1:0] RAILED_AT_END  = 11'h010;  // loop railed when the time-out ran out
  localparam logic [CAUSES-1:0] DATA_MISSING   = 11'h020;
  localparam logic [CAUSES-1:0] EYE_BAD_AT_END = 11'h040;  // invalid patterns when the time-out ran out
  localparam logic [CAUSES-1:0] NO_OPEN_CODE   = 11'h080;  // the CTLE search ended with its eye closed
  localparam logic [CAUSES-1:0] LOCK_MISSING   = 11'h100;  // the loop is not locked
  localparam logic [CAUSES-1:0] BAND_OUTSIDE   = 11'h200;  // an overridden band the logic is not timed for
  localparam logic [CAUSES-1:0] RING_TOO_FAST  = 11'h400;  // the clock monitor saw the ring above the mission clock

  // Failure rules: a failure code may be entered from these states on any of
  // these causes, seen in the cycle before FAILED.
  typedef struct packed {
    logic [3:0]        code;
    logic [STATES-1:0] from;
    logic [CAUSES-1:0] causes;
  } rule_t;

  localparam int RULES = 15;
  localparam rule_t RULE [RULES] = '{
    '{NO_CLOCK,       one(BAND) | one(FINE),                            NO_CLOCK_SEEN},
    '{NO_CLOCK,       one(LOCK) | one(CTLE) | one(RELOCK) | one(READY), CLOCK_LOST},
    '{BAND_TIMEOUT,   one(BAND),                                        TIMED_OUT},
    '{FINE_RANGE,     one(FINE),                                        OUT_OF_RANGE},
    '{FINE_RANGE,     one(LOCK) | one(RELOCK),                          RAILED_AT_END},
    '{FINE_TIMEOUT,   one(FINE),                                        TIMED_OUT},
    '{NO_DATA,        one(LOCK) | one(RELOCK),                          DATA_MISSING},
    '{NO_LOCK,        one(LOCK),                                        TIMED_OUT},
    '{EYE_CLOSED,     one(CTLE),                                        NO_OPEN_CODE},
    '{EYE_CLOSED,     one(LOCK) | one(RELOCK),                          EYE_BAD_AT_END},
    '{CTLE_TIMEOUT,   one(CTLE),                                        TIMED_OUT},
    '{RELOCK_TIMEOUT, one(RELOCK),                                      TIMED_OUT},
    '{LINK_LOST,      one(READY),                                       LOCK_MISSING | DATA_MISSING},
    '{BAND_REFUSED,   one(START),                                       BAND_OUTSIDE},
    '{BAND_REFUSED,   one(LOCK) | one(CTLE) | one(RELOCK) | one(READY), RING_TOO_FAST}
  };

  // Time in state, 0 in its first cycle
  logic [3:0]  last_state;
  logic [31:0] state_cycles, in_state;
  logic [7:0]  limit_us;
  logic        timed_out;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_state <= IDLE;
      state_cycles <= '0;
    end else begin
      last_state <= state;
      if (state != last_state)
        state_cycles <= 32'd1;
      else if (state_cycles != '1)
        state_cycles <= state_cycles + 1'b1;
    end
  end

  always_comb begin
    case (TIMEOUT_OF[state])
      3'd1:    limit_us = band_timeout;
      3'd2:    limit_us = fine_timeout;
      3'd3:    limit_us = lock_timeout;
      3'd4:    limit_us = ctle_timeout;
      default: limit_us = '0;
    endcase
  end

  assign in_state = state != last_state ? '0 : state_cycles;
  assign timed_out = TIMEOUT_OF[state] != 0 &&
                     64'(in_state) + 64'(TIMEOUT_SLACK) >= 64'(limit_us) * 64'(MICROSECOND);

  logic band_outside;
  assign band_outside = band_override && (override_band < BAND_LOWEST || override_band > BAND_HIGHEST);

  logic [CAUSES-1:0] causes;
  assign causes = (timed_out ? TIMED_OUT : '0) | (no_clock ? NO_CLOCK_SEEN : '0) | (!clock_ok ? CLOCK_LOST : '0) |
                  (fine_range ? OUT_OF_RANGE : '0) | (railed && timed_out ? RAILED_AT_END : '0) |
                  (no_data ? DATA_MISSING : '0) | (eye_bad && timed_out ? EYE_BAD_AT_END : '0) |
                  (ctle_done && ctle_eye_closed ? NO_OPEN_CODE : '0) | (!locked ? LOCK_MISSING : '0) |
                  (band_outside ? BAND_OUTSIDE : '0) | (too_fast ? RING_TOO_FAST : '0);

  function automatic logic justified(logic [3:0] from, logic [3:0] code, logic [CAUSES-1:0] seen);
    for (int k = 0; k < RULES; k++)
      if (RULE[k].code == code && RULE[k].from[from] && (RULE[k].causes & seen) != 0)
        return 1'b1;
    return 1'b0;
  endfunction

  // Training and its start pulse
  logic [7:0] since_train;
  logic       start_seen;
  logic [8:0] start_cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      since_train <= '1;
      start_seen <= 1'b0;
      start_cycles <= '0;
    end else begin
      if (train)
        since_train <= '0;
      else if (since_train != '1)
        since_train <= since_train + 1'b1;
      start_seen <= !train && (start_seen || start);
      start_cycles <= !start ? '0 : start_cycles != '1 ? start_cycles + 1'b1 : start_cycles;
    end
  end

  // Hold in READY
  logic [7:0] hold_cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hold_cycles <= '0;
    else if (state == READY && mode == MODE_HOLD)
      hold_cycles <= hold_cycles != '1 ? hold_cycles + 1'b1 : hold_cycles;
    else
      hold_cycles <= '0;
  end

  // Properties
  ready_without_failure: assert property (@(posedge clk) disable iff (!rst_n)
    ready |-> failure == '0 && state == READY)
    else $error("rx_logic_checks: ready_without_failure (state %0d, failure %0d)", state, failure);

  failure_only_when_failed: assert property (@(posedge clk) disable iff (!rst_n)
    (state == FAILED) == (failure != '0))
    else $error("rx_logic_checks: failure_only_when_failed (state %0d, failure %0d)", state, failure);

  failure_justified: assert property (@(posedge clk) disable iff (!rst_n)
    state == FAILED && $past(state) != FAILED |-> justified($past(state), failure, $past(causes)))
    else $error("rx_logic_checks: failure_justified (failure %0d from state %0d, causes %h after %0d cycles)",
                failure, $past(state), $past(causes), $past(in_state));

  state_graph: assert property (@(posedge clk) disable iff (!rst_n)
    state != $past(state) && state != START |-> GRAPH[$past(state)][state])
    else $error("rx_logic_checks: state_graph (state %0d to %0d)", $past(state), state);

  start_on_training: assert property (@(posedge clk) disable iff (!rst_n)
    since_train == 8'(START_LATENCY) |-> start_seen || start)
    else $error("rx_logic_checks: start_on_training (no start %0d cycles after train)", START_LATENCY);

  start_only_after_training: assert property (@(posedge clk) disable iff (!rst_n)
    $rose(start) |-> since_train < 8'(START_LATENCY))
    else $error("rx_logic_checks: start_only_after_training (state %0d)", state);

  start_released: assert property (@(posedge clk) disable iff (!rst_n)
    start_cycles <= 9'(START_LONGEST))
    else $error("rx_logic_checks: start_released (start high for %0d cycles)", start_cycles);

  link_lost_status: assert property (@(posedge clk) disable iff (!rst_n)
    (lost_lock || lost_data) == (failure == LINK_LOST))
    else $error("rx_logic_checks: link_lost_status (lost lock %b, lost data %b, failure %0d)",
                lost_lock, lost_data, failure);

  // Loop-hold crosses bb_loop's two-flop synchroniser, and an integral step
  // taken on the synchroniser's edge still runs through the three-stage
  // choice pipeline, so the fine code may move up to 6 clk250 edges after the
  // hold. Seven periods, one of them for the phase of the crossing, fit in 4
  // reference cycles while clk250's period is at most 4.5 ns, and the sample
  // that sees the last move then reads 3 hold cycles.
  codes_held: assert property (@(posedge clk) disable iff (!rst_n)
    hold_cycles > 8'(HOLD_LATENCY) |-> $stable(band) && $stable(fine) && $stable(boost))
    else $error("rx_logic_checks: codes_held (hold cycle %0d, band %0d to %0d, fine %0d to %0d, boost %0d to %0d)",
                hold_cycles, $past(band), band, $past(fine), fine, $past(boost), boost);

endmodule

// Gray counts of one edge counter, each on its own clock edge. The counter's
// reset is asynchronous and disables the check, so a count is only ever
// compared with the one its own edge left before.
module edge_counter_checks #(
  parameter int WIDTH = 5
) (
  input logic             clk,
  input logic             rst_n,
  input logic [WIDTH-1:0] rise_gray,
  input logic [WIDTH-1:0] fall_gray
);

  rise_one_bit: assert property (@(posedge clk) disable iff (!rst_n)
    $countones(rise_gray ^ $past(rise_gray)) <= 1)
    else $error("edge_counter_checks: rise_one_bit (%b to %b)", $past(rise_gray), rise_gray);

  fall_one_bit: assert property (@(negedge clk) disable iff (!rst_n)
    $countones(fall_gray ^ $past(fall_gray)) <= 1)
    else $error("edge_counter_checks: fall_one_bit (%b to %b)", $past(fall_gray), fall_gray);

endmodule

// Copies of the gearbox's word_enable and phase on clk250. Every copy must
// agree with the gearbox on every edge, and a copy knocked out of step must
// be back on the next edge.
module word_enable_checks #(
  parameter int COPIES = 13,
  parameter int PHASE_COPIES = 2
) (
  input logic                    clk,
  input logic                    rst_n,
  input logic                    phase,
  input logic [COPIES-1:0]       copies,
  input logic [PHASE_COPIES-1:0] phase_copies
);

  logic agree;
  assign agree = copies == {COPIES{!phase}} && phase_copies == {PHASE_COPIES{phase}};

  word_enable_agree: assert property (@(posedge clk) disable iff (!rst_n) agree)
    else $error("word_enable_checks: word_enable_agree (phase %b, copies %b, phase copies %b)",
                phase, copies, phase_copies);

  word_enable_heals: assert property (@(posedge clk) disable iff (!rst_n) !agree |=> agree)
    else $error("word_enable_checks: word_enable_heals (phase %b, copies %b, phase copies %b)",
                phase, copies, phase_copies);

endmodule

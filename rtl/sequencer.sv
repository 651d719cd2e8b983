// Training sequencer on the reference clock.
// A training pulses start, then runs band search, fine search, CDR lock with
// the start boost code, the CTLE search and a relock with the eye checked,
// and ends in ready. Every state has its own time-out in microseconds, and
// every way out other than ready sets a failure code, which holds until the
// next training. In ready a loss of lock or of data is kept as sticky status
// and drops ready into a failure code of its own.
module sequencer (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        train,
  input  logic [7:0]  start_hold,
  input  logic [7:0]  band_timeout,
  input  logic [7:0]  fine_timeout,
  input  logic [7:0]  lock_timeout,
  input  logic [7:0]  ctle_timeout,
  input  logic        band_override,
  input  logic [3:0]  override_band,
  input  logic        fine_override,
  input  logic        boost_override,
  input  logic        band_done,
  input  logic        fine_done,
  input  logic        no_clock,
  input  logic        fine_range,
  input  logic        clock_ok,
  input  logic        monitor_done,
  input  logic        too_fast,
  input  logic [3:0]  loop_status,
  input  logic        loop_status_toggle,
  input  logic        ctle_done,
  input  logic        ctle_eye_closed,
  output logic [3:0]  state,
  output logic [3:0]  failure,
  output logic        ready,
  output logic        locked,
  output logic        lost_lock,
  output logic        lost_data,
  output logic        start,
  output logic        restart,
  output logic        follow,
  output logic        band_go,
  output logic        fine_go,
  output logic        ring_run,
  output logic        loop_run,
  output logic        eye_check,
  output logic        ctle_run,
  output logic        ctle_closed,
  output logic [31:0] lock_cycles,
  output logic [31:0] ready_cycles
);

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

  // Bands whose fine range holds 500 MHz widened by the ring's 6 % spread at
  // some corner and temperature. An override outside them is refused at
  // once. Inside them the clock monitor's too-fast verdict decides, because
  // the set is a union over corners and a cold, fast part can run band 7 to 9
  // above the mission clock.
  localparam logic [3:0] BAND_LOWEST  = 4'd3;
  localparam logic [3:0] BAND_HIGHEST = 4'd9;

  localparam int MICROSECOND = 125;
  localparam int RELOCK_DWELL = 16;   // ref cycles for the detector to restart with the eye checked

  logic       locked_sync, no_data_sync, eye_bad_sync, railed_sync, ctle_done_sync;
  logic [6:0] prescaler;
  logic [7:0] state_us;
  logic [7:0] dwell;
  logic       timing;
  logic [31:0] elapsed;

  logic status_toggle_sync, status_toggle_last;

  synchronizer #(.WIDTH(2)) status_sync (
    .clk(ref_clk), .rst_n(rst_n), .d({loop_status_toggle, ctle_done}), .q({status_toggle_sync, ctle_done_sync}));

  // Loop status handshake. The loop's flags {locked, no_data, eye_bad,
  // railed} come as one word with a toggle, and the word holds for 15 clk250
  // cycles after the toggle, so it is taken whole on the cycle after the
  // toggle arrives. The flags read zero while the ring side is in reset.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      status_toggle_last <= 1'b0;
      {locked_sync, no_data_sync, eye_bad_sync, railed_sync} <= '0;
    end else begin
      status_toggle_last <= status_toggle_sync;
      if (!ring_run)
        {locked_sync, no_data_sync, eye_bad_sync, railed_sync} <= '0;
      else if (status_toggle_sync != status_toggle_last)
        {locked_sync, no_data_sync, eye_bad_sync, railed_sync} <= loop_status;
    end
  end

  // CTLE result handshake. The search holds its result from done until its
  // run input falls, so done and eye_closed are taken together a cycle after
  // done arrives here, never bit by bit. eye_closed needs no synchroniser of
  // its own because it is still by then.
  logic ctle_taken;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ctle_taken <= 1'b0;
      ctle_closed <= 1'b0;
    end else if (train || !ctle_done_sync) begin
      ctle_taken <= 1'b0;
      ctle_closed <= 1'b0;
    end else if (!ctle_taken) begin
      ctle_taken <= 1'b1;
      ctle_closed <= ctle_eye_closed;
    end
  end

  // The time-out is registered from the state, so it is a cycle late on
  // entering a state. Every state that times out is entered with state_us at
  // zero and every limit is at least one, so expired reads the same.
  logic [7:0] limit;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      limit <= '0;
    else
      case (state)
        BAND:    limit <= band_timeout;
        FINE:    limit <= fine_timeout;
        CTLE:    limit <= ctle_timeout;
        default: limit <= lock_timeout;
      endcase
  end

  logic expired;
  assign expired = state_us >= limit;

  // The monitor may still hold a window from the start hold, so it is
  // trusted after the first microsecond in a state.
  logic clock_lost;
  assign clock_lost = !clock_ok && state_us != 0;

  // The training states from CDR lock on follow each other in this order.
  logic tracking;
  assign tracking = state >= LOCK && state <= READY;

  assign ready = state == READY;
  assign locked = locked_sync && tracking;
  assign start = state == START;
  // A failed training stops the detector too, so the codes stay those of the failure.
  assign restart = state == START || state == FAILED;
  assign follow = state == IDLE || state == START;

  // Ring check. The mission logic stays in reset in the tracking states
  // until two monitor windows have closed in them, the second a whole window
  // at the codes it will start on, and the ring was not too fast in the last.
  logic [1:0] windows_seen;
  logic       ring_checked;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      windows_seen <= '0;
    else if (!tracking)
      windows_seen <= '0;
    else if (monitor_done && windows_seen != 2'd2)
      windows_seen <= windows_seen + 1'b1;
  end

  assign ring_checked = windows_seen == 2'd2;

  // Next state, or the failure that ends the training
  logic [3:0] next_state;
  logic [3:0] fault;
  logic       advance;

  always_comb begin
    next_state = state;
    fault = '0;
    advance = 1'b0;

    case (state)
      START: begin
        next_state = !band_override ? BAND : !fine_override ? FINE : LOCK;
        if (band_override && (override_band < BAND_LOWEST || override_band > BAND_HIGHEST))
          fault = BAND_REFUSED;
        else
          advance = dwell >= start_hold;
      end

      BAND: begin
        next_state = fine_override ? LOCK : FINE;
        if (no_clock)
          fault = NO_CLOCK;
        else if (band_done)
          advance = 1'b1;
        else if (expired)
          fault = BAND_TIMEOUT;
      end

      FINE: begin
        next_state = LOCK;
        if (no_clock)
          fault = NO_CLOCK;
        else if (fine_range)
          fault = FINE_RANGE;
        else if (fine_done)
          advance = 1'b1;
        else if (expired)
          fault = FINE_TIMEOUT;
      end

      LOCK: begin
        next_state = boost_override ? RELOCK : CTLE;
        if (clock_lost)
          fault = NO_CLOCK;
        else if (ring_checked && too_fast)
          fault = BAND_REFUSED;
        else if (no_data_sync)
          fault = NO_DATA;
        else if (locked_sync)
          advance = 1'b1;
        else if (expired)
          fault = railed_sync ? FINE_RANGE : eye_bad_sync ? EYE_CLOSED : NO_LOCK;
      end

      CTLE: begin
        next_state = RELOCK;
        if (clock_lost)
          fault = NO_CLOCK;
        else if (ring_checked && too_fast)
          fault = BAND_REFUSED;
        else if (ctle_taken && ctle_closed)
          fault = EYE_CLOSED;
        else if (ctle_taken)
          advance = 1'b1;
        else if (expired)
          fault = CTLE_TIMEOUT;
      end

      RELOCK: begin
        next_state = READY;
        if (clock_lost)
          fault = NO_CLOCK;
        else if (ring_checked && too_fast)
          fault = BAND_REFUSED;
        else if (no_data_sync)
          fault = NO_DATA;
        else if (locked_sync && dwell >= 8'(RELOCK_DWELL))
          advance = 1'b1;
        else if (expired)
          fault = railed_sync ? FINE_RANGE : eye_bad_sync ? EYE_CLOSED : RELOCK_TIMEOUT;
      end

      READY: begin
        if (clock_lost)
          fault = NO_CLOCK;
        else if (ring_checked && too_fast)
          fault = BAND_REFUSED;
        else if (!locked_sync || no_data_sync)
          fault = LINK_LOST;
      end

      default: ;
    endcase
  end

  // Run outputs, registered so that no decode glitch reaches a clk250
  // synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ring_run <= 1'b0;
      loop_run <= 1'b0;
      eye_check <= 1'b0;
      ctle_run <= 1'b0;
    end else begin
      ring_run <= tracking && ring_checked && !too_fast && fault == 0 && !train;
      loop_run <= tracking;
      eye_check <= state == RELOCK || state == READY;
      ctle_run <= state >= CTLE && state <= READY && !boost_override;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      failure <= '0;
      band_go <= 1'b0;
      fine_go <= 1'b0;
      prescaler <= '0;
      state_us <= '0;
      dwell <= '0;
      timing <= 1'b0;
      elapsed <= '0;
      lock_cycles <= '0;
      ready_cycles <= '0;
      lost_lock <= 1'b0;
      lost_data <= 1'b0;
    end else begin
      band_go <= 1'b0;
      fine_go <= 1'b0;

      // time in state, in microseconds and in cycles
      if (prescaler == 7'(MICROSECOND - 1)) begin
        prescaler <= '0;
        if (state_us != 8'hFF)
          state_us <= state_us + 1'b1;
      end else begin
        prescaler <= prescaler + 1'b1;
      end
      if (dwell != 8'hFF)
        dwell <= dwell + 1'b1;

      // training time
      if (timing && elapsed != 32'hFFFF_FFFF)
        elapsed <= elapsed + 1'b1;
      if (locked && lock_cycles == 0)
        lock_cycles <= elapsed;

      if (train) begin
        state <= START;
        failure <= '0;
        dwell <= '0;
        timing <= 1'b1;
        elapsed <= 32'd1;
        lock_cycles <= '0;
        ready_cycles <= '0;
        lost_lock <= 1'b0;
        lost_data <= 1'b0;
      end else if (fault != 0) begin
        state <= FAILED;
        failure <= fault;
        timing <= 1'b0;
        if (fault == LINK_LOST) begin
          lost_lock <= !locked_sync;
          lost_data <= no_data_sync;
        end
      end else if (advance) begin
        state <= next_state;
        prescaler <= '0;
        state_us <= '0;
        dwell <= '0;
        band_go <= next_state == BAND;
        fine_go <= next_state == FINE;
        if (next_state == READY) begin
          timing <= 1'b0;
          ready_cycles <= elapsed;
        end
      end
    end
  end

endmodule

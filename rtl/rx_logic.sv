// Kosrin receiver logic: training, clock recovery and PRBS checking for one slice
module rx_logic (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        clk250,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [2:0]  boost,
  output logic        start,

  output logic        clk125,
  output logic [15:0] rx_word,
  output logic        ready,
  output logic        locked,
  output logic [3:0]  failure,
  output logic [3:0]  state
);

  // Reference clock domain
  logic ref_rst_n;

  logic       train, prbs31, prbs_clear;
  logic [1:0] mode;
  logic [3:0] start_band, override_band;
  logic [7:0] start_fine, override_fine;
  logic [2:0] start_boost, override_boost;
  logic       band_override, fine_override, boost_override;
  logic [3:0] ki_shift, lock_bound, eye_bound;
  logic [7:0] imbalance_bound;
  logic [7:0] kp_force;
  logic [7:0] band_timeout, fine_timeout, lock_timeout, ctle_timeout, start_hold;

  logic        follow, band_go, fine_go, ring_run, loop_run, eye_check, ctle_run;
  logic        band_done, fine_done, no_clock, fine_range, clock_ok, monitor_done, too_fast;
  logic [3:0]  search_band;
  logic [7:0]  search_fine;
  logic [15:0] lsb_ppm, window_count;
  logic signed [15:0] error_ppm;
  logic [7:0]  measured_kp, kp;
  logic [31:0] lock_cycles, ready_cycles;
  logic        restart, lost_lock, lost_data, ctle_closed;

  synchronizer reference_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

  // Ring clock domain
  logic        ring_rst_n, word_enable, next_word_enable;
  logic [15:0] word, word_q;
  logic signed [5:0] vote, run_vote, single_vote;
  logic [4:0]  crossings, invalid, run_crossings, single_crossings;

  logic        loop_active, loop_locked, no_data, eye_bad, loop_railed;
  logic [3:0]  loop_status, status_hold;
  logic        loop_status_toggle;
  logic [7:0]  loop_fine, loop_slice_fine;
  logic [10:0] lock_crossings, lock_invalid;
  logic        ctle_active, ctle_done, ctle_eye_closed;
  logic [2:0]  ctle_boost;
  logic [7:0]  ctle_open;
  logic        prbs_synced;
  logic [31:0] prbs_errors, prbs_bits;

  // Status copies on the reference side
  logic [7:0]  shadow_fine;
  logic [2:0]  shadow_ctle_boost;
  logic [10:0] shadow_lock_crossings, shadow_lock_invalid;
  logic [7:0]  shadow_ctle_open;
  logic        shadow_ctle_done, shadow_prbs_synced;
  logic [31:0] shadow_prbs_errors, shadow_prbs_bits;
  logic        loop_active_sync, ctle_active_sync;
  logic [7:0]  codes_fine;
  logic [2:0]  codes_boost;

  registers register_block (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .train(train), .mode(mode), .prbs31(prbs31), .prbs_clear(prbs_clear),
    .start_band(start_band), .start_fine(start_fine), .start_boost(start_boost),
    .override_band(override_band), .override_fine(override_fine), .override_boost(override_boost),
    .band_override(band_override), .fine_override(fine_override), .boost_override(boost_override),
    .ki_shift(ki_shift), .kp_force(kp_force), .lock_bound(lock_bound), .eye_bound(eye_bound),
    .imbalance_bound(imbalance_bound),
    .band_timeout(band_timeout), .fine_timeout(fine_timeout), .lock_timeout(lock_timeout),
    .ctle_timeout(ctle_timeout), .start_hold(start_hold),
    .ready(ready), .locked(locked), .failure(failure), .state(state),
    .lost_lock(lost_lock), .lost_data(lost_data),
    .prbs_synced(shadow_prbs_synced), .clock_ok(clock_ok),
    .band(band), .fine(codes_fine), .boost(codes_boost),
    .lsb_ppm(lsb_ppm), .kp(kp), .error_ppm(error_ppm), .window_count(window_count),
    .lock_crossings(shadow_lock_crossings), .lock_invalid(shadow_lock_invalid),
    .ctle_open(shadow_ctle_open), .ctle_boost(shadow_ctle_boost), .ctle_done(shadow_ctle_done),
    .ctle_eye_closed(ctle_closed),
    .lock_cycles(lock_cycles), .ready_cycles(ready_cycles),
    .prbs_errors(shadow_prbs_errors), .prbs_bits(shadow_prbs_bits));

  sequencer training (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .train(train), .start_hold(start_hold),
    .band_timeout(band_timeout), .fine_timeout(fine_timeout), .lock_timeout(lock_timeout),
    .ctle_timeout(ctle_timeout),
    .band_override(band_override), .fine_override(fine_override), .boost_override(boost_override),
    .override_band(override_band),
    .band_done(band_done), .fine_done(fine_done), .no_clock(no_clock), .fine_range(fine_range),
    .clock_ok(clock_ok), .monitor_done(monitor_done), .too_fast(too_fast), .loop_status(loop_status),
    .loop_status_toggle(loop_status_toggle), .ctle_done(ctle_done), .ctle_eye_closed(ctle_eye_closed),
    .state(state), .failure(failure), .ready(ready), .locked(locked), .lost_lock(lost_lock),
    .lost_data(lost_data), .start(start), .restart(restart), .ctle_closed(ctle_closed),
    .follow(follow), .band_go(band_go), .fine_go(fine_go), .ring_run(ring_run),
    .loop_run(loop_run), .eye_check(eye_check), .ctle_run(ctle_run),
    .lock_cycles(lock_cycles), .ready_cycles(ready_cycles));

  freq_detector frequency (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .clk250(clk250),
    .follow(follow), .restart(restart), .band_go(band_go), .fine_go(fine_go), .band_fixed(band_override),
    .start_band(start_band), .start_fine(start_fine),
    .band(search_band), .fine(search_fine),
    .band_done(band_done), .fine_done(fine_done), .no_clock(no_clock), .fine_range(fine_range),
    .clock_ok(clock_ok), .monitor_done(monitor_done), .too_fast(too_fast), .lsb_ppm(lsb_ppm), .kp(measured_kp), .error_ppm(error_ppm),
    .window_count(window_count));

  // Loop-hold and the checker's enable come from the sequencer's ready
  // through mode, so they are registered before their clk250 synchronisers.
  logic loop_hold, prbs_enable;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      loop_hold <= 1'b0;
      prbs_enable <= 1'b0;
    end else begin
      loop_hold <= mode == 2'd2;
      prbs_enable <= mode == 2'd1;
    end
  end

  // kp is registered before the ring side takes it, which copies it again
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      kp <= '0;
    else
      kp <= kp_force != 0 ? kp_force : measured_kp;
  end

  // Everything on clk250 except the edge counters stays in reset until the
  // sequencer has seen the ring below the mission clock in CDR lock, because
  // the ring may run far above 500 MHz before. ring_run is a sequencer flop.
  // The reset synchroniser is released on clk250 and its removal is timed at
  // the mission clock.
  assign ring_rst_n = rst_n && ring_run;

  // Mission reset: a shared first stage, then a second stage for each ring-side
  // block, so no single net reaches every register. The copies load from the
  // first stage on the same edge, so every block and every enable copy leaves
  // reset together. Each copy holds itself once set, because synthesis
  // merges identical registers and would make them one again.
  typedef enum int {WORDS, GEARBOX, LOOP, EQUALISER, PATTERN, RING_BLOCKS} ring_block_t;

  logic                   clk250_reset_meta;
  logic [RING_BLOCKS-1:0] clk250_rst_n;

  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk250 or negedge ring_rst_n) begin
    if (!ring_rst_n) begin
      clk250_reset_meta <= 1'b0;
      clk250_rst_n <= '0;
    end else begin
      clk250_reset_meta <= 1'b1;
      clk250_rst_n <= clk250_rst_n | {RING_BLOCKS{clk250_reset_meta}};
    end
  end
  /* verilator lint_on SYNCASYNCNET */

  // the loop takes its sign from its own capture of data and edges
  /* verilator lint_off PINCONNECTEMPTY */
  gearbox deserialized (
    .clk250(clk250), .rst_n(clk250_rst_n[GEARBOX]), .data(data), .edges(edges),
    .word_enable(word_enable), .next_word_enable(next_word_enable), .clk125(clk125), .word(word), .vote_up(), .vote_down(),
    .vote(vote), .crossings(crossings), .invalid(invalid), .run_crossings(run_crossings), .run_vote(run_vote),
    .single_crossings(single_crossings), .single_vote(single_vote));
  /* verilator lint_on PINCONNECTEMPTY */

  // clk125 rises with word_enable's edge, so rx_word moves half a clk125
  // cycle away from it and is stable around its rising edge.
  always_ff @(posedge clk250 or negedge clk250_rst_n[WORDS]) begin
    if (!clk250_rst_n[WORDS]) begin
      word_q <= '0;
      rx_word <= '0;
    end else if (word_enable) begin
      word_q <= word;
    end else begin
      rx_word <= word_q;
    end
  end

  bb_loop loop (
    .clk250(clk250), .rst_n(clk250_rst_n[LOOP]), .next_word_enable(next_word_enable),
    .run(loop_run), .hold(loop_hold), .eye_check(eye_check),
    .start_fine(fine_override ? override_fine : search_fine), .kp(kp), .ki_shift(ki_shift),
    .lock_bound(lock_bound), .eye_bound(eye_bound),
    .vote(vote), .data(data), .edges(edges), .crossings(crossings), .invalid(invalid),
    .active(loop_active), .fine(loop_fine), .slice_fine(loop_slice_fine), .locked(loop_locked), .no_data(no_data), .eye_bad(eye_bad),
    .railed(loop_railed), .window_crossings(lock_crossings), .window_invalid(lock_invalid));

  // The loop's flags cross as one word. A change is taken with a toggle and
  // then held for 15 cycles, longer than the toggle's synchroniser and the
  // sequencer's read at any ring frequency.
  always_ff @(posedge clk250 or negedge clk250_rst_n[LOOP]) begin
    if (!clk250_rst_n[LOOP]) begin
      loop_status <= '0;
      loop_status_toggle <= 1'b0;
      status_hold <= '0;
    end else if (status_hold != 0) begin
      status_hold <= status_hold - 1'b1;
    end else if ({loop_locked, no_data, eye_bad, loop_railed} != loop_status) begin
      loop_status <= {loop_locked, no_data, eye_bad, loop_railed};
      loop_status_toggle <= ~loop_status_toggle;
      status_hold <= 4'd15;
    end
  end

  ctle_search equaliser (
    .clk250(clk250), .rst_n(clk250_rst_n[EQUALISER]), .next_word_enable(next_word_enable), .run(ctle_run), .eye_bound(eye_bound),
    .imbalance_bound(imbalance_bound),
    .crossings(crossings), .invalid(invalid),
    .run_crossings(run_crossings), .run_vote(run_vote),
    .single_crossings(single_crossings), .single_vote(single_vote),
    .active(ctle_active), .boost(ctle_boost), .done(ctle_done), .eye_closed(ctle_eye_closed),
    .open_codes(ctle_open));

  prbs_check pattern_check (
    .clk250(clk250), .rst_n(clk250_rst_n[PATTERN]), .word_enable(word_enable), .enable(prbs_enable), .prbs31(prbs31),
    .clear(prbs_clear), .word(word_q), .synced(prbs_synced), .errors(prbs_errors), .bits(prbs_bits));

  // Codes to the slice. Each switch-over happens when the new source
  // already holds the old value, so the codes never glitch. The loop picks
  // between its own code and the start code.
  assign band = band_override ? override_band : search_band;
  assign fine = loop_slice_fine;
  assign boost = boost_override ? override_boost : ctle_active ? ctle_boost : start_boost;

  // Status from the ring side, copied every 16 pairs and held while the reference side takes it
  localparam int SHADOW_WIDTH = 8 + 3 + 11 + 11 + 8 + 1 + 1 + 32 + 32;

  logic [3:0]              shadow_timer;
  logic                    shadow_due, shadow_toggle, shadow_toggle_sync, shadow_toggle_last;
  logic [SHADOW_WIDTH-1:0] shadow, shadow_ref;

  // The copy is due on the cycle before the word_enable it happens on, so its
  // wide enable comes straight from a flop.
  always_ff @(posedge clk250 or negedge clk250_rst_n[WORDS]) begin
    if (!clk250_rst_n[WORDS]) begin
      shadow_timer <= '0;
      shadow_due <= 1'b0;
      shadow_toggle <= 1'b0;
      shadow <= '0;
    end else begin
      shadow_due <= !word_enable && shadow_timer == 4'd15;
      if (word_enable)
        shadow_timer <= shadow_timer + 1'b1;
      if (shadow_due) begin
        shadow <= {loop_fine, ctle_boost, lock_crossings, lock_invalid, ctle_open, ctle_done, prbs_synced,
                   prbs_errors, prbs_bits};
        shadow_toggle <= ~shadow_toggle;
      end
    end
  end

  synchronizer shadow_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(shadow_toggle), .q(shadow_toggle_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      shadow_toggle_last <= 1'b0;
      shadow_ref <= '0;
    end else begin
      shadow_toggle_last <= shadow_toggle_sync;
      if (shadow_toggle_sync != shadow_toggle_last)
        shadow_ref <= shadow;
    end
  end

  assign {shadow_fine, shadow_ctle_boost, shadow_lock_crossings, shadow_lock_invalid, shadow_ctle_open,
          shadow_ctle_done, shadow_prbs_synced, shadow_prbs_errors, shadow_prbs_bits} = shadow_ref;

  // CODES reads the loop's fine code and the searched boost from the shadow
  synchronizer #(.WIDTH(2)) active_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d({loop_active, ctle_active}), .q({loop_active_sync, ctle_active_sync}));

  assign codes_fine = loop_active_sync ? shadow_fine : fine_override ? override_fine : search_fine;
  assign codes_boost = boost_override ? override_boost : ctle_active_sync ? shadow_ctle_boost : start_boost;

endmodule

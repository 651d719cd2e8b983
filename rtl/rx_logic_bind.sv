// Binds the rule checkers into the logic for simulation; synthesis never reads this file
bind rx_logic rx_logic_checks checks (
  .clk(ref_clk),
  .rst_n(ref_rst_n),

  .state(state),
  .failure(failure),
  .ready(ready),
  .start(start),
  .train(train),
  .mode(mode),

  .band(band),
  .fine(fine),
  .boost(boost),

  .band_timeout(band_timeout),
  .fine_timeout(fine_timeout),
  .lock_timeout(lock_timeout),
  .ctle_timeout(ctle_timeout),

  // evidence as the sequencer reads it, after its synchronisers
  .no_clock(no_clock),
  .clock_ok(clock_ok),
  .too_fast(too_fast),
  .fine_range(fine_range),
  .no_data(training.no_data_sync),
  .locked(training.locked_sync),
  .eye_bad(training.eye_bad_sync),
  .railed(training.railed_sync),
  // the CTLE result once the sequencer has taken it, done and eye_closed together
  .ctle_done(training.ctle_taken),
  .ctle_eye_closed(ctle_closed),

  // override as the sequencer reads it, and the sticky loss status
  .band_override(band_override),
  .override_band(override_band),
  .lost_lock(lost_lock),
  .lost_data(lost_data)
);

// Each edge counter's Gray counts on their own edges and reset
bind edge_counter edge_counter_checks count_checks (
  .clk(clk250),
  .rst_n(count_rst_n),
  .rise_gray(rise_gray),
  .fall_gray(fall_gray)
);

// Every local copy of word_enable, and the gearbox's own copies of its phase
bind rx_logic word_enable_checks enable_checks (
  .clk(clk250),
  .rst_n(&clk250_rst_n),
  .phase(deserialized.phase),
  .copies({loop.word_enable, loop.crossing_sum.enabled, loop.invalid_sum.enabled, loop.vote_sum.enabled,
           equaliser.word_enable, equaliser.crossing_sum.enabled, equaliser.invalid_sum.enabled,
           equaliser.run_sum.enabled, equaliser.single_sum.enabled, equaliser.run_vote_sum.enabled,
           equaliser.single_vote_sum.enabled}),
  .phase_copies({deserialized.vote_phase, deserialized.clk125})
);

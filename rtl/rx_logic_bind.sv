// Binds the rule checker into rx_logic for simulation; synthesis never reads this file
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
  .fine_range(fine_range),
  .no_data(training.no_data_sync),
  .locked(training.locked_sync),
  .eye_bad(training.eye_bad_sync),
  .railed(training.railed_sync),
  .ctle_done(training.ctle_done_sync),
  .ctle_eye_closed(training.ctle_closed_sync),

  // edge counts after the reference side's synchroniser
  .gray({frequency.rise_sync, frequency.fall_sync})
);

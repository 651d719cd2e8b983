`timescale 1ps/1fs
// Buffer and delay line as a chain of single-pole limiters.
// Each cell turns its input's zero crossings into exponential swings toward the rail after a fixed delay, so
// a cell's delay is d0 + tau*ln(1 + |v|/A) and a pulse shorter than the cell can settle is swallowed. The
// pre-driver is a linear stage on its own bias and only delays the CTLE's crossings. Stage 0 is the buffer's
// cell copy and stages 1 to 6 the line's cells, with taps after stages 0, 2, 4 and 6. The cells follow the
// ring's bias, so their delay comes from the ring.
module delay_line (
  input real cell_delay_ps
);
  import model_pkg::*;

  localparam int STAGES = 7;
  localparam int TAPS = 4;
  localparam int KEPT = 256;

  // present segment of every stage: from start_ps it moves from start_mv toward target*A
  real segment_start_ps[STAGES];
  real segment_start_mv[STAGES];
  int  segment_target[STAGES];
  real segment_tau_ps[STAGES];
  real segment_zero_ps[STAGES];
  bit  crossing_pending[STAGES];

  // segments at the taps, circular from oldest to newest
  real tap_start_ps[TAPS][KEPT];
  real tap_start_mv[TAPS][KEPT];
  int  tap_target[TAPS][KEPT];
  real tap_tau_ps[TAPS][KEPT];
  real tap_segment_zero_ps[TAPS][KEPT];
  int  tap_first[TAPS];
  int  tap_count[TAPS];

  // latest zero crossing at each tap up to its last query
  real tap_zero_ps[TAPS];

  initial begin
    load();
    for (int n = 0; n < STAGES; n++) begin
      segment_start_ps[n] = 0;
      segment_start_mv[n] = -tap_swing_mv;
      segment_target[n] = -1;
      segment_tau_ps[n] = cell_tau_ratio * 125.0;
      crossing_pending[n] = 0;
    end
    for (int tap = 0; tap < TAPS; tap++) begin
      tap_first[tap] = 0;
      tap_count[tap] = 0;
      tap_zero_ps[tap] = 0;
    end
  end

  function automatic real stage_tau_ps();
    return cell_tau_ratio * cell_delay_ps;
  endfunction

  function automatic real segment_mv(real start_ps, real start_mv, int target, real tau_ps, real time_ps);
    real rail = target * tap_swing_mv;
    if (time_ps <= start_ps) return start_mv;
    return rail + (start_mv - rail) * $exp(-(time_ps - start_ps) / tau_ps);
  endfunction

  function automatic void keep_tap(int tap, real start_ps, real start_mv, int target, real tau_ps, real zero_ps);
    int slot;
    // while the ring is held nothing samples, so the oldest segment goes
    if (tap_count[tap] == KEPT) begin
      tap_first[tap] = (tap_first[tap] + 1) % KEPT;
      tap_count[tap]--;
    end
    slot = (tap_first[tap] + tap_count[tap]) % KEPT;
    tap_start_ps[tap][slot] = start_ps;
    tap_start_mv[tap][slot] = start_mv;
    tap_target[tap][slot] = target;
    tap_tau_ps[tap][slot] = tau_ps;
    tap_segment_zero_ps[tap][slot] = zero_ps;
    tap_count[tap]++;
  endfunction

  // A stage's input crosses zero toward level. The stage's earlier crossing, if it comes before the new
  // segment starts, goes on to the next stage, and so on down the chain.
  function automatic void drive(int stage, real time_ps, int level);
    real tau_ps;
    real start_ps;
    real start_mv;
    real next_ps;
    int next_level;
    bit passes;

    while (stage < STAGES) begin
      tau_ps = stage_tau_ps();
      start_ps = time_ps + cell_delay_ps - tau_ps * 0.6931471805599453;
      passes = crossing_pending[stage] && segment_zero_ps[stage] < start_ps;
      next_ps = segment_zero_ps[stage];
      next_level = segment_target[stage];

      start_mv = segment_mv(segment_start_ps[stage], segment_start_mv[stage], segment_target[stage],
                            segment_tau_ps[stage], start_ps);
      segment_start_ps[stage] = start_ps;
      segment_start_mv[stage] = start_mv;
      segment_target[stage] = level;
      segment_tau_ps[stage] = tau_ps;
      crossing_pending[stage] = start_mv * level < 0;
      if (crossing_pending[stage])
        segment_zero_ps[stage] = start_ps + tau_ps * $ln(1 + magnitude(start_mv) / tap_swing_mv);
      if (stage % 2 == 0) keep_tap(stage / 2, start_ps, start_mv, level, tau_ps, segment_zero_ps[stage]);

      if (!passes) break;
      stage++;
      time_ps = next_ps;
      level = next_level;
    end
  endfunction

  // A crossing of the CTLE output reaches the first cell through the pre-driver
  function automatic void take(real time_ps, int level);
    drive(0, time_ps + buffer_delay_ps, level);
  endfunction

  // Every CTLE crossing up to horizon_ps has been taken; pass on the crossings that nothing can now cancel
  function automatic void advance(real horizon_ps);
    horizon_ps += buffer_delay_ps;
    for (int n = 0; n < STAGES; n++) begin
      horizon_ps += cell_delay_ps - stage_tau_ps() * 0.6931471805599453;
      if (crossing_pending[n] && segment_zero_ps[n] <= horizon_ps) begin
        crossing_pending[n] = 0;
        if (n < STAGES - 1) drive(n + 1, segment_zero_ps[n], segment_target[n]);
      end
    end
  endfunction

  function automatic void note_zero(int tap, int slot, real time_ps);
    if (tap_start_mv[tap][slot] * tap_target[tap][slot] >= 0) return;
    if (tap_segment_zero_ps[tap][slot] <= time_ps) tap_zero_ps[tap] = tap_segment_zero_ps[tap][slot];
  endfunction

  // Differential tap voltage; queries at one tap must come in time order
  function automatic real tap_mv(int tap, real time_ps);
    int slot;
    while (tap_count[tap] > 1 && tap_start_ps[tap][(tap_first[tap] + 1) % KEPT] <= time_ps) begin
      note_zero(tap, tap_first[tap], tap_start_ps[tap][(tap_first[tap] + 1) % KEPT]);
      tap_first[tap] = (tap_first[tap] + 1) % KEPT;
      tap_count[tap]--;
    end
    slot = tap_first[tap];
    if (tap_count[tap] == 0 || tap_start_ps[tap][slot] > time_ps) return -tap_swing_mv;
    note_zero(tap, slot, time_ps);
    return segment_mv(tap_start_ps[tap][slot], tap_start_mv[tap][slot], tap_target[tap][slot], tap_tau_ps[tap][slot],
                      time_ps);
  endfunction

endmodule

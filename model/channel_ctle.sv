`timescale 1ps/1fs
// Channel, pad and CTLE as one step response per boost code.
// The CTLE output is the settled level plus one step response for every transition of tx_bit, so the
// transmitter's rate offset and jitter reach the line only through the transition times. A step response is
// a table up to tail_start_ps and a sum of exponentials after it, which lets old transitions fold into one
// running sum a time constant. Zero crossings are found on a coarse grid, refined, and handed on in order.
// The CTLE's output compression, ctle_limit_mv*tanh(u/ctle_limit_mv), moves no zero crossing, so only the
// linear sum u is formed here.
module channel_ctle (
  input logic       tx_bit,
  input logic [2:0] boost
);
  import model_pkg::*;

  localparam real GRID_PS = 125;
  localparam real RESOLUTION_PS = 0.05;
  localparam int HISTORY = 1024;

  // transitions younger than the tail, a circular buffer from oldest to newest
  real transition_ps[HISTORY];
  int  transition_level[HISTORY];
  int  oldest = 0;
  int  count = 0;

  // older transitions: the level they settle to, and their exponential sums at checked_ps
  int  settled_level = -1;
  real tail_sum[TAILS_MAX];
  real grid_decay[TAILS_MAX];

  real lead_ps;

  // crossings found, waiting for the delay line
  real crossing_ps[$];
  int  crossing_level[$];

  real checked_ps = 0;
  real checked_mv;

  // the tails across the present grid step as a cubic, while a crossing is refined
  bit  cubic_ready = 0;
  real cubic[4];

  initial begin
    load();
    for (int i = 0; i < TAILS_MAX; i++) begin
      tail_sum[i] = 0;
      grid_decay[i] = i < tail_count ? $exp(-GRID_PS / tail_tau_ps[i]) : 0;
    end

    // the line is decided this far ahead of the last transition
    lead_ps = 0;
    for (int k = 0; k < step_points; k++) begin
      automatic bit early = 1;
      for (int b = 0; b < BOOSTS; b++)
        if (magnitude(step_mv[b * step_points + k]) > 1e-3 * settled_mv[b]) early = 0;
      if (!early) break;
      lead_ps = k * step_dt_ps;
    end
    checked_mv = voltage(0);
  end

  always @(tx_bit) begin
    if ($realtime == 0) settled_level = tx_bit ? 1 : -1;
    else begin
      if (count == HISTORY) $fatal(1, "channel_ctle: more than %0d transitions within one step table", HISTORY);
      transition_ps[(oldest + count) % HISTORY] = $realtime;
      transition_level[(oldest + count) % HISTORY] = tx_bit ? 1 : -1;
      count++;
    end
  end

  // table part of the response to a -1 to +1 transition, age_ps after it
  function automatic real table_mv(int base, real age_ps);
    real position = age_ps / step_dt_ps;
    int index;
    if (position <= 0) return 0;
    index = $rtoi(position);
    if (index >= step_points - 1) return step_mv[base + step_points - 1];
    return step_mv[base + index] + (step_mv[base + index + 1] - step_mv[base + index]) * (position - index);
  endfunction

  // CTLE output at time_ps, at most GRID_PS after checked_ps
  function automatic real voltage(real time_ps);
    int b = int'(boost);
    int base = b * step_points;
    real total = 0.5 * settled_level * settled_mv[b];
    bit on_grid = time_ps == checked_ps + GRID_PS;
    if (cubic_ready && !on_grid) begin
      automatic real s = (time_ps - checked_ps) / GRID_PS;
      total -= cubic[0] + s * (cubic[1] + s * (cubic[2] + s * cubic[3]));
    end
    else
      for (int i = 0; i < tail_count; i++)
        total -= tail_mv[b][i] * tail_sum[i] * (on_grid ? grid_decay[i] : $exp(-(time_ps - checked_ps) / tail_tau_ps[i]));
    // transitions still in flight add nothing yet
    for (int n = 0; n < count; n++) begin
      automatic int k = (oldest + n) % HISTORY;
      if (time_ps - transition_ps[k] <= lead_ps) break;
      total += transition_level[k] * table_mv(base, time_ps - transition_ps[k]);
    end
    return total;
  endfunction

  // Between grid points the tails follow the cubic through both ends' values and slopes. Its error is about
  // 1e-4 of the shortest tail's part, which moves a crossing far less than RESOLUTION_PS, and it saves the
  // exponentials of every refining step.
  function automatic void fit_cubic();
    int b = int'(boost);
    real start_mv = 0;
    real end_mv = 0;
    real start_slope = 0;
    real end_slope = 0;
    for (int i = 0; i < tail_count; i++) begin
      automatic real part = tail_mv[b][i] * tail_sum[i];
      start_mv += part;
      end_mv += part * grid_decay[i];
      start_slope -= part * GRID_PS / tail_tau_ps[i];
      end_slope -= part * grid_decay[i] * GRID_PS / tail_tau_ps[i];
    end
    cubic[0] = start_mv;
    cubic[1] = start_slope;
    cubic[2] = 3 * (end_mv - start_mv) - 2 * start_slope - end_slope;
    cubic[3] = 2 * (start_mv - end_mv) + start_slope + end_slope;
    cubic_ready = 1;
  endfunction

  // Illinois false position between two points of opposite sign
  function automatic real refine(real t_low, real v_low, real t_high, real v_high);
    real t_new = t_low;
    real v_new;
    int side = 0;
    for (int k = 0; k < 30 && t_high - t_low > RESOLUTION_PS; k++) begin
      t_new = t_low + (t_high - t_low) * v_low / (v_low - v_high);
      v_new = voltage(t_new);
      if ((v_new >= 0) == (v_high >= 0)) begin
        t_high = t_new;
        v_high = v_new;
        if (side == -1) v_low *= 0.5;
        side = -1;
      end
      else begin
        t_low = t_new;
        v_low = v_new;
        if (side == 1) v_high *= 0.5;
        side = 1;
      end
      if (magnitude(v_new) < 1e-6) break;
    end
    return t_new;
  endfunction

  // Move transitions older than the table into the exponential sums, kept at checked_ps
  function automatic void fold_tail();
    while (count > 0 && transition_ps[oldest] <= checked_ps - tail_start_ps) begin
      for (int i = 0; i < tail_count; i++)
        tail_sum[i] += transition_level[oldest] * $exp(-(checked_ps - transition_ps[oldest] - tail_start_ps) / tail_tau_ps[i]);
      settled_level = transition_level[oldest];
      oldest = (oldest + 1) % HISTORY;
      count--;
    end
  endfunction

  // Find every crossing up to horizon_ps, which must not pass the last transition by more than lead_ps
  function automatic void advance(real horizon_ps);
    real v_next;
    while (checked_ps + GRID_PS <= horizon_ps) begin
      fold_tail();
      v_next = voltage(checked_ps + GRID_PS);
      if ((v_next >= 0) != (checked_mv >= 0)) begin
        fit_cubic();
        crossing_ps.push_back(refine(checked_ps, checked_mv, checked_ps + GRID_PS, v_next));
        crossing_level.push_back(v_next >= 0 ? 1 : -1);
        cubic_ready = 0;
      end
      checked_ps += GRID_PS;
      checked_mv = v_next;
      for (int i = 0; i < tail_count; i++) tail_sum[i] *= grid_decay[i];
    end
  endfunction

endmodule

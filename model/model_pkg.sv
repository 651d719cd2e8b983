`timescale 1ps/1fs
// Slice model parameters and random numbers, shared by the model's blocks
package model_pkg;

  localparam int BANDS = 16;
  localparam int BOOSTS = 8;
  localparam int SAMPLERS = 8;
  localparam int STEP_POINTS_MAX = 16384;
  localparam int TAILS_MAX = 8;

  // ring, and its optional table at another temperature, which the ring follows by ring_drift_weight
  int  ring_fine_codes[$];
  real ring_mhz[$];
  real ring_drift_mhz[$];
  real ring_drift_weight = 0.0;
  real ring_settle_ps;
  real ring_jitter_ps;

  // buffer and line
  real buffer_delay_ps;
  real line_delay_ratio;
  real cell_tau_ratio;
  real tap_swing_mv;

  // channel, pad and CTLE
  real step_dt_ps;
  int  step_points;
  real step_mv[BOOSTS * STEP_POINTS_MAX];
  real tail_start_ps;
  real ctle_limit_mv;
  int  tail_count;
  real tail_tau_ps[TAILS_MAX];
  real settled_mv[BOOSTS];
  real tail_mv[BOOSTS][TAILS_MAX];

  // samplers
  real sampler_offset_mv[$];
  real sampler_noise_mv;
  real sampler_tau_ps;
  real sampler_window_ps;
  real sampler_aperture_ps;

  // deserializer
  real clk250_delay_ps;
  real output_delay_ps;

  string corner;
  string params_path;
  int unsigned seed;
  bit loaded;

  function automatic real read_real(int fd, string key);
    real value;
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "model parameters %s: garbled or missing value after '%s'", params_path, key);
    return value;
  endfunction

  function automatic int read_int(int fd, string key);
    real value = read_real(fd, key);
    if (value != $floor(value))
      $fatal(1, "model parameters %s: '%s' needs a whole number, got %g", params_path, key, value);
    return int'(value);
  endfunction

  function automatic void require(bit condition, string message);
    if (!condition) $fatal(1, "model parameters %s: %s", params_path, message);
  endfunction

  // Every block calls this at time zero. The file is read once.
  function automatic void load();
    int fd;
    int count;
    int index;
    string key;
    string rest;
    bit seen[string];
    string needed[$] = '{"corner", "ring_fine_codes", "ring_settle_ps", "ring_jitter_ps", "buffer_delay_ps",
                         "line_delay_ratio", "cell_tau_ratio", "tap_swing_mv", "step_dt_ps", "tail_start_ps", "tail_tau_ps", "ctle_limit_mv",
                         "step_points", "sampler_offset_mv", "sampler_noise_mv", "sampler_tau_ps",
                         "sampler_window_ps", "sampler_aperture_ps", "clk250_delay_ps", "output_delay_ps", "end"};
    int ring_rows = 0;
    int drift_rows = 0;
    int step_rows = 0;
    int tail_rows = 0;

    if (loaded) return;
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "no +model_params=PATH given");
    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "model parameters %s: cannot open", params_path);

    while (!seen.exists("end")) begin
      if ($fscanf(fd, "%s", key) != 1) $fatal(1, "model parameters %s: ends before 'end'", params_path);
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      case (key)
        "corner": void'($fscanf(fd, "%s", corner));
        "ring_fine_codes": begin
          count = read_int(fd, key);
          require(count >= 2, "ring_fine_codes needs two codes or more");
          repeat (count) ring_fine_codes.push_back(read_int(fd, key));
        end
        "ring_mhz": begin
          require(ring_fine_codes.size() > 0, "ring_mhz comes before ring_fine_codes");
          index = read_int(fd, key);
          require(index == ring_rows, $sformatf("ring_mhz rows must run from band 0 in order, got band %0d", index));
          repeat (ring_fine_codes.size()) ring_mhz.push_back(read_real(fd, key));
          ring_rows++;
        end
        "ring_drift_mhz": begin
          require(ring_fine_codes.size() > 0, "ring_drift_mhz comes before ring_fine_codes");
          index = read_int(fd, key);
          require(index == drift_rows, $sformatf("ring_drift_mhz rows must run from band 0 in order, got band %0d", index));
          repeat (ring_fine_codes.size()) ring_drift_mhz.push_back(read_real(fd, key));
          drift_rows++;
        end
        "ring_settle_ps": ring_settle_ps = read_real(fd, key);
        "ring_jitter_ps": ring_jitter_ps = read_real(fd, key);
        "buffer_delay_ps": buffer_delay_ps = read_real(fd, key);
        "line_delay_ratio": line_delay_ratio = read_real(fd, key);
        "cell_tau_ratio": cell_tau_ratio = read_real(fd, key);
        "tap_swing_mv": tap_swing_mv = read_real(fd, key);
        "step_dt_ps": step_dt_ps = read_real(fd, key);
        "step_points": step_points = read_int(fd, key);
        "tail_start_ps": tail_start_ps = read_real(fd, key);
        "ctle_limit_mv": ctle_limit_mv = read_real(fd, key);
        "tail_tau_ps": begin
          tail_count = read_int(fd, key);
          require(tail_count >= 1 && tail_count <= TAILS_MAX, $sformatf("tail_tau_ps needs 1 to %0d values", TAILS_MAX));
          for (int k = 0; k < tail_count; k++) tail_tau_ps[k] = read_real(fd, key);
        end
        "tail_mv": begin
          require(tail_count > 0, "tail_mv comes before tail_tau_ps");
          index = read_int(fd, key);
          require(index == tail_rows, $sformatf("tail_mv rows must run from boost 0 in order, got boost %0d", index));
          settled_mv[index] = read_real(fd, key);
          for (int k = 0; k < tail_count; k++) tail_mv[index][k] = read_real(fd, key);
          tail_rows++;
        end
        "step": begin
          require(step_points > 1 && step_points <= STEP_POINTS_MAX,
                  $sformatf("step_points must lie in 2 to %0d", STEP_POINTS_MAX));
          index = read_int(fd, key);
          require(index == step_rows, $sformatf("step rows must run from boost 0 in order, got boost %0d", index));
          for (int k = 0; k < step_points; k++) step_mv[index * step_points + k] = read_real(fd, key);
          step_rows++;
        end
        "sampler_offset_mv": repeat (SAMPLERS) sampler_offset_mv.push_back(read_real(fd, key));
        "sampler_noise_mv": sampler_noise_mv = read_real(fd, key);
        "sampler_tau_ps": sampler_tau_ps = read_real(fd, key);
        "sampler_window_ps": sampler_window_ps = read_real(fd, key);
        "sampler_aperture_ps": sampler_aperture_ps = read_real(fd, key);
        "clk250_delay_ps": clk250_delay_ps = read_real(fd, key);
        "output_delay_ps": output_delay_ps = read_real(fd, key);
        "end": ;
        default: $fatal(1, "model parameters %s: unknown key '%s'", params_path, key);
      endcase
      seen[key] = 1;
    end
    $fclose(fd);

    // presence and range
    foreach (needed[k]) require(seen.exists(needed[k]), $sformatf("'%s' is missing", needed[k]));
    require(ring_rows == BANDS, $sformatf("ring_mhz has %0d bands, not %0d", ring_rows, BANDS));
    require(drift_rows == 0 || drift_rows == BANDS, $sformatf("ring_drift_mhz has %0d bands, not %0d", drift_rows, BANDS));
    require(step_rows == BOOSTS, $sformatf("step has %0d boost codes, not %0d", step_rows, BOOSTS));
    require(tail_rows == BOOSTS, $sformatf("tail_mv has %0d boost codes, not %0d", tail_rows, BOOSTS));
    for (int b = 0; b < BOOSTS; b++) require(settled_mv[b] > 1, $sformatf("boost %0d settles at %g mV", b, settled_mv[b]));
    for (int k = 0; k < tail_count; k++) require(tail_tau_ps[k] > 10, "tail_tau_ps must be above 10 ps");
    require(ring_fine_codes[0] == 0 && ring_fine_codes[ring_fine_codes.size() - 1] == 255,
            "ring_fine_codes must start at 0 and end at 255");
    for (int k = 1; k < ring_fine_codes.size(); k++)
      require(ring_fine_codes[k] > ring_fine_codes[k - 1], "ring_fine_codes must rise");
    foreach (ring_mhz[k]) require(ring_mhz[k] > 50 && ring_mhz[k] < 5000, $sformatf("ring_mhz %g is out of range", ring_mhz[k]));
    foreach (ring_drift_mhz[k])
      require(ring_drift_mhz[k] > 50 && ring_drift_mhz[k] < 5000, $sformatf("ring_drift_mhz %g is out of range", ring_drift_mhz[k]));
    require(ring_settle_ps > 0 && ring_settle_ps < 1e5, "ring_settle_ps out of range");
    require(ring_jitter_ps >= 0 && ring_jitter_ps < 50, "ring_jitter_ps out of range");
    require(buffer_delay_ps > 0 && buffer_delay_ps < 1000, "buffer_delay_ps out of range");
    require(line_delay_ratio > 0.5 && line_delay_ratio < 2, "line_delay_ratio out of range");
    require(cell_tau_ratio > 0 && cell_tau_ratio * $ln(2.0) < 1, "cell_tau_ratio out of range");
    require(tap_swing_mv > 10 && tap_swing_mv < 2000, "tap_swing_mv out of range");
    require(step_dt_ps > 0 && step_dt_ps <= 20, "step_dt_ps out of range");
    require(ctle_limit_mv > 0, "ctle_limit_mv must be positive");
    require(tail_start_ps > 0 && tail_start_ps + 100 <= step_dt_ps * (step_points - 1) + 1e-6,
            "tail_start_ps must leave 100 ps of table after it");
    require(sampler_noise_mv >= 0 && sampler_noise_mv < 100, "sampler_noise_mv out of range");
    require(sampler_tau_ps > 0 && sampler_window_ps > 0, "sampler time constant and window must be positive");
    foreach (sampler_offset_mv[k]) require(sampler_offset_mv[k] > -200 && sampler_offset_mv[k] < 200, "sampler offset out of range");
    require(clk250_delay_ps > 0 && output_delay_ps > 0 && clk250_delay_ps + output_delay_ps < 1500,
            "deserializer delays out of range");
    fill_ring_codes();
    loaded = 1;
  endfunction

  // Ring frequency at every code, linear in fine between the table's codes, and the range of both tables
  real ring_code_mhz[BANDS * 256];
  real ring_drift_code_mhz[BANDS * 256];
  bit  ring_drift_loaded;
  real ring_lowest_mhz;
  real ring_highest_mhz;

  function automatic void fill_ring_codes();
    int count = ring_fine_codes.size();
    int k;
    real low;
    real high;
    real value;

    // the table, then the second one when it is loaded
    ring_drift_loaded = ring_drift_mhz.size() > 0;
    ring_lowest_mhz = ring_mhz[0];
    ring_highest_mhz = ring_mhz[0];
    for (int drift = 0; drift <= int'(ring_drift_loaded); drift++) begin
      for (int index = 0; index < BANDS * count; index++) begin
        value = drift ? ring_drift_mhz[index] : ring_mhz[index];
        if (value < ring_lowest_mhz) ring_lowest_mhz = value;
        if (value > ring_highest_mhz) ring_highest_mhz = value;
      end
      for (int band = 0; band < BANDS; band++) begin
        k = 0;
        for (int fine = 0; fine < 256; fine++) begin
          while (k < count - 2 && fine > ring_fine_codes[k + 1]) k++;
          low = drift ? ring_drift_mhz[band * count + k] : ring_mhz[band * count + k];
          high = drift ? ring_drift_mhz[band * count + k + 1] : ring_mhz[band * count + k + 1];
          value = low + (high - low) * (fine - ring_fine_codes[k]) / (ring_fine_codes[k + 1] - ring_fine_codes[k]);
          if (drift) ring_drift_code_mhz[band * 256 + fine] = value;
          else ring_code_mhz[band * 256 + fine] = value;
        end
      end
    end
  endfunction

  function automatic real table_mhz(int band, int fine);
    int code = band * 256 + fine;
    if (!ring_drift_loaded) return ring_code_mhz[code];
    return (1.0 - ring_drift_weight) * ring_code_mhz[code] + ring_drift_weight * ring_drift_code_mhz[code];
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // xorshift64* streams, one a block
  function automatic longint unsigned seed_stream(int unsigned block);
    longint unsigned state = 64'h9E3779B97F4A7C15 * (longint'(seed) * 1000 + block + 1);
    return state == 0 ? 64'h1 : state;
  endfunction

  function automatic real uniform(inout longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return real'((state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout longint unsigned state);
    real u = uniform(state);
    real w = uniform(state);
    if (u < 1e-300) u = 1e-300;
    return $sqrt(-2.0 * $ln(u)) * $cos(6.283185307179586 * w);
  endfunction

endpackage

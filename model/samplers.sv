`timescale 1ps/1fs
// Samplers: offset, input-referred noise and regeneration with a time constant.
// A decision whose regeneration from |v| to the full swing takes longer than the window is a coin toss.
// Index 0 to 3 are the rising-edge samplers of taps 0 to 3, 4 to 7 the falling-edge ones.
module samplers;
  import model_pkg::*;

  longint unsigned random_state;
  real spare_gauss;
  bit  spare_ready = 0;
  real resolve_mv;
  int  unresolved = 0;

  initial begin
    load();
    random_state = seed_stream(3);
    resolve_mv = tap_swing_mv * $exp(-sampler_window_ps / sampler_tau_ps);
  end

  // Box-Muller gives two normal numbers for one logarithm
  function automatic real noise();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare_gauss;
    end
    radius = uniform(random_state);
    if (radius < 1e-300) radius = 1e-300;
    radius = $sqrt(-2.0 * $ln(radius));
    angle = 6.283185307179586 * uniform(random_state);
    spare_gauss = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  function automatic logic decide(int index, real tap_mv);
    real input_mv = tap_mv + sampler_offset_mv[index];
    if (sampler_noise_mv > 0) input_mv += sampler_noise_mv * noise();
    if (magnitude(input_mv) < resolve_mv) begin
      unresolved++;
      return uniform(random_state) < 0.5;
    end
    return input_mv > 0;
  endfunction

endmodule

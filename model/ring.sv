`timescale 1ps/1fs
// Ring oscillator: integrates its frequency from the band and fine table.
// The replica's vbp follows a code change as a first-order lag, so the frequency moves as
// f(t) = f_code + (f_0 - f_code) * exp(-t / ring_settle_ps), and every period adds a random walk step of
// ring_jitter_ps rms, which the characterisation measures from the cells' and vbp's noise.
// The ring stops with clock low while start is high and restarts from its fall.
module ring (
  input  logic [3:0] band,
  input  logic [7:0] fine,
  input  logic       start,
  output logic       clock,
  output real        frequency_mhz,
  output real        cell_delay_ps
);
  import model_pkg::*;

  longint unsigned random_state;
  real updated_ps;

  function automatic void follow(real f_code_mhz, real time_ps);
    frequency_mhz = f_code_mhz + (frequency_mhz - f_code_mhz) * $exp(-time_ps / ring_settle_ps);
    cell_delay_ps = line_delay_ratio * 1e6 / (16 * frequency_mhz);

    // The lag only moves between codes of the tables, and a weighted code lies
    // between its two tables, so a frequency outside both means a broken table
    // or a broken integration.
    ring_in_table: assert (frequency_mhz >= ring_lowest_mhz * (1 - 1e-9) && frequency_mhz <= ring_highest_mhz * (1 + 1e-9))
      else $error("ring: %g MHz outside the tables' %g to %g MHz", frequency_mhz, ring_lowest_mhz, ring_highest_mhz);
  endfunction

  // frequency at the loop's codes, which must lie inside the table's declared fine codes
  function automatic real code_mhz();
    fine_in_table: assert (!$isunknown({band, fine}) && int'(fine) >= ring_fine_codes[0] &&
                           int'(fine) <= ring_fine_codes[ring_fine_codes.size() - 1])
      else $error("ring: band %0d fine %0d outside the table's codes", band, fine);
    return table_mhz(band, fine);
  endfunction

  // time to the next half cycle, Newton on the lagged phase
  function automatic real half_period_ps(real f_code_mhz);
    real f0 = frequency_mhz * 1e-6;
    real f_code = f_code_mhz * 1e-6;
    real time_ps = 0.5 / f_code;
    real decay;
    for (int k = 0; k < 4; k++) begin
      // A settled ring multiplies the decay by zero, so it is not worked out.
      decay = f0 == f_code ? 0.0 : $exp(-time_ps / ring_settle_ps);

      // phase gained less half a cycle, over the frequency
      time_ps -= (f_code * time_ps + (f0 - f_code) * ring_settle_ps * (1 - decay) - 0.5) / (f_code + (f0 - f_code) * decay);
    end
    return time_ps;
  endfunction

  initial begin
    real f_code_mhz;
    real half_ps;
    real step_ps;

    load();
    random_state = seed_stream(2);
    clock = 0;
    frequency_mhz = code_mhz();
    follow(frequency_mhz, 0);
    forever begin
      if (start) begin
        clock = 0;
        wait (!start);
        follow(code_mhz(), $realtime - updated_ps);
        updated_ps = $realtime;
      end
      f_code_mhz = code_mhz();
      half_ps = half_period_ps(f_code_mhz);
      step_ps = half_ps + ring_jitter_ps * 0.7071067811865476 * gauss(random_state);
      if (step_ps < 0.25 * half_ps) step_ps = 0.25 * half_ps;
      #(step_ps) clock = !clock;
      follow(f_code_mhz, half_ps);
      updated_ps = $realtime;
    end
  end

endmodule

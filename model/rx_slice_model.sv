`timescale 1ps/1fs
// Receiver slice model with the transistor slice's digital ports.
// The ring's clock edges drive everything: at each edge the channel and CTLE are advanced to the edge plus
// their lead, the line's limiters carry the crossings to the taps, and the samplers decide on the tap voltages
// at the clock edge plus their aperture. The falling-edge decisions are released at the next rising edge.
module rx_slice_model (
  input  logic       tx_bit,
  input  logic [3:0] band,
  input  logic [7:0] fine,
  input  logic [2:0] boost,
  input  logic       start,
  output logic [7:0] data,
  output logic [7:0] edges,
  output logic       clk250
);
  import model_pkg::*;

  logic clock;
  real  frequency_mhz;
  real  cell_delay_ps;
  logic [7:0] q = 0;
  logic [3:0] falling = 0;

  ring ring (.band, .fine, .start, .clock, .frequency_mhz, .cell_delay_ps);
  channel_ctle ctle (.tx_bit, .boost);
  delay_line line (.cell_delay_ps);
  samplers sampler ();
  deserializer deserializer (.clock, .q, .data, .edges, .clk250);

  initial load();

  function automatic void settle_taps(real time_ps);
    ctle.advance(time_ps + ctle.lead_ps);
    while (ctle.crossing_ps.size() > 0)
      line.take(ctle.crossing_ps.pop_front(), ctle.crossing_level.pop_front());
    line.advance(time_ps + ctle.lead_ps);
  endfunction

  always @(posedge clock) begin
    automatic real time_ps = $realtime + sampler_aperture_ps;
    settle_taps(time_ps);
    for (int tap = 0; tap < 4; tap++) q[tap] = sampler.decide(tap, line.tap_mv(tap, time_ps));
    q[7:4] = falling;
  end

  // keep the line moving while start holds the ring
  always @(tx_bit) if (start) settle_taps($realtime);

  always @(negedge clock) begin
    automatic real time_ps = $realtime + sampler_aperture_ps;
    settle_taps(time_ps);
    for (int tap = 0; tap < 4; tap++) falling[tap] = sampler.decide(4 + tap, line.tap_mv(tap, time_ps));
  end

endmodule

`timescale 1ps/1fs
// Deserializer: two sampler words a clk250 cycle, oldest bit in data[0].
// At a sampler clock's rising edge the samplers hold, oldest first, the falling-edge decisions of taps 2 and 0
// (q6, q4) and the rising-edge decisions of taps 2 and 0 (q2, q0), with the crossings before them in q7, q5,
// q3 and q1. The older word is banked at one falling edge of the clock and the newer at the next, when clk250
// falls and the outputs change.
module deserializer (
  input  logic       clock,
  input  logic [7:0] q,
  output logic [7:0] data,
  output logic [7:0] edges,
  output logic       clk250
);
  import model_pkg::*;

  logic phase = 0;
  logic [7:0] older = 0;

  initial begin
    load();
    clk250 = 0;
    data = 0;
    edges = 0;
  end

  always @(negedge clock) begin
    if (!phase) begin
      older = q;
      clk250 <= #(clk250_delay_ps) 1;
    end
    else begin
      clk250 <= #(clk250_delay_ps) 0;
      data <= #(clk250_delay_ps + output_delay_ps) {q[0], q[2], q[4], q[6], older[0], older[2], older[4], older[6]};
      edges <= #(clk250_delay_ps + output_delay_ps) {q[1], q[3], q[5], q[7], older[1], older[3], older[5], older[7]};
    end
    phase = !phase;
  end

endmodule

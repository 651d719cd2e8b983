// Edge counters of the ring clock, read from the reference side as Gray codes.
// Each edge of clk250 has its own count of five bits, a prescaler flop in its
// low bit and a four-bit counter above it that steps every other edge. The
// counter's increment is registered in the cycle between its steps, so no path
// holds more than a few gates at the fastest ring. The Gray code of the whole
// count changes one bit per edge, so a reference sample taken mid-change is off
// by at most one edge.
module edge_counter (
  input  logic       clk250,
  input  logic       rst_n,
  output logic [4:0] rise_gray,
  output logic [4:0] fall_gray
);

  logic count_rst_n;

  synchronizer count_reset (.clk(clk250), .rst_n(rst_n), .d(1'b1), .q(count_rst_n));

  // Each prescaler has an inverted copy, one cycle behind, which takes the
  // four Gray register loads off it at the fastest ring. The copy is not the
  // same logic, so synthesis keeps it. Both leave reset low, so the copy reads as set on the first edge,
  // where the increment is still zero and the Gray code keeps its value.
  // The increment runs on every edge and is taken on every other one.
  // Rising edges
  logic       rise_prescaler, rise_prescaler_inverse;
  logic [3:0] rise_count, rise_next;

  always_ff @(posedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      rise_prescaler <= 1'b0;
      rise_prescaler_inverse <= 1'b0;
      rise_count <= '0;
      rise_next <= 4'd0;
      rise_gray <= '0;
    end else begin
      rise_prescaler <= !rise_prescaler;
      rise_prescaler_inverse <= rise_prescaler;
      rise_next <= rise_count + 1'b1;
      if (rise_prescaler)
        rise_count <= rise_next;
      if (!rise_prescaler_inverse)
        rise_gray[4:1] <= rise_next ^ (rise_next >> 1);
      rise_gray[0] <= rise_prescaler ? rise_next[0] : !rise_count[0];
    end
  end

  // Falling edges, the same counter on the other edge
  logic       fall_prescaler, fall_prescaler_inverse;
  logic [3:0] fall_count, fall_next;

  always_ff @(negedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      fall_prescaler <= 1'b0;
      fall_prescaler_inverse <= 1'b0;
      fall_count <= '0;
      fall_next <= 4'd0;
      fall_gray <= '0;
    end else begin
      fall_prescaler <= !fall_prescaler;
      fall_prescaler_inverse <= fall_prescaler;
      fall_next <= fall_count + 1'b1;
      if (fall_prescaler)
        fall_count <= fall_next;
      if (!fall_prescaler_inverse)
        fall_gray[4:1] <= fall_next ^ (fall_next >> 1);
      fall_gray[0] <= fall_prescaler ? fall_next[0] : !fall_count[0];
    end
  end

endmodule

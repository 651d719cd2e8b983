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

  // Rising edges
  logic       rise_prescaler;
  logic [3:0] rise_count, rise_next;

  always_ff @(posedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      rise_prescaler <= 1'b0;
      rise_count <= '0;
      rise_next <= 4'd1;
      rise_gray <= '0;
    end else begin
      rise_prescaler <= !rise_prescaler;
      if (rise_prescaler) begin
        rise_count <= rise_next;
        rise_gray <= {rise_next ^ (rise_next >> 1), rise_next[0]};
      end else begin
        rise_next <= rise_count + 1'b1;
        rise_gray[0] <= !rise_count[0];
      end
    end
  end

  // Falling edges, the same counter on the other edge
  logic       fall_prescaler;
  logic [3:0] fall_count, fall_next;

  always_ff @(negedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      fall_prescaler <= 1'b0;
      fall_count <= '0;
      fall_next <= 4'd1;
      fall_gray <= '0;
    end else begin
      fall_prescaler <= !fall_prescaler;
      if (fall_prescaler) begin
        fall_count <= fall_next;
        fall_gray <= {fall_next ^ (fall_next >> 1), fall_next[0]};
      end else begin
        fall_next <= fall_count + 1'b1;
        fall_gray[0] <= !fall_count[0];
      end
    end
  end

endmodule

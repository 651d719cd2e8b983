// Edge counters of the ring clock, read from the reference side as Gray codes.
// Each edge of clk250 has its own count of five bits: a prescaler in the low
// bit and a four-bit count above it that steps every other edge. The count's
// increment is registered on the edge between two steps, and the count takes
// it on the next, so every register loads on every edge and no path holds
// more than an increment or an exclusive-or at the fastest ring. The Gray
// code of the whole count changes one bit per edge, so a reference sample
// taken mid-change is off by at most one edge.
module edge_counter (
  input  logic       clk250,
  input  logic       rst_n,
  output logic [4:0] rise_gray,
  output logic [4:0] fall_gray
);

  logic count_rst_n;

  synchronizer count_reset (.clk(clk250), .rst_n(rst_n), .d(1'b1), .q(count_rst_n));

  // The falling-edge counter has a reset synchroniser of its own on the falling
  // edge, so its release is timed over a whole cycle instead of half of one.
  logic fall_reset_meta, fall_rst_n;

  always_ff @(negedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      fall_reset_meta <= 1'b0;
      fall_rst_n <= 1'b0;
    end else begin
      fall_reset_meta <= 1'b1;
      fall_rst_n <= fall_reset_meta;
    end
  end

  // After edge 2m and 2m + 1 the count reads m, and after 2m - 1 and 2m the
  // increment reads m, so each takes the other on every edge. The low Gray
  // bit toggles on odd edges, where the prescaler was low.
  // Rising edges
  logic       rise_prescaler;
  logic [3:0] rise_count, rise_next;

  always_ff @(posedge clk250 or negedge count_rst_n) begin
    if (!count_rst_n) begin
      rise_prescaler <= 1'b0;
      rise_count <= '0;
      rise_next <= '0;
      rise_gray <= '0;
    end else begin
      rise_prescaler <= !rise_prescaler;
      rise_next <= rise_count + 1'b1;
      rise_count <= rise_next;
      rise_gray[4:1] <= rise_next ^ (rise_next >> 1);
      rise_gray[0] <= rise_gray[0] ^ !rise_prescaler;
    end
  end

  // Falling edges, the same counter on the other edge
  logic       fall_prescaler;
  logic [3:0] fall_count, fall_next;

  always_ff @(negedge clk250 or negedge fall_rst_n) begin
    if (!fall_rst_n) begin
      fall_prescaler <= 1'b0;
      fall_count <= '0;
      fall_next <= '0;
      fall_gray <= '0;
    end else begin
      fall_prescaler <= !fall_prescaler;
      fall_next <= fall_count + 1'b1;
      fall_count <= fall_next;
      fall_gray[4:1] <= fall_next ^ (fall_next >> 1);
      fall_gray[0] <= fall_gray[0] ^ !fall_prescaler;
    end
  end

endmodule

`timescale 1ns/1ps
// Reset test of rx_logic: no output bit may be X or Z in reset or after release
module reset_bench;

  logic        ref_clk = 1'b0;
  logic        clk250 = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [7:0]  data = '0;
  logic [7:0]  edges = '0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic [2:0]  boost;
  logic        start, clk125, ready, locked;
  logic [15:0] rx_word;
  logic [3:0]  failure, state;

  always #4 ref_clk = !ref_clk;
  always #2 clk250 = !clk250;

  rx_logic dut (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk250, .data, .edges, .band, .fine, .boost, .start,
    .clk125, .rx_word, .ready, .locked, .failure, .state);

  localparam int WIDTH = 32 + 1 + 1 + 4 + 8 + 3 + 1 + 1 + 16 + 1 + 1 + 4 + 4;

  wire [WIDTH-1:0] outputs = {prdata, pready, pslverr, band, fine, boost, start, clk125, rx_word, ready, locked,
                              failure, state};

  logic [WIDTH-1:0] unknown = '0;

  task automatic check(input string moment);
    int count = 0;
    for (int i = 0; i < WIDTH; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        count++;
      end
    end
    $display("%s: %0d of %0d output bits unknown", moment, count, WIDTH);
  endtask

  initial begin
    int total;

    #100 check("in reset");
    rst_n = 1'b1;
    #1000 check("1 us after release");

    total = 0;
    for (int i = 0; i < WIDTH; i++)
      total += unknown[i];
    $display("unknown_outputs = %0d", total);
    $display("outputs_checked = %0d", WIDTH);
    $finish;
  end

endmodule

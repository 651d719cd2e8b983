`timescale 1ps/1ps
// Runs the edge counter with the rule checkers bound, at the fastest ring, through a reset in mid-count
module edge_counter_driver;
  logic       clk250 = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] rise_gray, fall_gray;

  // 800 MHz ring, so clk250 at 400 MHz
  always #1250 clk250 = !clk250;

  edge_counter counter (.*);

  initial begin
    repeat (3) @(posedge clk250);
    #300 rst_n = 1'b1;
    repeat (100) @(posedge clk250);
    #700 rst_n = 1'b0;
    repeat (3) @(posedge clk250);
    #300 rst_n = 1'b1;
    repeat (77) @(posedge clk250);
    if (rise_gray == '0 || fall_gray == '0)
      $fatal(1, "the counts did not run");
    $display("done");
    $finish;
  end
endmodule

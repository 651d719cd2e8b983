`timescale 1ps/1ps
// Drives word_enable_checks directly, one named sequence a run (+sequence=NAME)
module word_enable_checks_driver;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        phase = 1'b0;
  logic [12:0] copies = '1;
  logic [1:0]  phase_copies = '0;

  // copy 5 can hold its value over edges, or run inverted
  int   hold_edges = 0;
  logic inverted = 1'b0;

  always #2000 clk = !clk;

  word_enable_checks checks (.*);

  always @(posedge clk) begin
    if (rst_n) begin
      phase <= !phase;
      phase_copies <= {2{!phase}};
      for (int k = 0; k < 13; k++)
        if (k != 5)
          copies[k] <= phase;
      if (hold_edges > 0)
        hold_edges <= hold_edges - 1;
      else
        copies[5] <= phase ^ inverted;
    end
  end

  string sequence_name;

  initial begin
    if (!$value$plusargs("sequence=%s", sequence_name))
      $fatal(1, "no +sequence= given");
    #5000 rst_n = 1'b1;
    repeat (4) @(negedge clk);

    case (sequence_name)
      "in_step": ;
      "slip_one_edge": hold_edges = 1;
      "toggle_inverted": inverted = 1'b1;
      default: $fatal(1, "unknown sequence %s", sequence_name);
    endcase

    repeat (8) @(negedge clk);
    $display("done");
    $finish;
  end
endmodule

// Checks the loop's vote sign against a plain count of the word's votes
module vote_sign_bench;
  logic       clk250 = 1'b0, rst_n = 1'b0;
  logic [7:0] data = '0, edges = '0;
  logic       up, down;

  vote_sign dut (.clk250(clk250), .rst_n(rst_n), .data(data), .edges(edges), .up(up), .down(down));

  always #2 clk250 = !clk250;

  // the expected sign of a word, given the last bit of the word previous it
  function automatic int balance(input logic [7:0] word, input logic [7:0] samples, input logic older);
    int sum;
    sum = 0;
    for (int k = 0; k < 8; k++) begin
      logic previous;
      previous = k == 0 ? older : word[k - 1];
      if (word[k] != previous)
        sum += samples[k] == word[k] ? 1 : -1;
    end
    return sum;
  endfunction

  int checked = 0, mismatches = 0, ups = 0, downs = 0, ties = 0;
  int expected, words;
  logic older = 1'b0;

  task automatic apply(input logic [7:0] word, input logic [7:0] samples);
    @(negedge clk250);
    data = word;
    edges = samples;
    expected = balance(word, samples, older);
    older = word[7];
    @(negedge clk250);
    checked++;
    if (up != (expected > 0) || down != (expected < 0))
      mismatches++;
    ups += int'(up);
    downs += int'(down);
    ties += int'(!up && !down);
  endtask

  // a second word on every cycle between the checks, so position 0 sees a changing last bit
  task automatic apply_random();
    logic [7:0] word, samples;
    word = 8'($urandom);
    samples = $urandom_range(0, 2) == 0 ? 8'($urandom) : word ^ 8'($urandom & $urandom & $urandom);
    apply(word, samples);
  endtask

  initial begin
    if (!$value$plusargs("words=%d", words)) begin
      $display("no word count given");
      $fatal(1);
    end
    repeat (3) @(negedge clk250);
    rst_n = 1'b1;

    // known answers: eight late crossings, eight early ones, one of each, none
    apply(8'b01010101, 8'b01010101);
    $display("all_late %0d %0d", up, down);
    apply(8'b10101010, 8'b01010101);
    $display("all_early %0d %0d", up, down);
    apply(8'b11111110, 8'b00000000);
    $display("one_each %0d %0d", up, down);
    apply(8'b11111111, 8'b00000000);
    $display("none %0d %0d", up, down);

    checked = 0;
    mismatches = 0;
    ups = 0;
    downs = 0;
    ties = 0;
    repeat (words) apply_random();
    $display("checked %0d", checked);
    $display("mismatches %0d", mismatches);
    $display("ups %0d", ups);
    $display("downs %0d", downs);
    $display("ties %0d", ties);
    $display("done");
    $finish;
  end
endmodule

// Known-answer bench of prbs_check: PRBS words with counted bit errors, a stopped
// transmitter, and a word enable that is high every other cycle
module prbs_check_bench;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        word_enable = 1'b0;
  logic        enable = 1'b1;
  logic        prbs31 = 1'b0;
  logic        clear = 1'b0;
  logic [15:0] word = '0;
  logic        synced;
  logic [31:0] errors, bits;

  prbs_check pattern_check (.clk250(clk), .rst_n, .word_enable, .enable, .prbs31, .clear, .word, .synced, .errors, .bits);

  always #2 clk = !clk;

  logic [30:0] lfsr = '1;
  int          resyncs = 0;
  logic        stopped = 1'b0;

  always @(posedge synced) if (stopped) resyncs++;

  function automatic logic [15:0] next_word(input logic long);
    logic [15:0] bits_out;
    for (int j = 0; j < 16; j++) begin
      logic fresh;
      fresh = long ? lfsr[30] ^ lfsr[27] : lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[29:0], fresh};
      bits_out[j] = fresh;
    end
    return bits_out;
  endfunction

  // one word, with the given number of its bits flipped, over two clock cycles
  task automatic send(input int flips, input logic zero = 1'b0);
    logic [15:0] value;
    value = zero ? 16'd0 : next_word(prbs31);
    for (int j = 0; j < flips; j++)
      value[j] = !value[j];
    @(negedge clk);
    word = value;
    word_enable = 1'b1;
    @(negedge clk);
    word_enable = 1'b0;
  endtask

  initial begin
    int injected;
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode= given");
    prbs31 = mode == "prbs31";
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);

    repeat (20) send(0);
    $display("synced_clean %0d", synced);

    clear = 1'b1;
    repeat (2) send(0);
    clear = 1'b0;
    repeat (8) send(0);
    $display("errors_after_clear %0d", errors);

    // 1 to 5 flips a word, under the bound of 6 that drops the sync
    injected = 0;
    for (int n = 0; n < 300; n++) begin
      send(1 + n % 5);
      injected += 1 + n % 5;
    end
    repeat (8) send(0);
    $display("injected %0d", injected);
    $display("errors %0d", errors);
    $display("bits %0d", bits);
    $display("synced_errors %0d", synced);

    // the transmitter stops low
    stopped = 1'b1;
    repeat (40) send(0, 1'b1);
    $display("synced_stopped %0d", synced);
    $display("resyncs %0d", resyncs);
    $display("done");
    $finish;
  end
endmodule

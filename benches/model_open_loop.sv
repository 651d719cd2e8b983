`timescale 1ps/1fs
// Open-loop check of the slice model: fixed codes, PRBS7 at a quarter of the ring, errors counted
module model_open_loop;

  logic [1:0] pattern = 0;
  real ui_ps = 500;
  real phase_ps = 0;
  real release_ps = 8000;
  real sj_uipp = 0;
  real sj_mhz = 1;
  real rj_ps = 1;
  logic inject_error = 0;
  logic tx_bit;
  logic [3:0] band = 8;
  logic [7:0] fine = 128;
  logic [2:0] boost = 3;
  logic start = 1;
  logic [7:0] data;
  logic [7:0] edges;
  logic clk250;

  transmitter transmitter (.pattern, .ui_ps, .sj_uipp, .sj_mhz, .rj_ps, .inject_error, .tx_bit);
  rx_slice_model slice (.tx_bit, .band, .fine, .boost, .start, .data, .edges, .clk250);

  // PRBS7 self-check on the received words, oldest bit first
  logic [6:0] history = 0;
  longint unsigned received = 0;
  longint unsigned errors = 0;
  longint unsigned words = 0;
  int late = 0;
  int early = 0;
  logic previous = 0;

  always @(posedge clk250) begin
    if (words > 0 && pattern != 0) begin
      for (int k = 0; k < 8; k++) begin
        if (received >= 7 + 64 && data[k] != (history[6] ^ history[5])) errors++;
        if (data[k] != previous) begin
          if (edges[k] == data[k]) late++;
          else early++;
        end
        previous = data[k];
        history = {history[5:0], data[k]};
        received++;
      end
    end
    words++;
  end

  initial begin
    automatic int value;
    automatic longint unsigned bits = 200000;
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("fine=%d", value)) fine = value;
    if ($value$plusargs("boost=%d", value)) boost = value;
    if ($value$plusargs("bits=%d", value)) bits = value;
    void'($value$plusargs("ui_ps=%f", ui_ps));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("sj_uipp=%f", sj_uipp));

    // the transmitter already sends while start holds the ring
    void'($value$plusargs("release_ps=%f", release_ps));
    #(2000 + phase_ps) pattern = 1;
    #(release_ps - 2000 - phase_ps) start = 0;
    #(bits * ui_ps);
    $display("bits = %0d", received > 71 ? received - 71 : 0);
    $display("errors = %0d", errors);
    $display("votes_late = %0d", late);
    $display("votes_early = %0d", early);
    $display("ring_mhz = %.4f", slice.frequency_mhz);
    $display("unresolved = %0d", slice.sampler.unresolved);
    $finish;
  end

endmodule

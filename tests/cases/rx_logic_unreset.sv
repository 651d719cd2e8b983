// Stand-in rx_logic for the reset test: state from a flop with no reset, rx_word left undriven
module rx_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        clk250,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [2:0]  boost,
  output logic        start,
  output logic        clk125,
  output wire  [15:0] rx_word,
  output logic        ready,
  output logic        locked,
  output logic [3:0]  failure,
  output logic [3:0]  state
);

  always_ff @(posedge ref_clk)
    if (psel) state <= 4'd1;

  assign prdata = '0;
  assign pready = 1'b1;
  assign pslverr = 1'b0;
  assign band = 4'd8;
  assign fine = 8'd128;
  assign boost = '0;
  assign start = 1'b0;
  assign clk125 = 1'b0;
  assign ready = 1'b0;
  assign locked = 1'b0;
  assign failure = '0;

endmodule

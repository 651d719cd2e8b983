// APB3 access to rx_logic, included inside a bench module that declares
// ref_clk, psel, penable, pwrite, paddr, pwdata and prdata

localparam logic [7:0] RX_CONTROL     = 8'h00;
localparam logic [7:0] RX_STATUS      = 8'h04;
localparam logic [7:0] RX_CODES       = 8'h08;
localparam logic [7:0] RX_START_CODES = 8'h0C;
localparam logic [7:0] RX_OVERRIDE    = 8'h10;
localparam logic [7:0] RX_LOOP        = 8'h14;
localparam logic [7:0] RX_TIMEOUT     = 8'h18;
localparam logic [7:0] RX_START_HOLD  = 8'h1C;
localparam logic [7:0] RX_FINE_LSB    = 8'h20;
localparam logic [7:0] RX_FINE_ERROR  = 8'h24;
localparam logic [7:0] RX_WINDOW      = 8'h28;
localparam logic [7:0] RX_LOCK_STATS  = 8'h2C;
localparam logic [7:0] RX_CTLE_RESULT = 8'h30;
localparam logic [7:0] RX_LOCK_TIME   = 8'h34;
localparam logic [7:0] RX_READY_TIME  = 8'h38;
localparam logic [7:0] RX_PRBS_ERRORS = 8'h3C;
localparam logic [7:0] RX_PRBS_BITS   = 8'h40;

// CONTROL fields
localparam logic [31:0] RX_TRAIN        = 32'h01;
localparam logic [31:0] RX_MODE_MISSION = 32'h00;
localparam logic [31:0] RX_MODE_PRBS    = 32'h04;
localparam logic [31:0] RX_MODE_HOLD    = 32'h08;
localparam logic [31:0] RX_PRBS31       = 32'h10;
localparam logic [31:0] RX_PRBS_CLEAR   = 32'h20;

// sequencer states (STATUS bits 11:8)
localparam int RX_STATE_IDLE   = 0;
localparam int RX_STATE_START  = 1;
localparam int RX_STATE_BAND   = 2;
localparam int RX_STATE_FINE   = 3;
localparam int RX_STATE_LOCK   = 4;
localparam int RX_STATE_CTLE   = 5;
localparam int RX_STATE_RELOCK = 6;
localparam int RX_STATE_READY  = 7;
localparam int RX_STATE_FAILED = 8;

// failure codes (STATUS bits 7:4)
localparam int RX_NO_CLOCK       = 1;
localparam int RX_BAND_TIMEOUT   = 2;
localparam int RX_FINE_RANGE     = 3;
localparam int RX_FINE_TIMEOUT   = 4;
localparam int RX_NO_DATA        = 5;
localparam int RX_NO_LOCK        = 6;
localparam int RX_EYE_CLOSED     = 7;
localparam int RX_CTLE_TIMEOUT   = 8;
localparam int RX_RELOCK_TIMEOUT = 9;
localparam int RX_LINK_LOST      = 10;
localparam int RX_BAND_REFUSED   = 11;

// STATUS fields
localparam int RX_STATUS_PRBS_SYNCED = 12;
localparam int RX_STATUS_LOST_LOCK   = 14;
localparam int RX_STATUS_LOST_DATA   = 15;

// Inputs change on the falling edge of ref_clk, half a cycle from the
// registers' sampling edge, so the bench never races the logic.
task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
  @(negedge ref_clk);
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b1;
  paddr = address;
  pwdata = value;
  @(negedge ref_clk);
  penable = 1'b1;
  @(negedge ref_clk);
  psel = 1'b0;
  penable = 1'b0;
  pwrite = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] value);
  @(negedge ref_clk);
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b0;
  paddr = address;
  @(negedge ref_clk);
  penable = 1'b1;
  @(negedge ref_clk);
  value = prdata;
  psel = 1'b0;
  penable = 1'b0;
endtask

// APB3 register block on the reference clock
module registers (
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

  output logic        train,
  output logic [1:0]  mode,
  output logic        prbs31,
  output logic        prbs_clear,
  output logic [3:0]  start_band,
  output logic [7:0]  start_fine,
  output logic [2:0]  start_boost,
  output logic [3:0]  override_band,
  output logic [7:0]  override_fine,
  output logic [2:0]  override_boost,
  output logic        band_override,
  output logic        fine_override,
  output logic        boost_override,
  output logic [3:0]  ki_shift,
  output logic [7:0]  kp_force,
  output logic [3:0]  lock_bound,
  output logic [3:0]  eye_bound,
  output logic [7:0]  imbalance_bound,
  output logic [7:0]  band_timeout,
  output logic [7:0]  fine_timeout,
  output logic [7:0]  lock_timeout,
  output logic [7:0]  ctle_timeout,
  output logic [7:0]  start_hold,

  input  logic        ready,
  input  logic        locked,
  input  logic [3:0]  failure,
  input  logic [3:0]  state,
  input  logic        prbs_synced,
  input  logic        clock_ok,
  input  logic [3:0]  band,
  input  logic [7:0]  fine,
  input  logic [2:0]  boost,
  input  logic [15:0] lsb_ppm,
  input  logic [7:0]  kp,
  input  logic [15:0] error_ppm,
  input  logic [15:0] window_count,
  input  logic [10:0] lock_crossings,
  input  logic [10:0] lock_invalid,
  input  logic [7:0]  ctle_open,
  input  logic [2:0]  ctle_boost,
  input  logic        ctle_done,
  input  logic [31:0] lock_cycles,
  input  logic [31:0] ready_cycles,
  input  logic [31:0] prbs_errors,
  input  logic [31:0] prbs_bits
);

  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] STATUS      = 8'h04;
  localparam logic [7:0] CODES       = 8'h08;
  localparam logic [7:0] START_CODES = 8'h0C;
  localparam logic [7:0] OVERRIDE    = 8'h10;
  localparam logic [7:0] LOOP        = 8'h14;
  localparam logic [7:0] TIMEOUT     = 8'h18;
  localparam logic [7:0] START_HOLD  = 8'h1C;
  localparam logic [7:0] FINE_LSB    = 8'h20;
  localparam logic [7:0] FINE_ERROR  = 8'h24;
  localparam logic [7:0] WINDOW      = 8'h28;
  localparam logic [7:0] LOCK_STATS  = 8'h2C;
  localparam logic [7:0] CTLE_RESULT = 8'h30;
  localparam logic [7:0] LOCK_TIME   = 8'h34;
  localparam logic [7:0] READY_TIME  = 8'h38;
  localparam logic [7:0] PRBS_ERRORS = 8'h3C;
  localparam logic [7:0] PRBS_BITS   = 8'h40;

  logic write, setup;
  assign write = psel && penable && pwrite;
  assign setup = psel && !penable;
  assign pready = 1'b1;

  // read data
  logic [31:0] read_data;
  logic        known;

  always_comb begin
    known = 1'b1;
    read_data = '0;
    case (paddr)
      CONTROL:     read_data = {27'd0, prbs31, mode, 2'b00};
      STATUS:      read_data = {18'd0, clock_ok, prbs_synced, state, failure, 2'b00, locked, ready};
      CODES:       read_data = {13'd0, boost, fine, 4'd0, band};
      START_CODES: read_data = {13'd0, start_boost, start_fine, 4'd0, start_band};
      OVERRIDE:    read_data = {5'd0, boost_override, fine_override, band_override, 5'd0, override_boost,
                                override_fine, 4'd0, override_band};
      LOOP:        read_data = {kp_force, imbalance_bound, eye_bound, lock_bound, 4'd0, ki_shift};
      TIMEOUT:     read_data = {ctle_timeout, lock_timeout, fine_timeout, band_timeout};
      START_HOLD:  read_data = {24'd0, start_hold};
      FINE_LSB:    read_data = {8'd0, kp, lsb_ppm};
      FINE_ERROR:  read_data = {{16{error_ppm[15]}}, error_ppm};
      WINDOW:      read_data = {16'd0, window_count};
      LOCK_STATS:  read_data = {5'd0, lock_invalid, 5'd0, lock_crossings};
      CTLE_RESULT: read_data = {19'd0, ctle_done, 1'b0, ctle_boost, ctle_open};
      LOCK_TIME:   read_data = lock_cycles;
      READY_TIME:  read_data = ready_cycles;
      PRBS_ERRORS: read_data = prbs_errors;
      PRBS_BITS:   read_data = prbs_bits;
      default:     known = 1'b0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata <= pwrite ? 32'd0 : read_data;
      pslverr <= !known;
    end
  end

  // writes
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      train <= 1'b0;
      prbs_clear <= 1'b0;
      mode <= 2'd0;
      prbs31 <= 1'b0;
      start_band <= 4'd8;
      start_fine <= 8'd128;
      start_boost <= 3'd0;
      override_band <= '0;
      override_fine <= '0;
      override_boost <= '0;
      band_override <= 1'b0;
      fine_override <= 1'b0;
      boost_override <= 1'b0;
      ki_shift <= 4'd5;
      kp_force <= 8'd0;
      lock_bound <= 4'd2;
      eye_bound <= 4'd1;
      imbalance_bound <= 8'd96;
      band_timeout <= 8'd4;
      fine_timeout <= 8'd24;
      lock_timeout <= 8'd12;
      ctle_timeout <= 8'd16;
      start_hold <= 8'd8;
    end else begin
      train <= 1'b0;
      if (write) begin
        case (paddr)
          CONTROL: begin
            train <= pwdata[0];
            mode <= pwdata[3:2];
            prbs31 <= pwdata[4];
            prbs_clear <= pwdata[5];
          end
          START_CODES: begin
            start_band <= pwdata[3:0];
            start_fine <= pwdata[15:8];
            start_boost <= pwdata[18:16];
          end
          OVERRIDE: begin
            override_band <= pwdata[3:0];
            override_fine <= pwdata[15:8];
            override_boost <= pwdata[18:16];
            band_override <= pwdata[24];
            fine_override <= pwdata[25];
            boost_override <= pwdata[26];
          end
          LOOP: begin
            ki_shift <= pwdata[3:0];
            lock_bound <= pwdata[11:8];
            eye_bound <= pwdata[15:12];
            imbalance_bound <= pwdata[23:16];
            kp_force <= pwdata[31:24];
          end
          TIMEOUT: begin
            band_timeout <= pwdata[7:0];
            fine_timeout <= pwdata[15:8];
            lock_timeout <= pwdata[23:16];
            ctle_timeout <= pwdata[31:24];
          end
          START_HOLD: start_hold <= pwdata[7:0];
          default: ;
        endcase
      end
    end
  end

endmodule

// APB3 register block on the reference clock.
// The codes and loop settings are written into one set of fields and copied
// into the set that the logic reads when a training is written, so nothing
// that the ring side reads changes while it runs. The time-outs are read on
// the reference side alone and take effect at once. The mode is changed
// after ready, so it is never copied, and it takes effect in ready only.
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
  input  logic        lost_lock,
  input  logic        lost_data,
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
  input  logic        ctle_eye_closed,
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

  localparam logic [1:0] MISSION = 2'd0;

  // Limits of the written values. A ki_shift above 10 gives the integral
  // path a step of zero. A bound of 4/16 invalid patterns or more passes a
  // closed eye, which gives a quarter, and an imbalance bound over 128 passed
  // every code of the 30 dB channel, which read 141 to 311.
  localparam logic [3:0] KI_SHIFT_HIGHEST  = 4'd10;
  localparam logic [3:0] BOUND_LOWEST      = 4'd1;
  localparam logic [3:0] BOUND_HIGHEST     = 4'd3;
  localparam logic [7:0] IMBALANCE_HIGHEST = 8'd128;
  localparam logic [7:0] TIMEOUT_LOWEST    = 8'd1;

  typedef struct packed {
    logic [3:0] start_band;
    logic [7:0] start_fine;
    logic [2:0] start_boost;
    logic [3:0] override_band;
    logic [7:0] override_fine;
    logic [2:0] override_boost;
    logic       band_override;
    logic       fine_override;
    logic       boost_override;
    logic [3:0] ki_shift;
    logic [7:0] kp_force;
    logic [3:0] lock_bound;
    logic [3:0] eye_bound;
    logic [7:0] imbalance_bound;
  } settings_t;

  // Reset values in the order of settings_t. Icarus reads no named
  // assignment pattern, so the fields are concatenated.
  localparam settings_t DEFAULTS = {
    4'd8, 8'd128, 3'd0,                   // start codes
    4'd0, 8'd0, 3'd0, 1'b0, 1'b0, 1'b0,   // overrides
    4'd5, 8'd0, 4'd2, 4'd1, 8'd96};       // loop

  function automatic logic [3:0] limit4(input logic [3:0] value, input logic [3:0] lowest,
                                        input logic [3:0] highest);
    return value < lowest ? lowest : value > highest ? highest : value;
  endfunction

  function automatic logic [7:0] limit8(input logic [7:0] value, input logic [7:0] lowest,
                                        input logic [7:0] highest);
    return value < lowest ? lowest : value > highest ? highest : value;
  endfunction

  settings_t  written, trained;
  logic [1:0] mode_written;

  assign start_band = trained.start_band;
  assign start_fine = trained.start_fine;
  assign start_boost = trained.start_boost;
  assign override_band = trained.override_band;
  assign override_fine = trained.override_fine;
  assign override_boost = trained.override_boost;
  assign band_override = trained.band_override;
  assign fine_override = trained.fine_override;
  assign boost_override = trained.boost_override;
  assign ki_shift = trained.ki_shift;
  assign kp_force = trained.kp_force;
  assign lock_bound = trained.lock_bound;
  assign eye_bound = trained.eye_bound;
  assign imbalance_bound = trained.imbalance_bound;

  // mode in effect
  assign mode = ready ? mode_written : MISSION;

  logic write, setup;
  assign write = psel && penable && pwrite;
  assign setup = psel && !penable;
  assign pready = 1'b1;

  // read data, a table indexed by the word address so that paddr's bits
  // select through a mux tree instead of a full decode per register
  logic [31:0] read_table [32];
  logic [31:0] read_data;
  logic        known;

  always_comb begin
    for (int index = 0; index < 32; index++)
      read_table[index] = '0;
    read_table[CONTROL[6:2]]     = {27'd0, prbs31, mode_written, 2'b00};
    read_table[STATUS[6:2]]      = {16'd0, lost_data, lost_lock, clock_ok, prbs_synced, state, failure, 2'b00,
                                    locked, ready};
    read_table[CODES[6:2]]       = {13'd0, boost, fine, 4'd0, band};
    read_table[START_CODES[6:2]] = {13'd0, written.start_boost, written.start_fine, 4'd0, written.start_band};
    read_table[OVERRIDE[6:2]]    = {5'd0, written.boost_override, written.fine_override, written.band_override,
                                    5'd0, written.override_boost, written.override_fine, 4'd0,
                                    written.override_band};
    read_table[LOOP[6:2]]        = {written.kp_force, written.imbalance_bound, written.eye_bound,
                                    written.lock_bound, 4'd0, written.ki_shift};
    read_table[TIMEOUT[6:2]]     = {ctle_timeout, lock_timeout, fine_timeout, band_timeout};
    read_table[START_HOLD[6:2]]  = {24'd0, start_hold};
    read_table[FINE_LSB[6:2]]    = {8'd0, kp, lsb_ppm};
    read_table[FINE_ERROR[6:2]]  = {{16{error_ppm[15]}}, error_ppm};
    read_table[WINDOW[6:2]]      = {16'd0, window_count};
    read_table[LOCK_STATS[6:2]]  = {5'd0, lock_invalid, 5'd0, lock_crossings};
    read_table[CTLE_RESULT[6:2]] = {19'd0, ctle_done, ctle_eye_closed, ctle_boost, ctle_open};
    read_table[LOCK_TIME[6:2]]   = lock_cycles;
    read_table[READY_TIME[6:2]]  = ready_cycles;
    read_table[PRBS_ERRORS[6:2]] = prbs_errors;
    read_table[PRBS_BITS[6:2]]   = prbs_bits;
  end

  assign known = paddr[1:0] == 2'b00 && paddr <= PRBS_BITS;
  assign read_data = known ? read_table[paddr[6:2]] : '0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata <= pwrite ? 32'd0 : read_data;
      pslverr <= !known;
    end
  end

  // The address and data are taken in the setup phase, which APB holds into
  // the access phase, so a write does not wait on paddr's decode.
  logic [7:0]  write_address;
  logic [31:0] write_data;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_address <= '0;
      write_data <= '0;
    end else if (setup) begin
      write_address <= paddr;
      write_data <= pwdata;
    end
  end

  // writes, clamped to what the logic can use
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      train <= 1'b0;
      prbs_clear <= 1'b0;
      mode_written <= MISSION;
      prbs31 <= 1'b0;
      written <= DEFAULTS;
      band_timeout <= 8'd4;
      fine_timeout <= 8'd24;
      lock_timeout <= 8'd12;
      ctle_timeout <= 8'd16;
      start_hold <= 8'd8;
    end else begin
      train <= 1'b0;
      if (write) begin
        case (write_address)
          CONTROL: begin
            train <= write_data[0];
            mode_written <= write_data[3:2];
            prbs31 <= write_data[4];
            prbs_clear <= write_data[5];
          end
          START_CODES: begin
            written.start_band <= write_data[3:0];
            written.start_fine <= write_data[15:8];
            written.start_boost <= write_data[18:16];
          end
          OVERRIDE: begin
            written.override_band <= write_data[3:0];
            written.override_fine <= write_data[15:8];
            written.override_boost <= write_data[18:16];
            written.band_override <= write_data[24];
            written.fine_override <= write_data[25];
            written.boost_override <= write_data[26];
          end
          LOOP: begin
            written.ki_shift <= limit4(write_data[3:0], 4'd0, KI_SHIFT_HIGHEST);
            written.lock_bound <= limit4(write_data[11:8], BOUND_LOWEST, BOUND_HIGHEST);
            written.eye_bound <= limit4(write_data[15:12], BOUND_LOWEST, BOUND_HIGHEST);
            written.imbalance_bound <= limit8(write_data[23:16], 8'd0, IMBALANCE_HIGHEST);
            written.kp_force <= write_data[31:24];
          end
          TIMEOUT: begin
            band_timeout <= limit8(write_data[7:0], TIMEOUT_LOWEST, 8'hFF);
            fine_timeout <= limit8(write_data[15:8], TIMEOUT_LOWEST, 8'hFF);
            lock_timeout <= limit8(write_data[23:16], TIMEOUT_LOWEST, 8'hFF);
            ctle_timeout <= limit8(write_data[31:24], TIMEOUT_LOWEST, 8'hFF);
          end
          START_HOLD: start_hold <= write_data[7:0];
          default: ;
        endcase
      end
    end
  end

  // Settings in use, taken at the write of a training. The ring-side logic
  // is put in reset two reference cycles later, so nothing it computes from
  // a changing setting outlives the capture.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      trained <= DEFAULTS;
    else if (write && write_address == CONTROL && write_data[0])
      trained <= written;
  end

endmodule

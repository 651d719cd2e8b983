// Known-answer bench of the register block: clamped writes, and settings copied at a training
module registers_bench;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        ready = 1'b0;

  logic        train, prbs31, prbs_clear;
  logic [1:0]  mode;
  logic [3:0]  start_band, override_band, ki_shift, lock_bound, eye_bound;
  logic [7:0]  start_fine, override_fine, kp_force, imbalance_bound;
  logic [2:0]  start_boost, override_boost;
  logic        band_override, fine_override, boost_override;
  logic [7:0]  band_timeout, fine_timeout, lock_timeout, ctle_timeout, start_hold;

  registers register_block (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .train, .mode, .prbs31, .prbs_clear, .start_band, .start_fine, .start_boost,
    .override_band, .override_fine, .override_boost, .band_override, .fine_override, .boost_override,
    .ki_shift, .kp_force, .lock_bound, .eye_bound, .imbalance_bound,
    .band_timeout, .fine_timeout, .lock_timeout, .ctle_timeout, .start_hold,
    .ready, .locked(1'b0), .lost_lock(1'b0), .lost_data(1'b0), .failure(4'd0), .state(4'd0),
    .prbs_synced(1'b0), .clock_ok(1'b1), .band(4'd0), .fine(8'd0), .boost(3'd0), .lsb_ppm(16'd0), .kp(8'd0),
    .error_ppm(16'd0), .window_count(16'd0), .lock_crossings(11'd0), .lock_invalid(11'd0), .ctle_open(8'd0),
    .ctle_boost(3'd0), .ctle_done(1'b0), .ctle_eye_closed(1'b0), .lock_cycles(32'd0), .ready_cycles(32'd0),
    .prbs_errors(32'd0), .prbs_bits(32'd0));

  always #4 ref_clk = !ref_clk;

  `include "rx_logic_apb.svh"

  initial begin
    logic [31:0] value;
    repeat (2) @(negedge ref_clk);
    rst_n = 1'b1;

    // out of range: ki_shift 15, lock bound 0, eye bound 9, imbalance 200, time-outs 0 and 7
    apb_write(RX_LOOP, {8'd24, 8'd200, 4'd9, 4'd0, 4'd0, 4'd15});
    apb_write(RX_TIMEOUT, {8'd0, 8'd7, 8'd0, 8'd0});
    apb_read(RX_LOOP, value);
    $display("loop_read %0d %0d %0d %0d %0d", value[3:0], value[11:8], value[15:12], value[23:16], value[31:24]);
    $display("loop_before_train %0d %0d %0d %0d %0d", ki_shift, lock_bound, eye_bound, imbalance_bound, kp_force);
    apb_read(RX_TIMEOUT, value);
    $display("timeout_read %0d %0d %0d %0d", value[7:0], value[15:8], value[23:16], value[31:24]);
    $display("timeout_live %0d %0d %0d %0d", band_timeout, fine_timeout, lock_timeout, ctle_timeout);

    // a mode written before ready is not in effect until ready
    apb_write(RX_CONTROL, RX_TRAIN | RX_MODE_HOLD);
    @(negedge ref_clk);
    $display("loop_after_train %0d %0d %0d %0d %0d", ki_shift, lock_bound, eye_bound, imbalance_bound, kp_force);
    $display("mode_before_ready %0d", mode);
    ready = 1'b1;
    @(negedge ref_clk);
    $display("mode_in_ready %0d", mode);
    apb_read(RX_CONTROL, value);
    $display("control_read %0d", value[3:2]);
    $display("done");
    $finish;
  end
endmodule

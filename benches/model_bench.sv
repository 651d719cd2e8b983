`timescale 1ps/1fs
// Model bench: rx_logic trained on the slice model at one corner's parameters, one step a run
module model_bench;
  import model_pkg::*;

  localparam real REFERENCE_HALF_PS = 4000.0;
  localparam real BIT_PS = 500.0;
  localparam real LIMIT_PS = 80.0e6;
  localparam real SJ_PERIOD_PS = 1.0e6;
  localparam real TARGET_MHZ = 500.0;
  localparam real DRIFT_STEP_PS = 100.0e3;
  localparam real DRIFT_HOLD_PS = 20.0e6;

  // reference clock, reset and APB
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  always #(REFERENCE_HALF_PS) ref_clk = !ref_clk;

  `include "rx_logic_apb.svh"

  // transmitter, slice and logic
  logic [1:0] pattern = 2'd0;
  real        ui_ps = BIT_PS;
  real        sj_uipp = 0.0;
  real        sj_mhz = 1.0;
  real        rj_ps = 1.0;
  logic       inject_error = 1'b0;
  logic       tx_bit;

  logic [3:0] band;
  logic [7:0] fine;
  logic [2:0] boost;
  logic       start;
  logic [7:0] data;
  logic [7:0] edges;
  logic       clk250;
  logic       clk125;
  logic [15:0] rx_word;
  logic       ready;
  logic       locked;
  logic [3:0] failure;
  logic [3:0] state;

  transmitter transmitter (.pattern, .ui_ps, .sj_uipp, .sj_mhz, .rj_ps, .inject_error, .tx_bit);
  rx_slice_model slice (.tx_bit, .band, .fine, .boost, .start, .data, .edges, .clk250);
  rx_logic dut (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk250, .data, .edges, .band, .fine, .boost, .start,
    .clk125, .rx_word, .ready, .locked, .failure, .state);

  // training watchers; the frequency detector aims at 500 MHz from the reference clock, whatever the line's rate
  real  train_ps = 0.0;
  real  lock_ps = -1.0;
  real  handover_mhz = 0.0;
  logic [3:0] last_state = 4'd0;

  always @(state) begin
    if (last_state == 4'(RX_STATE_FINE) && state == 4'(RX_STATE_LOCK)) handover_mhz = table_mhz(band, fine);
    last_state = state;
  end

  always @(posedge locked) if (lock_ps < 0) lock_ps = $realtime;

  // a training that never leaves the fine search has no hand-over
  function automatic string handover_text();
    return handover_mhz > 0 ? $sformatf("%.1f", (handover_mhz / TARGET_MHZ - 1.0) * 1e6) : "nan";
  endfunction

  task automatic figure(string name, real value);
    $display("figure %s %.6g", name, value);
  endtask

  task automatic train(int start_band);
    lock_ps = -1.0;
    handover_mhz = 0.0;
    apb_write(RX_CONTROL, RX_MODE_MISSION);
    apb_write(RX_START_CODES, {13'd0, 3'd0, 8'd128, 4'd0, 4'(start_band)});
    @(posedge ref_clk);
    train_ps = $realtime;
    apb_write(RX_CONTROL, RX_TRAIN);
  endtask

  task automatic wait_locked(real limit_ps);
    real stop_ps = $realtime + limit_ps;
    while (lock_ps < 0 && state != 4'(RX_STATE_FAILED) && $realtime < stop_ps) @(posedge ref_clk);
  endtask

  task automatic wait_ready(real limit_ps);
    real stop_ps = $realtime + limit_ps;
    while (!ready && state != 4'(RX_STATE_FAILED) && $realtime < stop_ps) @(posedge ref_clk);
  endtask

  // ring clock edges against the transmitter's bit grid, for the dither
  string edges_path;
  int    edges_file = 0;
  int    edges_left = 0;

  always @(posedge slice.clock) begin
    if (edges_left > 0) begin
      $fdisplay(edges_file, "%.4f", $realtime);
      edges_left--;
    end
  end

  task automatic record_edges(int count);
    edges_file = $fopen(edges_path, "w");
    if (edges_file == 0) $fatal(1, "cannot write %s", edges_path);
    edges_left = count;
    wait (edges_left == 0);
    $fclose(edges_file);
  endtask

  // where the data samples of taps 0 and 2 sit in their eyes: the circular mean of the time from the tap's
  // last crossing to the rising edge, less half a UI
  int  offset_left = 0;
  real offset_sum[2][2];
  real rising_ps = 0.0;

  always @(posedge slice.clock) rising_ps = $realtime + sampler_aperture_ps;

  always @(negedge slice.clock) begin
    if (offset_left > 0) begin
      for (int k = 0; k < 2; k++) begin
        automatic real angle = 6.283185307179586 * ((rising_ps - slice.line.tap_zero_ps[2 * k]) / ui_ps - 0.5);
        offset_sum[k][0] += $cos(angle);
        offset_sum[k][1] += $sin(angle);
      end
      offset_left--;
    end
  end

  task automatic sample_offsets(int count);
    for (int k = 0; k < 2; k++) begin
      offset_sum[k][0] = 0.0;
      offset_sum[k][1] = 0.0;
    end
    offset_left = count;
    wait (offset_left == 0);
    for (int k = 0; k < 2; k++)
      figure($sformatf("tap%0d_offset_ui", 2 * k), $atan2(offset_sum[k][1], offset_sum[k][0]) / 6.283185307179586);
  endtask

  // bits and errors of the logic's PRBS7 checker over one stretch
  task automatic count_prbs(real length_ps, output longint unsigned errors, output longint unsigned bits);
    logic [31:0] word;
    apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS_CLEAR);
    apb_write(RX_CONTROL, RX_MODE_PRBS);
    #(length_ps);
    apb_read(RX_PRBS_ERRORS, word);
    errors = word;
    apb_read(RX_PRBS_BITS, word);
    bits = word;
  endtask

  // ready and the fine code while the ring drifts to the second table. A failure resets the ring side, the
  // PRBS checker with it, a reference cycle after ready falls, so its counts are kept as they stood while
  // ready held.
  bit  drift_watch = 0;
  bit  drift_ramp = 0;
  bit  drift_held = 1;
  real drift_lost_ps = -1.0;
  int  drift_fine_low;
  int  drift_fine_high;
  longint unsigned drift_errors_seen = 0;
  longint unsigned drift_bits_seen = 0;

  always @(ready) begin
    if (drift_watch && !ready && drift_held) begin
      drift_held = 0;
      drift_lost_ps = $realtime;
    end
  end

  always @(fine) begin
    if (drift_ramp && ready) begin
      if (fine < drift_fine_low) drift_fine_low = fine;
      if (fine > drift_fine_high) drift_fine_high = fine;
    end
  end

  always @(dut.prbs_errors, dut.prbs_bits) begin
    if (drift_watch && ready) begin
      drift_errors_seen = dut.prbs_errors;
      drift_bits_seen = dut.prbs_bits;
    end
  end

  initial begin
    string step;
    logic [31:0] word;
    longint unsigned errors;
    longint unsigned bits;
    real ppm;
    real sj_step;
    real sj_top;
    real sj_length_ps;
    real settle_ps;
    int  cases;
    real drift_length_ps;
    real drift_start_ps;
    int  drift_steps;

    if (!$value$plusargs("step=%s", step)) $fatal(1, "no +step= given");
    void'($value$plusargs("edges=%s", edges_path));
    #(100000) rst_n = 1'b1;
    #(100000);

    case (step)
      // lock from every start band at both transmitter offsets
      "lock": begin
        pattern = 2'd1;
        for (int offset = -1; offset <= 1; offset += 2) begin
          ppm = 300.0 * offset;
          ui_ps = BIT_PS / (1.0 + ppm * 1e-6);
          for (int start_band = 0; start_band < 16; start_band++) begin
            train(start_band);
            wait_locked(LIMIT_PS);
            $display("case band %0d ppm %.0f lock_us %.4f handover_ppm %s state %0d failure %0d",
                     start_band, ppm, lock_ps < 0 ? -1.0 : (lock_ps - train_ps) * 1e-6, handover_text(),
                     state, failure);
          end
        end
      end

      // training at 0 ppm, then the dither, then sinusoidal jitter at 1 MHz in rising steps; or the ring
      // drifting to its second table
      "jtol", "train", "drift": begin
        pattern = 2'd1;
        ui_ps = BIT_PS;
        train(8);
        wait_ready(LIMIT_PS);
        apb_read(RX_FINE_LSB, word);
        figure("ready", ready);
        figure("failure", failure);
        figure("ready_us", ($realtime - train_ps) * 1e-6);
        figure("lsb_ppm", word[15:0]);
        figure("kp", word[23:16] / 8.0);
        if (handover_mhz > 0) figure("handover_ppm", (handover_mhz / TARGET_MHZ - 1.0) * 1e6);
        figure("boost", boost);
        if (!ready) begin
          $display("done");
          $finish;
        end
        if (step == "train") begin
          apb_write(RX_CONTROL, RX_MODE_HOLD);
          #(200000);
          figure("band", band);
          figure("fine", fine);
          figure("ring_mhz", table_mhz(band, fine));
          figure("line_cell_ps", slice.cell_delay_ps);
          $display("done");
          $finish;
        end
        if (step == "drift") begin
          if (!ring_drift_loaded) $fatal(1, "the drift step needs ring_drift_mhz in %s", params_path);
          drift_length_ps = 300.0;
          void'($value$plusargs("drift_us=%f", drift_length_ps));
          drift_length_ps *= 1e6;
          drift_steps = int'($ceil(drift_length_ps / DRIFT_STEP_PS));
          figure("drift_us", drift_length_ps * 1e-6);

          // PRBS7 self-check, as the transmitter sends
          apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS_CLEAR);
          apb_write(RX_CONTROL, RX_MODE_PRBS);

          // linear ramp, then a hold at the second table
          drift_fine_low = fine;
          drift_fine_high = fine;
          drift_start_ps = $realtime;
          drift_watch = 1;
          drift_ramp = 1;
          for (int k = 1; k <= drift_steps; k++) begin
            #(drift_length_ps / drift_steps);
            ring_drift_weight = real'(k) / drift_steps;
          end
          drift_ramp = 0;
          #(DRIFT_HOLD_PS);
          drift_watch = 0;

          if (drift_held) begin
            apb_read(RX_PRBS_ERRORS, word);
            drift_errors_seen = word;
            apb_read(RX_PRBS_BITS, word);
            drift_bits_seen = word;
          end else begin
            figure("drift_lost_us", (drift_lost_ps - drift_start_ps) * 1e-6);
          end
          figure("drift_held", drift_held);
          $display("figure drift_errors %0d", drift_errors_seen);
          $display("figure drift_bits %0d", drift_bits_seen);
          figure("drift_fine_min", drift_fine_low);
          figure("drift_fine_max", drift_fine_high);
          figure("drift_band", band);
          figure("drift_state", state);
          figure("drift_failure", failure);
          $display("done");
          $finish;
        end
        #(2.0e6);
        record_edges(5000);
        sample_offsets(5000);
        figure("ui_ps", ui_ps);

        sj_step = 0.05;
        sj_top = 2.0;
        sj_length_ps = 100.0e6;
        void'($value$plusargs("sj_step=%f", sj_step));
        void'($value$plusargs("sj_us=%f", sj_length_ps));
        sj_length_ps *= 1e6;
        cases = 0;
        for (real amplitude = 0.1; amplitude <= sj_top + 1e-9; amplitude += sj_step) begin
          // move the amplitude where the sinusoid crosses zero
          settle_ps = SJ_PERIOD_PS - ($realtime - SJ_PERIOD_PS * $floor($realtime / SJ_PERIOD_PS));
          #(settle_ps);
          sj_uipp = amplitude;
          #(5 * SJ_PERIOD_PS);
          count_prbs(sj_length_ps, errors, bits);
          $display("case sj_uipp %.3f errors %0d bits %0d locked %0d", amplitude, errors, bits, locked);
          cases++;
          if (errors > 0) break;
        end
      end

      default: $fatal(1, "unknown step %s", step);
    endcase

    $display("done");
    $finish;
  end

endmodule

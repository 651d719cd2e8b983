`timescale 1ps/1fs
// Logic bench: rx_logic trained on the slice model, one case a run
module logic_bench;
  import model_pkg::*;

  localparam real REFERENCE_HALF_PS = 4000.0;
  localparam real LIMIT_PS = 80.0e6;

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

  // transmitter and slice
  logic [1:0] pattern = 2'd0;
  real        ui_ps = 500.0;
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
  logic       slice_clk250;

  transmitter transmitter (.pattern, .ui_ps, .sj_uipp, .sj_mhz, .rj_ps, .inject_error, .tx_bit);
  rx_slice_model slice (.tx_bit, .band, .fine, .boost, .start, .data, .edges, .clk250(slice_clk250));

  // clk250 from the slice, from a bench clock, or stopped
  localparam int FROM_SLICE = 0;
  localparam int FROM_BENCH = 1;
  localparam int STOPPED = 2;

  int   clock_source = FROM_SLICE;
  real  bench_half_ps = 1250.0;
  logic bench_clk250 = 1'b0;
  logic clk250;

  always #(bench_half_ps) bench_clk250 = !bench_clk250;
  assign clk250 = clock_source == FROM_SLICE ? slice_clk250 : clock_source == FROM_BENCH ? bench_clk250 : 1'b0;

  logic        clk125;
  logic [15:0] rx_word;
  logic        ready;
  logic        locked;
  logic [3:0]  failure;
  logic [3:0]  state;

  rx_logic dut (
    .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk250, .data, .edges, .band, .fine, .boost, .start,
    .clk125, .rx_word, .ready, .locked, .failure, .state);

  // watchers
  real  train_ps = 0.0;
  real  lock_ps = -1.0;
  real  ready_ps = -1.0;
  real  handover_mhz = 0.0;
  int   handover_band = 0;
  int   handover_fine = 0;
  int   ready_with_failure = 0;
  int   clk125_in_band = 0;
  logic [3:0] last_state = 4'd0;

  always @(state) begin
    $display("state %0d at %.3f us", state, ($realtime - train_ps) * 1e-6);
    if (last_state == 4'(RX_STATE_FINE) && state == 4'(RX_STATE_LOCK)) begin
      handover_band = int'(band);
      handover_fine = int'(fine);
      handover_mhz = table_mhz(handover_band, handover_fine);
    end
    last_state = state;
  end

  always @(posedge locked) if (lock_ps < 0) lock_ps = $realtime;
  always @(posedge ready) if (ready_ps < 0) ready_ps = $realtime;
  always @(ready or failure) if (ready && failure != 0) ready_with_failure++;
  always @(clk125) if (state == 4'(RX_STATE_BAND)) clk125_in_band++;

  function automatic real since_train_us(real time_ps);
    return time_ps < 0 ? -1.0 : (time_ps - train_ps) * 1e-6;
  endfunction

  task automatic figure(string name, real value);
    $display("figure %s %.6g", name, value);
  endtask

  task automatic train(int start_band, logic [31:0] control = RX_TRAIN);
    apb_write(RX_START_CODES, {13'd0, 3'd0, 8'd128, 4'd0, 4'(start_band)});
    @(posedge ref_clk);
    train_ps = $realtime;
    lock_ps = -1.0;
    ready_ps = -1.0;
    apb_write(RX_CONTROL, control);
    wait (state == 4'(RX_STATE_START));
  endtask

  task automatic wait_outcome(real limit_ps);
    real stop_ps = $realtime + limit_ps;
    while (!ready && state != 4'(RX_STATE_FAILED) && $realtime < stop_ps)
      @(posedge ref_clk);
  endtask

  task automatic training_figures();
    logic [31:0] value;
    figure("ready", ready);
    figure("failure", failure);
    figure("state", state);
    figure("lock_us", since_train_us(lock_ps));
    figure("ready_us", since_train_us(ready_ps));
    figure("ready_with_failure", ready_with_failure);
    figure("handover_band", handover_band);
    figure("handover_fine", handover_fine);
    figure("handover_mhz", handover_mhz);
    apb_read(RX_FINE_LSB, value);
    figure("lsb_ppm", value[15:0]);
    figure("kp", value[23:16] / 8.0);
    apb_read(RX_CODES, value);
    figure("band", value[3:0]);
    figure("fine", value[15:8]);
    figure("boost", value[18:16]);
    apb_read(RX_CTLE_RESULT, value);
    figure("ctle_open", value[7:0]);
    apb_read(RX_LOCK_STATS, value);
    figure("window_crossings", value[10:0]);
    figure("window_invalid", value[26:16]);
    apb_read(RX_TIMEOUT, value);
    figure("timeout_band_us", value[7:0]);
    figure("timeout_fine_us", value[15:8]);
    figure("timeout_lock_us", value[23:16]);
    figure("timeout_ctle_us", value[31:24]);
    apb_read(RX_STATUS, value);
    figure("lost_lock", value[RX_STATUS_LOST_LOCK]);
    figure("lost_data", value[RX_STATUS_LOST_DATA]);
  endtask

  // eye_closed held back until a reference cycle after done
  int skew_armed = 0;
  int skewed = 0;

  always @(posedge dut.ctle_done) begin
    if (skew_armed) begin
      #(2.0 * REFERENCE_HALF_PS);
      release dut.ctle_eye_closed;
      skewed = 1;
    end
  end

  // the PRBS checker and the sequencer after the transmitter stops
  real  stop_ps = -1.0;
  real  failed_ps = -1.0;
  int   resyncs = 0;
  logic synced_at_failure = 1'b1;

  always @(posedge dut.prbs_synced) if (stop_ps >= 0) resyncs++;

  always @(state) begin
    if (stop_ps >= 0 && failed_ps < 0 && state == 4'(RX_STATE_FAILED)) begin
      failed_ps = $realtime;
      synced_at_failure = dut.prbs_synced;
    end
  end

  // code changes while the loop trains, from the first lock state to ready
  int training_changes = 0;
  always @(fine) if (state >= 4'(RX_STATE_LOCK) && state < 4'(RX_STATE_READY)) training_changes++;

  function automatic real ring_offset_ppm();
    return (table_mhz(int'(band), int'(fine)) * 4.0 * ui_ps * 1e-6 - 1.0) * 1e6;
  endfunction

  // Mission logic out of reset with the ring above the mission clock's bound,
  // in clk250 edges. The ring's frequency is the table's at the codes, or the
  // bench clock's.
  localparam real MISSION_MHZ = 540.5;
  int overspeed_edges = 0;
  real overspeed_mhz = 0.0;

  always @(posedge clk250) begin
    automatic real ring_mhz = clock_source == FROM_BENCH ? 1.0e6 / bench_half_ps : table_mhz(int'(band), int'(fine));
    if (|dut.clk250_rst_n && ring_mhz > MISSION_MHZ) begin
      overspeed_edges++;
      if (ring_mhz > overspeed_mhz) overspeed_mhz = ring_mhz;
    end
  end

  // One bit of the loop's status word held back a reference cycle after each
  // change, as a skewed crossing would deliver it
  int         lag_bit = -1;
  int         lagged = 0;
  logic [3:0] status_seen = '0;

  logic [3:0] lagged_word;

  // The word is held 15 clk250 cycles after a change, so forcing the whole of
  // it for a reference cycle moves only the lagging bit.
  always @(dut.loop_status) begin
    if (lag_bit >= 0 && dut.loop_status[lag_bit] != status_seen[lag_bit]) begin
      lagged_word = dut.loop_status;
      lagged_word[lag_bit] = status_seen[lag_bit];
      status_seen = dut.loop_status;
      force dut.loop_status = lagged_word;
      lagged++;
      #(2.0 * REFERENCE_HALF_PS);
      release dut.loop_status;
    end else begin
      status_seen = dut.loop_status;
    end
  end

  // Shortest phases of the word clock against the clk250 period of the moment,
  // and clk125's level at each mission reset
  real  clk125_edge_ps = -1.0;
  real  clk250_edge_ps = -1.0;
  real  clk250_period_ps = 0.0;
  real  clk125_high_ratio = 1.0e9;
  real  clk125_low_ratio = 1.0e9;
  int   reset_clk125_high = 0;
  int   reset_clk125_low = 0;

  always @(posedge clk250) begin
    if (clk250_edge_ps >= 0) clk250_period_ps = $realtime - clk250_edge_ps;
    clk250_edge_ps = $realtime;
  end

  always @(clk125) begin
    if (clk125_edge_ps >= 0 && clk250_period_ps > 0) begin
      automatic real ratio = ($realtime - clk125_edge_ps) / clk250_period_ps;
      if (clk125 == 1'b0 && ratio < clk125_high_ratio) clk125_high_ratio = ratio;
      if (clk125 == 1'b1 && ratio < clk125_low_ratio) clk125_low_ratio = ratio;
    end
    clk125_edge_ps = $realtime;
  end

  always @(negedge dut.clk250_rst_n[0]) begin
    if (clk125) reset_clk125_high++;
    else reset_clk125_low++;
  end

  // clk250 rising edges after lock, for the dither
  string edges_path;
  int    edges_file = 0;
  int    edges_left = 0;

  always @(posedge clk250) begin
    if (edges_left > 0) begin
      $fdisplay(edges_file, "%.3f", $realtime);
      edges_left--;
    end
  end

  task automatic record_edges(int count);
    if (edges_path.len() == 0) return;
    edges_file = $fopen(edges_path, "w");
    if (edges_file == 0) $fatal(1, "cannot write %s", edges_path);
    edges_left = count;
    wait (edges_left == 0);
    $fclose(edges_file);
  endtask

  // cases
  initial begin
    string name;
    int    start_band;
    real   ppm;
    logic [31:0] word;

    start_band = 8;
    ppm = 0.0;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case= given");
    void'($value$plusargs("start_band=%d", start_band));
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("edges=%s", edges_path));
    void'($value$plusargs("lag_bit=%d", lag_bit));
    ui_ps = 500.0 / (1.0 + ppm * 1e-6);

    #(100000) rst_n = 1'b1;
    #(100000);

    case (name)
      // training on PRBS7 to ready, then the dither once locked
      "lock": begin
        pattern = 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
        if (ready) begin
          #(1.0e6);
          record_edges(1100);
        end
      end

      // training that must end in a failure code
      "idle", "closed": begin
        pattern = name == "idle" ? 2'd0 : 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        #(2.0e6);
        training_figures();
        figure("failed_us", state == 4'(RX_STATE_FAILED) ? ($realtime - 2.0e6 - train_ps) * 1e-6 : -1.0);
      end

      // a ring that cannot reach 500 MHz, with the searches or with the loop alone from overridden codes
      "unreachable", "rail": begin
        automatic int override_band = 7;
        automatic int override_fine = 255;
        pattern = 2'd1;
        if (name == "rail") begin
          void'($value$plusargs("override_band=%d", override_band));
          void'($value$plusargs("override_fine=%d", override_fine));
          apb_write(RX_OVERRIDE, {5'd0, 3'b011, 5'd0, 3'd0, 8'(override_fine), 4'd0, 4'(override_band)});
        end
        train(start_band);
        wait_outcome(LIMIT_PS);
        #(2.0e6);
        training_figures();
      end

      // lock kept while the loop follows a slow rise of the bit rate, then lost at the end of the fine range
      "drift": begin
        automatic real ramp_ppm_us = 250.0;
        automatic real rate_ppm = ppm;
        automatic int  after_rail = -1;
        automatic int  lost_in_range = 0;
        void'($value$plusargs("ramp_ppm_us=%f", ramp_ppm_us));
        pattern = 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
        if (ready) begin
          #(2.0e6);
          // The ramp runs on for 4 us (1000 ppm) once fine first reads 255, because the proportional path
          // adds up to Kp x LSB (784 ppm here) on top of the integral path's code.
          for (int k = 0; k < 600 && after_rail < 40; k++) begin
            #(100000);
            rate_ppm += 0.1 * ramp_ppm_us;
            ui_ps = 500.0 / (1.0 + rate_ppm * 1e-6);
            if (fine < 8'd250 && after_rail < 0 && !locked) lost_in_range++;
            if (fine == 8'd255 && after_rail < 0) begin
              after_rail = 0;
              figure("rail_ppm", rate_ppm);
            end else if (after_rail >= 0) begin
              after_rail++;
            end
          end
          #(6.0e6);
        end
        figure("rail_reached", after_rail >= 0);
        figure("lost_in_range", lost_in_range);
        figure("locked_end", locked);
        figure("fine_end", fine);
      end

      "stopped": begin
        pattern = 2'd1;
        clock_source = STOPPED;
        train(start_band);
        wait_outcome(LIMIT_PS);
        #(2.0e6);
        training_figures();
      end

      // codes frozen by loop-hold, then released
      "hold": begin
        automatic int changes_mission = 0;
        automatic int changes_hold = 0;
        automatic logic [14:0] codes;
        pattern = 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
        codes = {band, fine, boost};
        repeat (500) begin
          @(posedge ref_clk);
          if ({band, fine, boost} != codes) changes_mission++;
          codes = {band, fine, boost};
        end
        apb_write(RX_CONTROL, RX_MODE_HOLD);
        #(100000);
        codes = {band, fine, boost};
        figure("hold_fine", fine);
        repeat (1000) begin
          @(posedge ref_clk);
          if ({band, fine, boost} != codes) changes_hold++;
          codes = {band, fine, boost};
        end
        figure("changes_mission", changes_mission);
        figure("changes_hold", changes_hold);
        figure("hold_ready", ready);
      end

      // PRBS31 self-check with counted injected errors
      "prbs": begin
        automatic int injected;
        if (!$value$plusargs("inject=%d", injected)) injected = 5;
        pattern = 2'd2;
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
        apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS31 | RX_PRBS_CLEAR);
        apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS31);
        #(2.0e6);
        apb_read(RX_STATUS, word);
        figure("prbs_synced", word[12]);
        apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS31 | RX_PRBS_CLEAR);
        apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS31);
        #(1.0e6);
        repeat (injected) begin
          inject_error = 1'b1;
          #(100000) inject_error = 1'b0;
          #(900000);
        end
        #(2.0e6);
        apb_read(RX_PRBS_ERRORS, word);
        figure("prbs_errors", word);
        apb_read(RX_PRBS_BITS, word);
        figure("prbs_bits", word);
        figure("prbs_injected", injected);
      end

      // clk250 counters at the fastest ring, from a bench clock
      "fast": begin
        automatic real fast_mhz = 400.0;
        void'($value$plusargs("fast_mhz=%f", fast_mhz));
        bench_half_ps = 0.5e6 / fast_mhz;
        clock_source = FROM_BENCH;
        pattern = 2'd1;
        train(start_band);
        wait (state == 4'(RX_STATE_FINE));
        apb_read(RX_WINDOW, word);
        figure("band_window_count", word[15:0]);
        #(1.2e6);
        apb_read(RX_WINDOW, word);
        figure("fine_window_count", word[15:0]);
        figure("fast_mhz", fast_mhz);
        figure("clk125_in_band", clk125_in_band);
      end

      // the CTLE result with eye_closed held back a reference cycle after done, on the 30 dB channel
      "skew": begin
        pattern = 2'd1;
        train(start_band);
        force dut.ctle_eye_closed = 1'b0;
        skew_armed = 1;
        wait_outcome(LIMIT_PS);
        release dut.ctle_eye_closed;
        #(2.0e6);
        training_figures();
        figure("skewed", skewed);
      end

      // a second training after a failure for want of clk250, or written during band or fine search
      "retrain": begin
        automatic int retrain_state = 0;
        automatic real retrain_us = 0.0;
        void'($value$plusargs("retrain_state=%d", retrain_state));
        void'($value$plusargs("retrain_us=%f", retrain_us));
        pattern = 2'd1;
        if (retrain_state == RX_STATE_FAILED) clock_source = STOPPED;
        train(start_band);
        wait (state == 4'(retrain_state));
        #(retrain_us * 1.0e6);
        figure("first_state", state);
        figure("first_failure", failure);
        clock_source = FROM_SLICE;
        #(1.0e6);
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
      end

      // the transmitter stopped low after ready in PRBS7 self-check
      "dead_link": begin
        pattern = 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        training_figures();
        apb_write(RX_CONTROL, RX_MODE_PRBS | RX_PRBS_CLEAR);
        apb_write(RX_CONTROL, RX_MODE_PRBS);
        #(2.0e6);
        apb_read(RX_STATUS, word);
        figure("synced_before", word[RX_STATUS_PRBS_SYNCED]);
        force tx_bit = 1'b0;
        pattern = 2'd0;
        stop_ps = $realtime;
        #(10.0e6);
        apb_read(RX_STATUS, word);
        figure("resyncs", resyncs);
        figure("synced_at_failure", synced_at_failure);
        figure("failed_after_stop_us", failed_ps < 0 ? -1.0 : (failed_ps - stop_ps) * 1e-6);
        figure("dead_ready", word[0]);
        figure("dead_failure", word[7:4]);
        figure("dead_synced", word[RX_STATUS_PRBS_SYNCED]);
        figure("dead_lost_lock", word[RX_STATUS_LOST_LOCK]);
        figure("dead_lost_data", word[RX_STATUS_LOST_DATA]);
      end

      // loop-hold written with the training: the loop still trains, and hold freezes the codes in ready
      "hold_train": begin
        automatic int changes_hold = 0;
        automatic logic [14:0] codes;
        pattern = 2'd1;
        train(start_band, RX_TRAIN | RX_MODE_HOLD);
        wait_outcome(LIMIT_PS);
        training_figures();
        figure("training_changes", training_changes);
        #(100000);
        codes = {band, fine, boost};
        figure("frozen_fine", fine);
        figure("frozen_ppm", ring_offset_ppm());
        repeat (500) begin
          @(posedge ref_clk);
          if ({band, fine, boost} != codes) changes_hold++;
          codes = {band, fine, boost};
        end
        figure("changes_hold", changes_hold);
        figure("hold_ready", ready);
      end

      // a band override outside the bands that hold 500 MHz
      "refused": begin
        automatic int override_band = 12;
        void'($value$plusargs("override_band=%d", override_band));
        pattern = 2'd1;
        apb_write(RX_OVERRIDE, {5'd0, 3'b001, 5'd0, 3'd0, 8'd128, 4'd0, 4'(override_band)});
        train(start_band);
        wait_outcome(LIMIT_PS);
        #(2.0e6);
        training_figures();
      end

      // one copy of word_enable holds its value over one clk250 edge after the mission reset's
      // release (the copy's flop holds the enable's inverse)
      "slip": begin
        automatic logic held;
        pattern = 2'd1;
        train(start_band);
        wait (&dut.clk250_rst_n);
        repeat (3) @(posedge clk250);
        @(negedge clk250);
        held = dut.loop.word_wait[1];
        force dut.loop.word_wait[1] = held;
        @(posedge clk250);
        #(1);
        release dut.loop.word_wait[1];
        figure("slipped", 1);
        wait_outcome(LIMIT_PS);
        training_figures();
      end

      // overrides and start codes on a cold, fast ring table
      "cold": begin
        automatic int override_band = -1;
        automatic int override_fine = -1;
        automatic int start_fine = 128;
        void'($value$plusargs("override_band=%d", override_band));
        void'($value$plusargs("override_fine=%d", override_fine));
        void'($value$plusargs("start_fine=%d", start_fine));
        pattern = 2'd1;
        if (override_band >= 0)
          apb_write(RX_OVERRIDE, {5'd0, 1'b0, 1'(override_fine >= 0), 1'b1, 5'd0, 3'd0,
                                  8'(override_fine >= 0 ? override_fine : 0), 4'd0, 4'(override_band)});
        apb_write(RX_START_CODES, {13'd0, 3'd0, 8'(start_fine), 4'd0, 4'(start_band)});
        @(posedge ref_clk);
        train_ps = $realtime;
        apb_write(RX_CONTROL, RX_TRAIN);
        wait (state == 4'(RX_STATE_START));
        wait_outcome(LIMIT_PS);
        #(2.0e6);
        training_figures();
        figure("end_mhz", table_mhz(int'(band), int'(fine)));
      end

      // a fine search cut short by its time-out, after which the codes hold
      "frozen": begin
        automatic int changes = 0;
        automatic logic [11:0] codes;
        pattern = 2'd1;
        apb_read(RX_TIMEOUT, word);
        apb_write(RX_TIMEOUT, {word[31:16], 8'd1, word[7:0]});
        train(start_band);
        wait_outcome(LIMIT_PS);
        codes = {band, fine};
        repeat (2500) begin
          @(posedge ref_clk);
          if ({band, fine} != codes) changes++;
          codes = {band, fine};
        end
        training_figures();
        figure("changes_failed", changes);
      end

      // trainings written from ready with clk125 high and then low, then a dead link
      "word_clock": begin
        pattern = 2'd1;
        train(start_band);
        wait_outcome(LIMIT_PS);
        // clk125 runs within 300 ppm of the reference clock, so its level at the reference edge that
        // drops ring_run drifts slowly, and each training waits for the level it wants
        for (int level = 1; level >= 0; level--) begin
          automatic int same = 0;
          for (int k = 0; k < 40000 && same < 8; k++) begin
            @(posedge ref_clk);
            same = clk125 == 1'(level) ? same + 1 : 0;
          end
          train(start_band);
          wait_outcome(LIMIT_PS);
        end
        figure("reset_clk125_high", reset_clk125_high);
        figure("reset_clk125_low", reset_clk125_low);
        #(1.0e6);
        force tx_bit = 1'b0;
        pattern = 2'd0;
        #(5.0e6);
        training_figures();
        figure("clk125_high_ratio", clk125_high_ratio);
        figure("clk125_low_ratio", clk125_low_ratio);
      end

      default: $fatal(1, "unknown case %s", name);
    endcase

    figure("lagged", lagged);
    figure("overspeed_edges", overspeed_edges);
    figure("overspeed_mhz", overspeed_mhz);
    figure("end_us", since_train_us($realtime));
    $display("done");
    $finish;
  end

endmodule

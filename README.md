# Kosrin

Kosrin is a 2 GBd NRZ receiver slice on SKY130 at 1.8 V. It takes a differential pad through a CTLE into a delay line whose four taps are sampled by one 500 MHz ring clock, a one-stage 1:4 demultiplex, and delivers eight data and eight edge bits at 250 MHz. The delay line is built from the ring's own cell on the ring's own tail bias, so when the ring runs at 500 MHz every tap sits half a UI from the next.

```
 pad ─► rx_pad ─► ctle ─► buffer ─► delay line (6 cells) ─► taps 0..3 ─► 4 preamps ─► 4 MS + 4 MSM samplers ─► 9 × cml2cmos ─► deserializer ─► data[7:0], edge[7:0], clk250
                   ▲ boost[2:0]        ▲ vbn, vbp                                       ▲ 500 MHz CML clock                       ▲ ck500
 iref ─► bias ─► vbn (band[3:0], fine[7:0]) ─► replica ─► vbp ─► ring (8 cells) ─► clock_buffer ──────────────────────────────┘
                                                      start ─► ring
```

The slice is trained by the SystemVerilog logic in `rtl/` (top `rx_logic`), which drives `band`, `fine`, `boost` and `start` from the slice's own `data`, `edge` and `clk250`. A real-number SystemVerilog model of every block and of the channel (`model/`, top `rx_slice_model`) takes its parameters from simulations of the cells at each corner, and the logic trains on it.

## Ports of `rx_slice`

| port | direction | meaning |
| --- | --- | --- |
| `padp`, `padn` | in | the line, terminated in 2 × 50 ohm to `vcm` (2/3 of vdd), DC-coupled |
| `iref` | in | 50 uA reference current, sunk by the slice |
| `band[3:0]`, `fine[7:0]` | in | ring and line tail current, 1.8 V logic |
| `boost[2:0]` | in | CTLE peaking above the first stage's fixed shelf, code 0 the shelf alone |
| `start` | in | high holds the ring while the bias settles, its fall starts it in the fundamental mode |
| `data[7:0]`, `edge[7:0]` | out | data0 is the oldest bit, `edge[k]` the crossing just before `data[k]`, changing on the falling edge of `clk250` |
| `clk250` | out | the ring clock divided by two |
| `vdd`, `vss` | supply | 1.8 V ± 5 % |

## How the lane works

The transistor lane holds its codes, so nothing in it sets the sampling phase or the rate. The `lane` bench therefore works in three steps at each corner, all on `spice/rx_slice.sp` with the cells that signoff supplies:

1. It characterises the model at the corner (`kosrin.characterise`) and trains the logic on it with the transmitter at 2 GBd (`kosrin.model_bench.train`). Band, fine and boost come from that training and are never changed afterwards.
2. A pilot run sends the 1100 preamble during start-up, a marker, then 120 bits of PRBS7 one per cent slower than four times the ring. It measures the ring's period at the sampler clock, the latency from the transmitter to tap 1, and the offset from the clock's crossing at which the edge samplers' votes turn from early to late.
3. The main run repeats the same start-up, then sends 320 bits of PRBS7 at a quarter of the ring's period, started so that tap 1's crossings sit where the samplers decide. It compares the bits at `data[7:0]` with those sent and prints the phase from the edge samplers' votes, the rate against the ring and against 2 GBd, the eyes, the mean tap spacing and the energy.

The model then runs the same bits at the same bit time through its CTLE, and the bench prints the model against the transistors: CTLE eye height (`eye_agreement_pct`), mean tap spacing (`tap_agreement_pct`) and the ring frequency at the trained codes against the pilot's (`ring_model_error_pct`), each as a magnitude in per cent.

The `lane_long` bench runs the same three steps at the ff corner at 125 C, where this data lost a bit before the CTLE had its shelf (`doc/design_notes.rst`, Pad and CTLE). Its main run is 240 bits of PRBS7 with three stretches of PRBS31 put in (172 bits): 17 zeros followed by 1, 0, 1, the longest run of zeros (30) with a lone 1 and 27 zeros after it, and the longest run of ones (31) followed by 28 zeros. A single bit after a long run is the hardest pattern for the CTLE and the limiting line cells, and PRBS7's runs of at most seven bits never show it.

An eye width is the span of sampling phases at which every sent bit reads right, with exactly one crossing near every sent transition, so a closed or offset eye reads 0. The bench exits non-zero when the pilot can't place the phase, or when `phase_ui`, `tx_ppm` or `rate_pct` is out of its bound, since its errors would then say nothing about the design. A ring that the model's table puts off 500 MHz is not corrected on the transistors: the transmitter follows it and the 1 % bound on the rate decides.

## Logic and model

`doc/logic.rst` describes the logic: its clocks, ports, register map, training states, time-outs and failure codes. A training pulses `start`, binary-searches the band against the 125 MHz reference, measures the fine LSB and jumps to the 500 MHz code, closes a second-order bang-bang loop on the Alexander votes, picks the CTLE boost code by the imbalance between crossings after a run and after a single bit, locks again and asserts `ready`. A training that can't succeed (no clock, no data, a closed eye, a ring that can't reach 500 MHz) ends in its own failure code and never asserts `ready`. After `ready`, a loss of lock or of data drops `ready` into a failure code of its own. A band override outside the bands that hold 500 MHz at some corner (3 to 9) is refused, and the ring-side logic leaves reset only in CDR lock, once the clock monitor has counted the ring under the 540 MHz at which that logic is timed; a ring above it from then on ends the training in the same failure code. The logic goes through the kit's stock OpenROAD flow by `make flow` (`doc/flow.rst`), at a 3.7 ns mission clock for the ring side, 2.5 ns for the frequency detector's edge counters and 8 ns for `ref_clk`.

The flow times `data` and `edges` against fixed input delays after the fall of `clk250`, kept in `flow/interface.sdc` with the 20 fF pin load they assume. The `deserializer_timing` bench runs the deserializer on its own clock path at every corner and both temperature ends and holds its earliest and latest output change inside those delays (design notes, Deserializer).

The model (`model/`, one block a file) forms the CTLE output as the sum of one characterised step response per boost code for every transmitted transition, passes it through single-pole limiters for the buffer and the line cells, samples it with the ring's clock integrated from a table over all 4096 band and fine codes (with the replica's settling as a first-order lag and a random-walk jitter), and adds sampler offset and noise. `kosrin.characterise` measures the step responses, the ring table, the replica's settling and the line's delay and bandwidth from the corner's cells in one ngspice start a block. The sampler block measures the samplers' offset sigma (from each device's effect on the balance point and the kit's mismatch constants), their noise (a `.noise` run of the preamplifier and master latch), the regeneration time constant and window, the aperture against the ring's edge, and the deserializer's delays. The ring's jitter comes from a `.noise` run of one ring cell held at its crossing on the corner's own bias and replica, which gives the cells' own noise over the ring's slope and the noise that `vbp` puts on every cell at once (`kosrin.ring_noise`). Only the transmitter's jitter (1 ps rms) is stated. The ring asserts that its frequency stays inside its table's range and its codes inside the table's fine codes, and the logic bench binds a checker of the logic's own rules into `rx_logic` (`doc/logic.rst`, Verification). Both benches build with Verilator's `--assert`, and a fired assertion fails the case or the run.

## Results

Run: `.ci/run` on a clean clone of commit 614feaf, started 2026-12-22 06:00 UTC with an empty HOME, `../shared` beside the clone and six cores (`taskset -c 2-7`, so `signoff run -j 6`), while a second clean clone ran pinned to the machine's other two cores. It ended in 41 min 14 s and 197 CPU minutes (11,563 s user and 234 s system, `/usr/bin/time -v`) with exit 0: SIGNOFF OPEN for `signoff/kosrin.toml`, with 59 of 64 spec items passed and the five failing ones on `signoff/pending` (`flow_setup_slow`, `model_dither`, `ring_vbp_settling` and the two temperature drift rows), the three faults caught and the lock equal, and SIGNOFF PASS for `signoff/delay_ring.toml`. The lane read 0 errors at every corner (312, 312 and 304 bits compared at tt, ss and ff), and `lane_long` 0 in 400 bits at ff, 125 C. The tables of the lane and of the model, and the pad's return loss and the operating point in the block benches' table, come from this run. The other block benches' figures come from the earlier clean-clone run of 201e29a, whose cells they share, since none of those benches holds the CTLE. The tables of the logic and the flow come from the run of d749d76, whose logic this run shares. Transistor figures come from the extraction of `delay_ring` (capacitance only) and the schematics of the other cells (kit transistors, junction areas and estimated wire loads between blocks, the clock spine as a distributed RC estimate). Model figures come from the real-number model, characterised in the same run from the corner's cells, with the logic trained on it. They are estimates with the transmitter's stated 1 ps rms and the ring jitter, sampler noise and offset sigma that the characterisation measured at that corner.

### The lane on transistors, with the codes the logic found on the model

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| codes from the training, band, fine, boost | 6, 86, 4 | 8, 70, 3 | 4, 217, 5 | |
| bit errors (`lane.errors`) | 0 | 0 | 0 | 0 |
| bits compared (`lane.bits`) | 312 | 312 | 304 | at least 250 |
| sampling phase from the edge votes (`lane.phase_ui`) | -0.007 UI | -0.013 UI | -0.005 UI | bench bound 0.1 UI |
| transmitter against four times the ring (`lane.tx_ppm`) | -11.2 ppm | -4.3 ppm | -11.0 ppm | bench bound 100 ppm |
| rate against 2 GBd (`lane.rate_pct`) | -0.006 % | +0.009 % | -0.015 % | bench bound 1 % |
| CTLE output eye height (`lane.ctle_eye_mv`) | 333 mVppd | 354 mVppd | 302 mVppd | at least 90 at ss |
| CTLE output eye width (`lane.ctle_eye_ui`) | 0.96 UI | 0.95 UI | 0.96 UI | at least 0.45 at ss |
| tap 3 eye width (`lane.tap3_eye_ui`) | 0.96 UI | 0.95 UI | 0.96 UI | at least 0.40 at ss, extracted |
| energy per bit (`lane.energy_pj`) | 30.2 pJ | 28.7 pJ | 31.8 pJ | at most 90 at tt |
| model against transistors, CTLE eye height (`lane.eye_agreement_pct`) | 8.8 % | 7.1 % | 9.9 % | at most 20 % |
| model against transistors, mean tap spacing (`lane.tap_agreement_pct`) | 0.12 % | 0.01 % | 0.26 % | at most 20 % |
| model's ring at the codes against the pilot's (`lane.ring_model_error_pct`) | 0.001 % | 0.008 % | 0.006 % | project row, at most 0.4 % |
| CPU seconds of the whole bench, and of the main run a bit | 899, 1.19 | 882, 1.44 | 857, 1.11 | budget: 900 and 1 |

The lane is a short run of 320 bits with no noise, so it shows the eye is open at that corner and proves no low error rate. The `lane_long` bench at ff, 125 C, 1.89 V with res and cap low read 0 errors in 400 bits on its training's codes (band 8, fine 64, boost 5), with a phase of -0.012 UI, a CTLE eye of 202 mVppd and 0.84 UI, a tap 3 eye of 0.79 UI and 824 CPU s. Before the CTLE's shelf the same data lost one bit there (design notes, Pad and CTLE).

### Block benches on transistors

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| lowest ring frequency at -40 and 125 C (`ring.lowest_mhz`) | 346.6, 296.3 MHz | 345.7, 297.7 MHz | 346.9, 293.7 MHz | at most 400 |
| highest ring frequency at -40 and 125 C (`ring.highest_mhz`) | 760.0, 662.6 MHz | 720.3, 643.0 MHz | 775.3, 667.2 MHz | at least 600 |
| gap between 400 and 600 MHz (`ring.gap_mhz`) | 0 | 0 | 0 | 0 |
| the same ends with the 6 % bound on the 3-sigma spread | 367.4 to 622.8 MHz | 366.4 to 603.3 MHz | 367.7 to 626.9 MHz | project rows, 400 and 600 |
| fine LSB at 500 MHz, -40 and 125 C | 278 to 283, 235 ppm | 268, 221 ppm | 291 to 296, 243 ppm | project rows, 200 to 350 |
| fine steps against the mean LSB | 0.977 to 1.040 | 0.980 to 1.035 | 0.975 to 1.046 | project rows, 0.5 to 1.5 |
| replica loop's phase margin, worst of bands 0, 4, 8, 15 at fine 0 and 255, -40 and 125 C | 62.3, 77.6 deg | 66.7, 83.7 deg | 61.3, 72.0 deg | project row, at least 45 |
| replica's swing against vdd/6 at bands 0 and 15, worst | -0.84, +1.44 % | -1.35, +1.47 % | +0.71, +1.79 % | project row, within 3 % |
| slowest `vbp` settling to 1 % after a 16-code step over the derived bands, -40 and 125 C | 6.0, 11.5 ns | 9.0, over 14 ns | 4.1, 8.9 ns | project row, at most 8 (pending) |
| bands whose fine range holds 500 MHz with the 6 % spread, -40 and 125 C | 4 to 6, 6 to 9 | 4 to 7, 6 to 9 | 3 to 6, 6 to 9 | |
| seeded third mode, frequency against the fundamental | 1.000 | 1.000 | 1.000 | project row, 0.97 to 1.03 |
| tap spacing, shortest and longest pair (`taps.spacing_min_ps`, `spacing_max_ps`) | 254.8, 256.6 ps | 255.6, 257.3 ps | 253.4, 255.4 ps | 225 to 275, extracted |
| sampler resolution at 125 C, rise and fall (`sampler.resolve_*_ns`) | | 0.187, 0.188 ns | | at most 1.0 at ss |
| MSM realignment margin over the next master's hold, -40 and 125 C | 103.0, 101.2 ps | 124.9, 130.9 ps | 80.1, 58.1 ps | project row, at least 15 |
| slave margin over its master's reopening, -40 and 125 C | 104.2, 102.4 ps | 130.1, 133.9 ps | 81.8, 62.2 ps | project row, at least 15 |
| skew between the four taps' latch clocks over the spine, -40 and 125 C | 1.09, 1.01 ps | 1.08, 1.02 ps | 1.08, 1.01 ps | project row, at most 10 |
| duty-cycle error at the latches, -40 and 125 C | 0.10, 0.09 ps | 0.11, 0.03 ps | 0.20, 0.21 ps | project row, at most 15 |
| worst differential return loss to 1 GHz with the CTLE attached (`pad.rl_min_db`) | 24.5 dB | 19.2 dB | 20.4 dB | at least 10 dB |
| ring over `clk250` at band 15, fine 255 (`clock_path.divide_ratio`) | 2.0000 | 2.0000 | 2.0000 | project row, 2 |
| drivers of `vbp` in the `delay_ring` schematic (`slice_op.vbp_drivers`) | 1 | 1 | 1 | project row, 1 |
| tap 0 swing against taps 1 to 3 (`slice_op.tap0_swing_error_pct`) | -1.01 % | -2.39 % | -0.22 % | project row, within 10 % |
| drawn block alone, largest tap pair's distance from 250 ps (`line.spacing_error_pct`, `signoff/delay_ring.toml`) | 2.7 % | 2.9 % | 2.1 % | at most 10 % |

The sampler's offset over 30 fixed-seed mismatch samples at tt spans -20.8 to +17.5 mV (3 sigma about the mean) for the rising-edge (MS) sampler and -21.3 to +18.8 mV for the falling-edge (MSM) one, against the specification's 30 mV. The ring's spread over 30 mismatch samples at tt, band 8, fine 64, on the extraction is 1.10 % sigma over the mean, under the 2 % that the stated 6 % bound on 3 sigma allows. The replica loop's margin over 30 mismatch samples at tt, -40 C, band 0, fine 0 is 59.7 to 64.8 deg. A grid outside CI over process, supply, res and cap, temperature, bands 0 and 15 and fine 0 and 255 read 49.1 deg at least (ss, -40 C, 1.89 V, res and cap low), and 46.2 to 52.1 deg over 30 samples there (`doc/design_notes.rst`).

### The model and the logic

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| lock from the worst start band at +-300 ppm (`model.lock_us`) | 18.12 us | 17.10 us | 17.61 us | at most 40 |
| 1 MHz jitter tolerance (`model.jtol_1mhz_uipp`), about 100,000 bits an amplitude | 0.70 UIpp | 0.70 UIpp | 0.70 UIpp | at least 0.3 |
| ring's period jitter from the cells' and `vbp`'s noise, characterised (`model.ring_jitter_ps`) | 3.57 ps rms | 3.59 ps rms | 3.74 ps rms | |
| locked dither, worst peak to peak in 19 windows of 1024 UI | 0.157 UI | 0.184 UI | 0.144 UI | at most 0.07 (pending) |
| estimated error rate at the locked phase (`model.ber_log10`) | under -40 | under -40 | under -40 | stretch, at most -12 |
| frequency detector's hand-over against 500 MHz | 193 ppm | 18 ppm | -213 ppm | at most 500 |
| fine LSB the logic measured, and its Kp | 266 ppm, 3.25 | 242 ppm, 3.625 | 297 ppm, 3.0 | |
| sampler offset sigma and noise, characterised | 5.68 mV, 0.57 mV rms | 6.28 mV, 0.71 mV rms | 5.57 mV, 0.50 mV rms | |
| sampler regeneration time constant and aperture after the ring's edge, characterised | 62.6 ps, 42.0 ps | 86.9 ps, 56.2 ps | 48.0 ps, 30.5 ps | |
| `clk250` after the ring's falling edge, and outputs after `clk250` falls, characterised | 635 ps, 303 ps | 791 ps, 390 ps | 518 ps, 241 ps | |
| CPU seconds of the characterisation in the model bench | 412 | 420 | 419 | budget: 180 |
| model bits a CPU second, with the logic | 573,000 | 654,000 | 689,000 | budget: 1,000,000 |

The model bench also trains the link at its corner's temperature and then moves the ring linearly over 300 us to its tables at the two other temperatures of -40, 25 and 125 C, with band and boost held, in PRBS7 self-check. In the clean-clone CI run of 614feaf `ready` fell with `link lost` in all six runs: at tt after about 25 C of cooling and 52 C of warming, at ss after about 21 C of cooling, and at ff after about 11 to 13 C of warming, with 105, 173 and 249 errors counted before it fell (model estimates). The fine code spans about 7 % of the ring's frequency, and the ring at a held code drifts by about 14 % over the temperature range, so `model_temperature_drift_errors` and `model_temperature_drift_held` stand on `signoff/pending`.

The ring's jitter is mostly the noise on `vbp`, which every cell sees at once (3.4 ps of the 3.6 at tt), and it comes about equally from the replica's amplifier and from the bias block's `vbn` chain. With it the loop's dither is two to three times its row, so `model_dither` stands on `signoff/pending` (see Open items). The regeneration time constant is fitted at the second latch, which now sits behind the slow stage between the latches, so it reads slower than the first latch's own.

The logic bench (Verilator, loops closed on the model with stated synthetic ring tables of 200 and 350 ppm, the rule checker bound in) ran 44 cases with no failure and no assertion fired: lock from band 0 and band 15 at +-300 ppm with the hand-over within 152 ppm and lock within 17.49 us, the locked dither at 200 ppm (0.058 UI), an idle transmitter, a 30 dB channel, a stopped `clk250`, a ring that can't reach 500 MHz and a loop held at a rail (each ending in its own failure code with `ready` low), loop-hold, PRBS31 self-check counting exactly 5 injected errors, the `clk250` counters at 400 MHz, the sequences of the re-timed logic (a CTLE result that crosses skewed, retraining after "no clock" and in BAND and FINE, a dead link after ready, loop-hold written with the training, refused band overrides, a cold and fast ring under band and fine overrides, a word enable knocked out of step, the word clock's shortest phases, flags crossing skewed and a frozen detector after a failure). The reset test (Icarus) found no unknown bit among the 77 output bits of `rx_logic`.

The flow (`make flow`, `doc/flow.rst`) placed and routed the logic's 13,298 synthesised cells (13,640 after the tree and repair, 2,843 flops) with no route violation and no antenna violation, with the 5 % derate applied in the final session, in the clean-clone CI run of 62429bf on six cores. Setup slack at ss_100C_1v60 is -0.545 ns on `clk250` at 3.7 ns (`ref_clk` +0.331, `clk250_count` +0.323, `clk125` +0.421), hold +0.118 ns; at ff_n40C_1v95 setup is +0.810 ns and hold +0.039 ns. The flow took 3,371 CPU s and 31 min 16 s of wall time on three threads in that run, on a loaded machine (1,441 CPU s in the eight-core run of d749d76). The deserializer timing deck read its outputs changing 0.205 to 0.530 ns after the fall of `clk250` over the corners and both temperature ends in the run of d749d76, inside the 0.10 and 0.63 ns of `flow/interface.sdc`, and the ring bench's mission figure was 537.6 MHz at worst (ff, -40 C) against the 540.5 MHz of the 3.7 ns clock.

![Routed logic](doc/rx_logic_routed.png)

The channel loses 16.00 dB at 1 GHz (18.00 dB for the stretch variant), and its transient pulse agrees with the inverse FFT of its S21 within 0.11 % of the peak (`tests/test_channel.py`).

![Channel loss](doc/channel_loss.png)

### The drawn delay_ring

![delay_ring layout](doc/delay_ring_layout.png)

`delay_ring` is the one drawn block: the line's pre-driver, seven delay cells and the end stage along the top, the eight-cell ring folded into two rows under them, and the replica with its error amplifier, compensation and swing reference to the right of the ring. It is drawn by `layout/delay_ring.tcl` from the kit's device generators in Magic, 329.95 x 95.59 um (31,540 um2), and passes the DRC and LVS checks of `signoff/delay_ring.toml`, whose `drawn_tap_spacing` row tunes the extracted ring to 500 MHz on bench bias and sends PRBS7 into the line. The picture comes from `make layout-png`. The samplers' clock spine runs along the block's taps in metal 3, 2 um wide, fed at the tap-0 end (`doc/floorplan.rst`).

### CPU

CPU minutes a bench, over all its corners, samples and fault reruns, read from the processes' own accounting every second, in the run of d749d76 on eight cores and the earlier run of 201e29a on six, against the plan's budget.

| bench | d749d76, eight cores | 201e29a, six cores | budget |
| --- | --- | --- | --- |
| lane, three corners | 62.2 | 52.3 | 45 |
| model, three corners, and the bias fault's three reruns | 23.7 + 8.2 | 15.9 + 13.6 | 20 |
| ring, six corner and temperature pairs | 79.3 | 48.7 | 20 |
| ring spread and replica margin, 30 mismatch samples each | 12.7 | 9.1 | 15 |
| clock path, six pairs | 5.9 | 5.8 | 8 |
| taps, sampler (with its margin runs and 30 offset samples), operating point, pad, deserializer timing | 36.7 | 25.7 | 15 |
| logic, reset, vote-sign and sampler faults | 2.6 | 2.2 | 8 |
| flow | 23.2 | not built | 25 |
| `delay_ring` configuration (line bench, layout fault) | 2.8 | 5.1 | 6 |
| tests, layout, install and the sign-off command itself | 1.5 | 1.4 | 3 |
| lane18 | not built | not built | 15 |
| total from the processes, and from `/usr/bin/time -v` | 258, 266 | 179.7, 183.3 | 180, at most 200 |
| wall time | 42 min 15 s | 41 min 18 s | 30 min on eight cores, 120 min on two |

The clean-clone run of 614feaf took 197 CPU minutes on six cores and, pinned to two cores (`taskset -c 0,1`) at the same time, 1 h 40 min 6 s and 193 CPU minutes with exit 0, inside CI's 120 minutes and 200 CPU minutes; its new `lane_long` bench took 824 and 851 CPU s, and the lane 857 to 899 CPU s a corner. The run of d749d76 is 266 CPU minutes against the plan's 200, and the benches that did not change since 201e29a (the ring bench by 63 %, the sampler, the lane's characterisation) took far more CPU than in that run. The machine's load stood at 10 to 13 for most of the run, because the flow runs three threads in one of the eight job slots, so part of the rise is likely contention between the runs, but that was not measured. A run of 7b4e330 pinned to two cores (`taskset -c 0,1`, while trial runs of the flow used the machine's other cores) took 3 h 41 min 42 s and 370 CPU minutes and ended SIGNOFF FAIL, because the flow bench's three threads shared the two cores with another job and it ran past its 35-minute time-out in detailed routing; its ring pairs took up to 19 of their 20 minutes. The flow now runs one thread a pair of cores below six cores, and the time-outs of the flow (70 minutes) and the ring (40) hold them at half a core (design notes, Logic). No two-core run was made after those changes, and the total stands as `ci_cpu` on `signoff/pending`.

### Open items

Five spec rows stand on `signoff/pending`, each with its attempts recorded in `doc/design_notes.rst`. `flow_setup_slow` missed by 1.06 ns on `clk250`, the 3.7 ns mission clock, in the run of d749d76, after three rounds of re-timing and a round of flow settings. A fourth round since (design notes, Logic) read -0.800, -0.460 and -0.545 ns in three scratch runs of the whole flow; what is left is the vote sign into the steer flags, which stays one cycle because a register more raised the dither, the gearbox's word sums, the shaper's loop and the lock detector's streaks, each within the spread of about 0.5 ns a path between placements of slightly different netlists; the CI run of 62429bf read -0.545 ns. `ring_vbp_settling` misses at the hot end (8.9 ns at ff, 11.5 ns at tt, over 14 ns at ss, and 9.0 ns at ss, -40 C), because the compensation that holds 45 deg of phase margin at the cold corners with res and cap low leaves the loop crossing 0 dB four times lower at 125 C. `model_dither` misses at every corner (0.144 to 0.184 UI in the run of 614feaf) because the ring's jitter, measured from the cells' noise, is 3.6 to 3.7 ps a period, mostly from `vbp`. A link trained at one temperature is lost once the ring's drift takes the fine code past 0 or 255, which can take only a few degrees when training left the fine code near 16 or 239, and it then has to be trained again; three attempts at a temperature law on the ring's tail current are recorded in the design notes (Delay line, ring and bias). With the CTLE's shelf the boost search's imbalance moves 140 to 340 votes a code near its balance, against the window of 192 that the imbalance bound leaves, so one code is open at every corner on the 16 dB channel, and on a 0.6 m cable (11.6 dB) two of six trainings on the model ended in `eye closed` (`ctle_search_window`). The model's line takes only the CTLE output's crossing times, so it does not shorten a narrow bit as the transistor line does (`model_line_pulse`). The packaged model, the datasheet and the 18 dB lane are not built yet. The CPU budgets of the whole run, the lane, the ring bench, the characterisation, the model bench and the model's speed are not held, as the table above shows. Each stands on `signoff/pending` with its reason and best figure.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason, and the design is not signed off.

## Use

| command | what it does |
| --- | --- |
| `make lane` | runs the transistor lane at typical (`signoff sim` of the `lane` bench, `CORNER=` another corner) and prints its figures |
| `make model` | characterises the cells at typical, trains the logic on the model and prints the model bench's figures |
| `make logic` | runs the logic's self-checking bench on the model (Verilator) and its reset test (Icarus) |
| `make flow` | runs the logic through the stock OpenROAD flow (`flow/config.mk`) and prints its slack, derate and route violations (`doc/flow.rst`) |
| `make flow-png` | renders the routed logic to `doc/rx_logic_routed.png` with KLayout |
| `make layout` | draws `delay_ring` in Magic from `layout/delay_ring.tcl` and writes `build/layout/delay_ring.gds` |
| `make layout-png` | renders that GDS to `doc/delay_ring_layout.png` with KLayout |
| `make check` | installs the Python packages and checks the tools (`scripts/install.sh`), runs the tests, draws the layout, then `signoff run` on `signoff/kosrin.toml` and on `signoff/delay_ring.toml` |
| `make -C channel netlists plot` | regenerates the channel netlists and `doc/channel_loss.png` |

`.ci/run` calls `make check`.

## Layout of the repository

| folder | contents |
| --- | --- |
| `spice/` | one block a file, hand-written transistor netlists, and `rx_slice.sp`, which joins them with the floorplan's wire loads |
| `layout/` | `delay_ring.tcl`, the Magic script of the one drawn block |
| `rtl/` | the logic, one synthesisable SystemVerilog module a file, in the order of `rtl/files.f` |
| `model/` | the real-number SystemVerilog model, one block a file, in the order of `model/files.f` |
| `channel/` | the generated coupled RLGC channels, 16 dB and 18 dB at 1 GHz |
| `benches/` | ngspice decks of the lane, the pad, the sampler, the characterisation and the slice's operating point, the deserializer's and CTLE's block benches, and the SystemVerilog benches of the logic and the model |
| `scripts/kosrin/` | the command benches (lane, model, ring, taps, line, clock path, logic, reset, operating point), the characterisation, the channel generator, the measurements and the wiring-capacitance report; `scripts/layout_png.py` renders the layout picture |
| `signoff/` | the two configurations (`kosrin.toml` of kind models, `delay_ring.toml` of kind analog), the locked limits, the pending list and the fault patches |
| `doc/` | logic, floorplan, design notes, design review table, plots |
| `tests/` | tests of the measurements, the characterisation, the model's parameters, the logic's judges and the channel; `tests/cases/` holds their inputs |

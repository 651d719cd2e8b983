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
| `boost[2:0]` | in | CTLE peaking, code 0 flat |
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

An eye width is the span of sampling phases at which every sent bit reads right, with exactly one crossing near every sent transition, so a closed or offset eye reads 0. The bench exits non-zero when the pilot can't place the phase, or when `phase_ui`, `tx_ppm` or `rate_pct` is out of its bound, since its errors would then say nothing about the design. A ring that the model's table puts off 500 MHz is not corrected on the transistors: the transmitter follows it and the 1 % bound on the rate decides.

## Logic and model

`doc/logic.rst` describes the logic: its clocks, ports, register map, training states, time-outs and failure codes. A training pulses `start`, binary-searches the band against the 125 MHz reference, measures the fine LSB and jumps to the 500 MHz code, closes a second-order bang-bang loop on the Alexander votes, picks the CTLE boost code by the imbalance between crossings after a run and after a single bit, locks again and asserts `ready`. A training that can't succeed (no clock, no data, a closed eye, a ring that can't reach 500 MHz) ends in its own failure code and never asserts `ready`.

The model (`model/`, one block a file) forms the CTLE output as the sum of one characterised step response per boost code for every transmitted transition, passes it through single-pole limiters for the buffer and the line cells, samples it with the ring's clock integrated from a table over all 4096 band and fine codes (with the replica's settling as a first-order lag and a random-walk jitter), and adds sampler offset and noise. `kosrin.characterise` measures the step responses, the ring table, the replica's settling and the line's delay and bandwidth from the corner's cells in one ngspice start a block. The sampler block measures the samplers' offset sigma (from each device's effect on the balance point and the kit's mismatch constants), their noise (a `.noise` run of the preamplifier and master latch), the regeneration time constant and window, the aperture against the ring's edge, and the deserializer's delays. The ring's jitter comes from a `.noise` run of one ring cell held at its crossing on the corner's own bias and replica, which gives the cells' own noise over the ring's slope and the noise that `vbp` puts on every cell at once (`kosrin.ring_noise`). Only the transmitter's jitter (1 ps rms) is stated.

## Results

Run: `.ci/run` on a clean clone of commit 014ec7f, started 2026-12-20 18:28 UTC with an empty HOME, which ran `signoff run` on `signoff/kosrin.toml` and on `signoff/delay_ring.toml` with `-j 8` and ended in 32 minutes on 8 cores: SIGNOFF OPEN for the first, with every item passed but the six rows of the logic's flow, and SIGNOFF PASS for the second (no `../shared/lock` sat beside the clone, so the lock check was N/A). Every figure below but the CPU times is the same as in the `signoff run` of the working tree before that commit. Transistor figures come from the extraction of `delay_ring` (capacitance only) and the schematics of the other cells (kit transistors, junction areas and estimated wire loads between blocks). Model figures come from the real-number model, characterised in the same run from the corner's cells, with the logic trained on it. They are estimates with the stated jitter (1 ps rms at the transmitter, 0.2 ps rms a ring cycle as a random walk) and the sampler noise and offset sigma that the characterisation measured at that corner (0.51 to 0.72 mV rms, 5.6 to 6.4 mV).

### The lane on transistors, with the codes the logic found on the model

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| codes from the training, band, fine, boost | 5, 204, 4 | 7, 70, 3 | 4, 171, 5 | |
| bit errors (`lane.errors`) | 0 | 0 | 0 | 0 |
| bits compared (`lane.bits`) | 313 | 309 | 313 | at least 250 |
| sampling phase from the edge votes (`lane.phase_ui`) | -0.020 UI | +0.001 UI | -0.004 UI | bench bound 0.1 UI |
| transmitter against four times the ring (`lane.tx_ppm`) | -7.8 ppm | -6.2 ppm | -5.0 ppm | bench bound 100 ppm |
| rate against 2 GBd (`lane.rate_pct`) | -0.019 % | -0.007 % | -0.005 % | bench bound 1 % |
| CTLE output eye height (`lane.ctle_eye_mv`) | 312 mVppd | 347 mVppd | 287 mVppd | at least 90 at ss |
| CTLE output eye width (`lane.ctle_eye_ui`) | 0.80 UI | 0.79 UI | 0.78 UI | at least 0.45 at ss |
| tap 3 eye width (`lane.tap3_eye_ui`) | 0.78 UI | 0.78 UI | 0.77 UI | at least 0.40 at ss, extracted |
| energy per bit (`lane.energy_pj`) | 28.8 pJ | 27.2 pJ | 30.5 pJ | at most 90 at tt |
| model against transistors, CTLE eye height (`lane.eye_agreement_pct`) | 10.1 % | 11.4 % | 6.2 % | at most 20 % |
| model against transistors, mean tap spacing (`lane.tap_agreement_pct`) | 0.17 % | 0.10 % | 0.30 % | at most 20 % |
| model's ring at the codes against the pilot's (`lane.ring_model_error_pct`) | 0.010 % | 0.0004 % | 0.002 % | project row, at most 0.4 % |
| CPU seconds of the main run a bit, in this run and in the working tree's | 1.20, 1.23 | 1.42, 1.18 | 1.19, 1.33 | budget: 1 a bit |

The lane is a short run of 320 bits with no noise, so it shows the eye is open at that corner and proves no low error rate.

### Block benches on transistors

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| lowest ring frequency at -40 and 125 C (`ring.lowest_mhz`) | 355.5, 332.4 MHz | 364.4, 341.2 MHz | 354.0, 326.3 MHz | at most 400 |
| highest ring frequency at -40 and 125 C (`ring.highest_mhz`) | 768.5, 672.8 MHz | 742.4, 659.8 MHz | 780.3, 673.0 MHz | at least 600 |
| gap between 400 and 600 MHz (`ring.gap_mhz`) | 0 | 0 | 0 | 0 |
| the same ends with the 6 % bound on the 3-sigma spread | 376.9 to 632.4 MHz | 386.3 to 620.2 MHz | 375.3 to 632.6 MHz | project rows, 400 and 600 |
| fine LSB at 500 MHz, -40 and 125 C | 278 to 284, 228 ppm | 277, 223 to 225 ppm | 290 to 296, 232 ppm | project rows, 200 to 350 |
| fine steps against the mean LSB | 0.977 to 1.040 | 0.980 to 1.035 | 0.975 to 1.046 | project rows, 0.5 to 1.5 |
| slowest `vbp` settling to 1 % after a 16-code step | 5.5 ns | 7.0 ns | 5.2 ns | project row, at most 8 |
| seeded third mode, frequency against the fundamental | 1.000 | 1.000 | 1.000 | project row, 0.97 to 1.03 |
| tap spacing, shortest and longest pair (`taps.spacing_min_ps`, `spacing_max_ps`) | 254.8, 256.7 ps | 254.7, 256.8 ps | 253.4, 255.5 ps | 225 to 275, extracted |
| sampler resolution at -40 and 125 C, rise and fall (`sampler.resolve_*_ns`) | | 0.081, 0.077 ns; 0.112, 0.109 ns | | at most 1.0 at ss |
| worst differential return loss to 1 GHz with the CTLE attached (`pad.rl_min_db`) | 24.1 dB | 19.2 dB | 20.3 dB | at least 10 dB |
| ring over `clk250` at band 15, fine 255 (`clock_path.divide_ratio`) | 2.0000 | 2.0000 | 2.0000 | project row, 2 |
| drivers of `vbp` in the `delay_ring` schematic (`slice_op.vbp_drivers`) | 1 | 1 | 1 | project row, 1 |
| tap 0 swing against taps 1 to 3 (`slice_op.tap0_swing_error_pct`) | -0.12 % | +0.56 % | -0.03 % | project row, within 10 % |
| drawn block alone, largest tap pair's distance from 250 ps (`line.spacing_error_pct`, `signoff/delay_ring.toml`) | 2.7 % | 2.7 % | 2.2 % | at most 10 % |

The sampler's offset over 30 fixed-seed mismatch samples at tt reads 3 sigma of 21 mV for the rising-edge (MS) sampler and 23 mV for the falling-edge (MSM) one, against the specification's 30 mV. The ring's spread over 30 mismatch samples at tt, band 8, fine 64, on the extraction is 1.62 % sigma over the mean, under the 2 % that the stated 6 % bound on 3 sigma allows.

### The model and the logic

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| lock from the worst start band at +-300 ppm (`model.lock_us`) | 17.92 us | 18.43 us | 17.41 us | at most 40 |
| 1 MHz jitter tolerance (`model.jtol_1mhz_uipp`), about 100,000 bits an amplitude | 0.70 UIpp | 0.65 UIpp | 0.65 UIpp | at least 0.3 |
| estimated error rate at the locked phase (`model.ber_log10`) | under -40 | under -40 | under -40 | stretch, at most -12 |
| frequency detector's hand-over against 500 MHz | 159 ppm | 152 ppm | 322 ppm | project row, at most 500 |
| locked dither, peak to peak | 0.055 UI | 0.057 UI | 0.048 UI | project row, at most 0.07 |
| fine LSB the logic measured, and its Kp | 266 ppm, 2.125 | 235 ppm, 2.375 | 289 ppm, 2.0 | |
| sampler offset sigma and noise, characterised | 5.75 mV, 0.58 mV rms | 6.39 mV, 0.72 mV rms | 5.64 mV, 0.51 mV rms | |
| sampler regeneration time constant and aperture after the ring's edge, characterised | 22.6 ps, 39.5 ps | 45.1 ps, 53.7 ps | 17.5 ps, 30.5 ps | |
| `clk250` after the ring's falling edge, and outputs after `clk250` falls, characterised | 629 ps, 303 ps | 785 ps, 390 ps | 513 ps, 241 ps | |
| CPU seconds of the characterisation, in this run and in the working tree's | 341, 282 | 325, 273 | 368, 221 | budget: 180 |
| model bits a CPU second, with the logic, in this run and in the working tree's | 423,000, 770,000 | 440,000, 772,000 | 411,000, 721,000 | budget: 1,000,000 |

The logic bench (Verilator, loops closed on the model with stated synthetic ring tables of 200 and 350 ppm) ran 18 cases with no failure: lock from band 0 and band 15 at +-300 ppm with the hand-over within 186 ppm, the locked dither at 200 ppm (0.037 UI), an idle transmitter, a 30 dB channel, a stopped `clk250`, a ring that can't reach 500 MHz and a loop held at a rail (each ending in its own failure code with `ready` low), loop-hold, PRBS31 self-check counting exactly 5 injected errors, and the `clk250` counters at 400 MHz. The reset test (Icarus) found no unknown bit among the 77 output bits of `rx_logic`. Yosys reads the RTL with `read_slang` with no error.

The channel loses 16.00 dB at 1 GHz (18.00 dB for the stretch variant), and its transient pulse agrees with the inverse FFT of its S21 within 0.11 % of the peak (`tests/test_channel.py`).

![Channel loss](doc/channel_loss.png)

### The drawn delay_ring

![delay_ring layout](doc/delay_ring_layout.png)

`delay_ring` is the one drawn block: the line's pre-driver, seven delay cells and the end stage along the top, the eight-cell ring folded into two rows under them, and the replica with its swing reference to the right of the ring. It is drawn by `layout/delay_ring.tcl` from the kit's device generators in Magic, 329.95 x 95.59 um (31,540 um2), and passes the DRC and LVS checks of `signoff/delay_ring.toml`, whose `drawn_tap_spacing` row tunes the extracted ring to 500 MHz on bench bias and sends PRBS7 into the line. The picture comes from `make layout-png`.

### Open items

The figures above come from the run of 014ec7f, in which the model still stated 0.2 ps of ring jitter a period. With the jitter measured from the cells' and `vbp`'s noise (3.8 to 4.6 ps a period, most of it from `vbp`) the locked dither reads 0.18 to 0.25 UI against its 0.07 UI row, so `model_dither` stands on `signoff/pending` until the replica's noise on `vbp` is cut. The Model section of `doc/design_notes.rst` gives the runs. Every other row of both configurations is met but the six rows of the logic's flow. The logic's flow, the deserializer's timing deck, the packaged model, the datasheet and the 18 dB lane are not built yet. Four CPU budgets are not held: the model runs 0.41 to 0.77 Mbit a CPU second against 1 Mbit, the lane's main run takes 1.18 to 1.42 CPU s a bit against 1 now that `delay_ring` is extracted, the ring bench took about 279 CPU s a corner and temperature against 240 on the schematic, and the characterisation takes 221 to 368 CPU s a corner against 180. Each stands on `signoff/pending` with its reason and best figure, and `doc/design_notes.rst` records the attempts.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason, and the design is not signed off.

## Use

| command | what it does |
| --- | --- |
| `make lane` | runs the transistor lane at typical (`signoff sim` of the `lane` bench, `CORNER=` another corner) and prints its figures |
| `make model` | characterises the cells at typical, trains the logic on the model and prints the model bench's figures |
| `make logic` | runs the logic's self-checking bench on the model (Verilator) and its reset test (Icarus) |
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

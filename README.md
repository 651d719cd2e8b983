# Kosrin

Kosrin is a 2 GBd NRZ receiver slice on SKY130 at 1.8 V. It takes a differential pad through a CTLE into a delay line whose four taps are sampled by one 500 MHz ring clock, a one-stage 1:4 demultiplex, and delivers eight data and eight edge bits at 250 MHz. The delay line is built from the ring's own cell on the ring's own tail bias, so when the ring runs at 500 MHz every tap sits half a UI from the next.

```
 pad ─► rx_pad ─► ctle ─► buffer ─► delay line (6 cells) ─► taps 0..3 ─► 4 MS + 4 MSM samplers ─► 9 × cml2cmos ─► deserializer ─► data[7:0], edge[7:0], clk250
                   ▲ boost[2:0]        ▲ vbn, vbp                         ▲ 500 MHz CML clock                       ▲ ck500
 iref ─► bias ─► vbn (band[3:0], fine[7:0]) ─► replica ─► vbp ─► ring (8 cells) ─► clock_buffer ──────────────────┘
                                                      start ─► ring
```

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

The transistor lane holds its codes, so nothing in it sets the sampling phase or the rate. The `lane` bench therefore works in three steps at each corner, all in one netlist, `spice/rx_slice.sp` with the cells that signoff supplies:

1. It finds the ring's band and fine codes for 500 MHz from short ring-only runs, and the boost code from a sweep of the eight codes through the channel, picking the open eye whose crossings after a run and after a single bit come closest together. These codes stand in for the logic's training until the logic and the model exist.
2. A pilot run sends the 1100 preamble during start-up, a marker, then PRBS7 one per cent slower than four times the ring. It measures the ring's period at the sampler clock, the latency from the transmitter to tap 1, and the offset from the clock's crossing at which the edge samplers' votes turn from early to late.
3. The main run repeats the same start-up, then sends 320 bits of PRBS7 at a quarter of the ring's period, started so that tap 1's crossings sit where the samplers decide. It compares the bits at `data[7:0]` with those sent and prints the phase from the edge samplers' votes, the rate against the ring and against 2 GBd, the eyes and the energy.

The bench exits non-zero when the pilot can't place the phase, or when `phase_ui`, `tx_ppm` or `rate_pct` is out of its bound, since its errors would then say nothing about the design.

## Results

Runs: `signoff run signoff/kosrin.toml -j 8` started 2026-12-19 23:41 UTC for the lane and pad rows, and `signoff sim signoff/kosrin.toml slice_op` for the operating point, both with signoff 1.6c on the schematic of every cell. The lane's codes come from the bench's own searches, not yet from the logic.

| figure | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | specification |
| --- | --- | --- | --- | --- |
| lane bit errors (`lane.errors`) | 0 | 0 | 0 | 0 |
| bits compared (`lane.bits`) | 311 | 311 | 310 | at least 250 |
| sampling phase from the edge votes (`lane.phase_ui`) | +0.005 UI | -0.001 UI | +0.027 UI | bench bound 0.1 UI |
| transmitter against four times the ring (`lane.tx_ppm`) | -1.5 ppm | -5.4 ppm | -4.0 ppm | bench bound 100 ppm |
| rate against 2 GBd (`lane.rate_pct`) | -0.003 % | +0.010 % | -0.008 % | bench bound 1 % |
| CTLE output eye height (`lane.ctle_eye_mv`) | 310 mVppd | 344 mVppd | 285 mVppd | at least 90 at ss |
| CTLE output eye width (`lane.ctle_eye_ui`) | 0.80 UI | 0.79 UI | 0.78 UI | at least 0.45 at ss |
| tap 3 eye width (`lane.tap3_eye_ui`) | 0.79 UI | 0.78 UI | 0.75 UI | at least 0.40 at ss, extracted |
| energy per bit (`lane.energy_pj`) | 20.1 pJ | 19.0 pJ | 21.4 pJ | at most 90 at tt |
| ring codes for 500 MHz, band and fine | 6, 77 | 8, 46 | 4, 183 | |
| fine LSB | 249 ppm | 207 ppm | 296 ppm | |
| boost code | 4 | 3 | 5 | |
| worst differential return loss to 1 GHz (`pad.rl_min_db`) | 30.0 dB | 20.7 dB | 21.1 dB | at least 10 dB |
| drivers of `vbp` (`slice_op.vbp_drivers`) | 1 | 1 | 1 | 1 |
| tap 0 swing against taps 1 to 3 (`slice_op.tap0_swing_error_pct`) | -0.06 % | +0.07 % | -0.01 % | within 10 % |

The channel loses 16.00 dB at 1 GHz (18.00 dB for the stretch variant), and its transient pulse agrees with the inverse FFT of its S21 within 0.11 % of the peak (`tests/test_channel.py`). A lane bench takes about 1,350 CPU seconds at each corner: 230 s of ring runs, 60 s of CTLE sweep, 415 s of pilot and 640 s of main run, so the main run costs 2 CPU seconds a bit. Rows of the specification that have no bench yet, the logic, the model, the layout and the faults stand on `signoff/pending` with their reasons.

![Channel loss](doc/channel_loss.png)

Every figure above comes from the schematic (kit transistors, junction areas and estimated wire loads, no layout yet) in the run named beside it. The lane is a short run of 320 bits with no noise, so it shows the eye is open at that corner and proves no low error rate.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its reason, and the design is not signed off.

## Use

| command | what it does |
| --- | --- |
| `make lane` | runs the transistor lane at typical (`signoff sim` of the `lane` bench) and prints its figures |
| `make check` | installs the Python packages and checks the tools (`scripts/install.sh`), runs the tests, then `signoff run` on `signoff/kosrin.toml` |
| `make lane-behavioural` | the same lane deck with the behavioural stand-ins of `benches/standins.sp` in place of the cells |
| `make -C channel netlists plot` | regenerates the channel netlists and `doc/channel_loss.png` |

`.ci/run` calls `make check`.

## Layout of the repository

| folder | contents |
| --- | --- |
| `spice/` | one block a file, hand-written transistor netlists, and `rx_slice.sp`, which joins them with the floorplan's wire loads |
| `channel/` | the generated coupled RLGC channels, 16 dB and 18 dB at 1 GHz |
| `benches/` | ngspice decks of the lane, its code searches, the slice's operating point and the block benches |
| `scripts/kosrin/` | the lane bench, the channel generator and the measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | floorplan, design notes, design review table, plots |
| `tests/` | tests of the measurements and the channel; `tests/cases/` holds their inputs |

# Kosrin

Kosrin is a 2 GBd NRZ receiver slice on SKY130 at 1.8 V. It takes a differential pad through a CTLE into a delay line whose four taps are sampled by one 500 MHz ring clock, a one-stage 1:4 demultiplex, and delivers eight data and eight edge bits at 250 MHz. The delay line is built from the ring's own cell on the ring's own tail bias, so when the ring runs at 500 MHz every tap sits half a UI from the next.

```
 pad ─► rx_pad ─► ctle ─► buffer ─► delay line (6 cells) ─► taps 0..3 ─► 4 MS + 4 MSM samplers ─► 9 × cml2cmos ─► deserializer ─► data[7:0], edge[7:0], clk250
                   ▲ boost[2:0]        ▲ vbn, vbp                         ▲ 500 MHz CML clock                       ▲ ck500
 iref ─► bias ─► vbn (band[3:0], fine[7:0]) ─► replica ─► vbp ─► ring (8 cells) ─► clock_buffer ──────────────────┘
                                                      start ─► ring
```

## Results

RESULTS_TABLE

Every figure above is from the schematic (kit transistors with estimated wire loads, no layout yet) in the run named beside it. The lane is a short run: its bit count is given, and it shows no low error rate.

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

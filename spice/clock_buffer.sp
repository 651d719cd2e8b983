* CML clock buffer and the samplers' clock spine, one clock pair a tap

.subckt clock_buffer inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd vss

* first stage
xr1p vdd midp vss sky130_fd_pr__res_high_po w=1 l=1.8 $ 965 ohm, 390 mV per side at 0.4 mA so the output pair steers about 90 % of its tail at 125 C, adds 0.24 fF at the ring node
xr1n vdd midn vss sky130_fd_pr__res_high_po w=1 l=1.8 $ 965 ohm, 390 mV per side at 0.4 mA so the output pair steers about 90 % of its tail at 125 C, adds 0.24 fF at the ring node
xm1p midn inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed, the ring node carries exactly one tap load
xm1n midp inn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed, the ring node carries exactly one tap load
xm1t tail1 vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.4 mA at 10 uA/um

* Drop the output common mode by 0.24 V through a shared resistor. The low clock level must stay below the
* latch's tail node plus a threshold, or the idle clock device keeps conducting and the latch stops holding.
xrs vdd top vss sky130_fd_pr__res_high_po w=16 l=2.6 $ 79 ohm, 0.24 V at 3 mA, keeps the low clock level near 1.17 V at 125 C and low resistors

* output stage
xr2p top outp vss sky130_fd_pr__res_high_po w=8 l=1.9 $ 130 ohm, at least +-0.3 V at the latches with low resistors at 125 C, 153 ps edges (20 to 80 %) at tap 3 at the top code, tt, 125 C
xr2n top outn vss sky130_fd_pr__res_high_po w=8 l=1.9 $ 130 ohm, at least +-0.3 V at the latches with low resistors at 125 C, 153 ps edges (20 to 80 %) at tap 3 at the top code, tt, 125 C
xm2p outn midp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 64 um for low overdrive, so 3 mA steers on the first stage's swing at 125 C
xm2n outp midn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 64 um for low overdrive, so 3 mA steers on the first stage's swing at 125 C
xm2t tail2 vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4 $ 3 mA at 10 uA/um

* Spine on metal 3, 2 um wide, fed at the tap 0 end. R takes the highest metal 3 sheet resistance in the kit's
* technology LEF for sky130_fd_sc_hd, 0.056 ohm/sq at its max corner (0.047 nominal), so 0.028 ohm/um. C is the
* project's 0.15 fF/um, above the 0.107 fF/um that the nominal LEF gives a 2 um metal 3 wire to substrate
* (12.4 aF/um2 and 41 aF/um an edge).

* trunk, 145 um from under the ring's clock port round the block's left edge, positive side
rw_p1 outp s1p 1.352 $ 48.3 um of wire
cw_p1 s1p vss 7.245f $ 48.3 um of wire
rw_p2 s1p s2p 1.352 $ 48.3 um of wire
cw_p2 s2p vss 7.245f $ 48.3 um of wire
rw_p3 s2p s3p 1.352 $ 48.3 um of wire
cw_p3 s3p vss 7.245f $ 48.3 um of wire

* lead, 66 um along the top edge to tap 0, positive side
rw_p4 s3p s4p 0.924 $ 33 um of wire
cw_p4 s4p vss 4.95f $ 33 um of wire
rw_p5 s4p ck0p 0.924 $ 33 um of wire
cw_p5 ck0p vss 4.95f $ 33 um of wire

* along the taps, 83 um apart, positive side
rw_p6 ck0p s6p 1.162 $ 41.5 um of wire
cw_p6 s6p vss 6.225f $ 41.5 um of wire
rw_p7 s6p ck1p 1.162 $ 41.5 um of wire
cw_p7 ck1p vss 6.225f $ 41.5 um of wire
rw_p8 ck1p s8p 1.162 $ 41.5 um of wire
cw_p8 s8p vss 6.225f $ 41.5 um of wire
rw_p9 s8p ck2p 1.162 $ 41.5 um of wire
cw_p9 ck2p vss 6.225f $ 41.5 um of wire
rw_p10 ck2p s10p 1.162 $ 41.5 um of wire
cw_p10 s10p vss 6.225f $ 41.5 um of wire
rw_p11 s10p ck3p 1.162 $ 41.5 um of wire
cw_p11 ck3p vss 6.225f $ 41.5 um of wire

* trunk, 145 um from under the ring's clock port round the block's left edge, negative side
rw_n1 outn s1n 1.352 $ 48.3 um of wire
cw_n1 s1n vss 7.245f $ 48.3 um of wire
rw_n2 s1n s2n 1.352 $ 48.3 um of wire
cw_n2 s2n vss 7.245f $ 48.3 um of wire
rw_n3 s2n s3n 1.352 $ 48.3 um of wire
cw_n3 s3n vss 7.245f $ 48.3 um of wire

* lead, 66 um along the top edge to tap 0, negative side
rw_n4 s3n s4n 0.924 $ 33 um of wire
cw_n4 s4n vss 4.95f $ 33 um of wire
rw_n5 s4n ck0n 0.924 $ 33 um of wire
cw_n5 ck0n vss 4.95f $ 33 um of wire

* along the taps, 83 um apart, negative side
rw_n6 ck0n s6n 1.162 $ 41.5 um of wire
cw_n6 s6n vss 6.225f $ 41.5 um of wire
rw_n7 s6n ck1n 1.162 $ 41.5 um of wire
cw_n7 ck1n vss 6.225f $ 41.5 um of wire
rw_n8 ck1n s8n 1.162 $ 41.5 um of wire
cw_n8 s8n vss 6.225f $ 41.5 um of wire
rw_n9 s8n ck2n 1.162 $ 41.5 um of wire
cw_n9 ck2n vss 6.225f $ 41.5 um of wire
rw_n10 ck2n s10n 1.162 $ 41.5 um of wire
cw_n10 s10n vss 6.225f $ 41.5 um of wire
rw_n11 s10n ck3n 1.162 $ 41.5 um of wire
cw_n11 ck3n vss 6.225f $ 41.5 um of wire
.ends clock_buffer

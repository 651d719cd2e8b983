* CML clock buffer for the sampler clock spine

.subckt clock_buffer inp inn ckp ckn vbn_clk vdd vss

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
xr2p top ckp vss sky130_fd_pr__res_high_po w=8 l=1.9 $ 130 ohm, at least +-0.3 V at the latches with low resistors at 125 C, edges there under 90 ps
xr2n top ckn vss sky130_fd_pr__res_high_po w=8 l=1.9 $ 130 ohm, at least +-0.3 V at the latches with low resistors at 125 C, edges there under 90 ps
xm2p ckn midp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 64 um for low overdrive, so 3 mA steers on the first stage's swing at 125 C
xm2n ckp midn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 64 um for low overdrive, so 3 mA steers on the first stage's swing at 125 C
xm2t tail2 vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4 $ 3 mA at 10 uA/um

* spine wire, 250 um in four pieces
cw_spine_p1 ckp vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_p2 ckp vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_p3 ckp vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_p4 ckp vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_n1 ckn vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_n2 ckn vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_n3 ckn vss 9.4f $ 0.15 fF/um x 62.5 um
cw_spine_n4 ckn vss 9.4f $ 0.15 fF/um x 62.5 um
.ends clock_buffer

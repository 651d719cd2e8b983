* CML clock buffer for the sampler clock spine

.subckt clock_buffer inp inn ckp ckn vbn_clk vdd vss

* first stage
xr1p vdd midp vss sky130_fd_pr__res_high_po w=1 l=1.14 $ 750 ohm, 300 mV per side at 0.4 mA
xr1n vdd midn vss sky130_fd_pr__res_high_po w=1 l=1.14 $ 750 ohm, 300 mV per side at 0.4 mA
xm1p midn inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed, the ring node carries exactly one tap load
xm1n midp inn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fixed, the ring node carries exactly one tap load
xm1t tail1 vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.4 mA at 10 uA/um

* Drop the output common mode by 0.15 V through a shared resistor. The latch's stacked clock pair needs it to steer fully at ss.
xrs vdd top vss sky130_fd_pr__res_high_po w=16 l=1.3 $ 53 ohm, 0.16 V at 3 mA

* output stage
xr2p top ckp vss sky130_fd_pr__res_high_po w=8 l=1.3 $ 105 ohm, 300 mV per side at 3 mA and a 30 ps spine time constant
xr2n top ckn vss sky130_fd_pr__res_high_po w=8 l=1.3 $ 105 ohm, 300 mV per side at 3 mA and a 30 ps spine time constant
xm2p ckn midp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ steers 3 mA on the first stage's 300 mV swing
xm2n ckp midn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ steers 3 mA on the first stage's 300 mV swing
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

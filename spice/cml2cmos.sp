* CML to CMOS converter

.subckt cml2cmos inp inn out vbn_smp vdd vss

* input pair
xm1 left inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the sampler output, steers 0.1 mA on 300 mV
xm2 right inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the sampler output, steers 0.1 mA on 300 mV
xm3 left left vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, low enough to keep the input pair near saturation
xm4 right right vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, low enough to keep the input pair near saturation
xm9 tail vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 mA at 10 uA/um

* push-pull mirrors
xm5 sink left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gain 2, 0.2 mA edges into the inverter
xm6 mid right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gain 2, 0.2 mA edges into the inverter
xm7 sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 0.2 mA pull-down
xm8 mid sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as its diode, 0.2 mA pull-down

* output inverter
xm10 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives a flop clock pin and 10 fF in about 30 ps
xm11 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet width for a mid-rail threshold
.ends cml2cmos

* Bias block's tail current into one delay-cell tail at every band and fine code, one operating point a code
.include @HEADER@
.include @NETLIST@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias

* one delay-cell tail, its drain held where the cell's source node sits
vsense sense 0 dc @TAIL_V@
xsense sense vbn 0 0 sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16

.control
@RUNS@
quit
.endc
.end

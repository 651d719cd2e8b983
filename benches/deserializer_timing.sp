* Deserializer output timing from clk250's falling edge, on its own clock path
.include @HEADER@
.include @NETLIST@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn_unused vbn_ctle_unused vbn_buf_unused vbn_smp vbn_clk vcm vdd 0 bias

* ring node at the mission clock, through a delay cell's load resistance and a clock-buffer input
vring_p ring_src_p 0 pulse({@VDD@-0.3} @VDD@ @RING_START@ 100p 100p @RING_HIGH@ @RING_PERIOD@)
vring_n ring_src_n 0 pulse(@VDD@ {@VDD@-0.3} @RING_START@ 100p 100p @RING_HIGH@ @RING_PERIOD@)
rring_p ring_src_p ring_p 750
rring_n ring_src_n ring_n 750
cring_p ring_p 0 15f
cring_n ring_n 0 15f

* clock buffer and spine, tap 3 on to the clock converter as in the slice
xbuffer ring_p ring_n ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd 0 clock_buffer
* each tap's MS and MSM samplers, five 8/0.15 clock gates a side at about 8 fF each
csampler_ck0p ck0p 0 40f
csampler_ck0n ck0n 0 40f
csampler_ck1p ck1p 0 40f
csampler_ck1n ck1n 0 40f
csampler_ck2p ck2p 0 40f
csampler_ck2n ck2n 0 40f
csampler_ck3p ck3p 0 40f
csampler_ck3n ck3n 0 40f
xclock_out ck3p ck3n ck500 vbn_smp vdd 0 cml2cmos
cw_ck500 ck500 0 9f $ 60 um

* converter outputs, a PRBS7 word a ring cycle through a converter's output resistance
@WORDS@

xdes q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 vdd 0 deserializer

* the logic's pins and the wire to them
@LOADS@

.options method=gear klu
.control
set wr_singlescale
set wr_vecnames
save @SAVE@
tran 5p @STOP@ 0 @MAX_STEP@
wrdata @WAVES@ @SAVE@
quit
.endc
.end

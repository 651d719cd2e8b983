* Ring frequency at one band and fine code, for the lane's code search
.include @HEADER@
.include @NETLIST@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vstart start 0 pwl(0 @VDD@ @RELEASE@ @VDD@ '@RELEASE@+50p' 0)

* line input held still through 50 ohm a side
vinp inp_src 0 dc '@VDD@-0.15'
vinn inn_src 0 dc '@VDD@-0.35'
rinp inp_src inp 50
rinn inn_src inn 50

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n rkp rkn vbn vbn_buf start vdd 0 delay_ring
xclock rkp rkn ckp ckn vbn_clk vdd 0 clock_buffer

* sampler clock pairs and taps, estimated
cckp ckp 0 60f
cckn ckn 0 60f
ct0p t0p 0 12f
ct0n t0n 0 12f
ct1p t1p 0 12f
ct1n t1n 0 12f
ct2p t2p 0 12f
ct2n t2n 0 12f
ct3p t3p 0 12f
ct3n t3n 0 12f

.control
set wr_singlescale
set wr_vecnames
save v(rkp) v(rkn)
tran 2p @STOP@ 0 10p
wrdata @WAVES@ v(rkp) v(rkn)
quit
.endc
.end

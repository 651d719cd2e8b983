* Operating point of the whole slice, ring held by start, a static differential at the pads
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rx_slice.sp

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vstart start 0 dc @VDD@

* pads held 200 mV apart about vcm through 50 ohm a side
vpadp padp_src 0 dc '@VCM@+0.2'
vpadn padn_src 0 dc '@VCM@-0.2'
rpadp padp_src padp 50
rpadn padn_src padn 50

xslice padp padn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ boost0 boost1 boost2 start data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk250 vdd 0 rx_slice

.control
op
print v(xslice.t0p)-v(xslice.t0n) v(xslice.t1p)-v(xslice.t1n) v(xslice.t2p)-v(xslice.t2n) v(xslice.t3p)-v(xslice.t3n) > @OUT@
print i(vdd) >> @OUT@
quit
.endc
.end

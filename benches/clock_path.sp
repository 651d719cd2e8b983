* Kosrin clock path at the ring's top code, ring through clock buffer and spine to the taps and to the deserializer's clk250
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rx_slice.sp

* Skip gmin stepping. It fails at -40 C after thousands of iterations, and source stepping or the transient
* operating point behind it finds the point at every corner.
.options klu gminsteps=0

* supply, reference and codes
vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@

* ring held until the bias has settled, then released once
vstart start 0 pwl(0 @VDD@ @RELEASE@ @VDD@ '@RELEASE@+50p' 0)

* pads held 200 mV apart about vcm through 50 ohm a side
vpadp padp_src 0 dc '@VCM@+0.2'
vpadn padn_src 0 dc '@VCM@-0.2'
rpadp padp_src padp 50
rpadn padn_src padn 50

xslice padp padn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ boost0 boost1 boost2 start data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk250 vdd 0 rx_slice

* logic inputs and clock tree
cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cedge0 edge0 0 5f
cedge1 edge1 0 5f
cedge2 edge2 0 5f
cedge3 edge3 0 5f
cedge4 edge4 0 5f
cedge5 edge5 0 5f
cedge6 edge6 0 5f
cedge7 edge7 0 5f
cclk250 clk250 0 50f

.control
set wr_singlescale
set wr_vecnames
save @SAVE@
tran @STEP@ @STOP@ 0 @MAXSTEP@
wrdata @WAVES@ @SAVE@
quit
.endc
.end

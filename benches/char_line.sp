* Buffer, delay line and ring in the slice's surroundings, fed from the pad and CTLE, for the model's line
.include @HEADER@
.include @NETLIST@
.include @SLICE@
* KLU runs this transient a quarter faster than the sparse solver
.options klu

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vboost0 boost0 0 dc 0
vboost1 boost1 0 dc 0
vboost2 boost2 0 dc 0
vstart start 0 pwl(0 @VDD@ @RELEASE@ @VDD@ '@RELEASE@+100p' 0)

* bench transmitter straight onto the pads
@TRANSMITTER@
xpad txp txn vcm vdd 0 rx_pad
xbias_ctle iref_ctle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn_unused vbn_ctle vbn_buf_unused vbn_smp_unused vbn_clk_unused vcm vdd 0 bias
iref_ctle vdd iref_ctle dc 50u
xctle txp txn ctp ctn boost0 boost1 boost2 vbn_ctle vdd 0 ctle
cwctp ctp 0 6f
cwctn ctn 0 6f

xslice ctp ctn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd 0 ring_slice

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
tran 2p @STOP@ 0 10p
wrdata @WAVES@ @SAVES@
quit
.endc
.end

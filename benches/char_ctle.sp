* Channel, pad and CTLE driven by the bench transmitter, for the model's step responses
.include @HEADER@
.include @NETLIST@
.include @ROOT@/channel/@CHANNEL@.sp

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vboost0 boost0 0 dc 0
vboost1 boost1 0 dc 0
vboost2 boost2 0 dc 0

@TRANSMITTER@
xchannel txp txn padp padn @CHANNEL@

xpad padp padn vcm vdd 0 rx_pad
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias
xctle padp padn ctp ctn boost0 boost1 boost2 vbn_ctle vdd 0 ctle

* the drawn line is the CTLE's load, with its ring held by start
xline ctp ctn t0p t0n t1p t1n t2p t2n t3p t3n rkp rkn vbn vbn_buf vdd vdd 0 delay_ring
cwpadp padp 0 9f
cwpadn padn 0 9f
cwctp ctp 0 6f
cwctn ctn 0 6f

* The drawn line sits at its balanced point, where gmin and source stepping failed at ff, -40 C and the
* transient fallback left the equaliser's output at zero. 1 Tohm shunts let the operating point converge.
* KLU runs these transients a sixth faster than the sparse solver, and the step responses agree within 0.2 uV.
.options rshunt=1e12 klu

@CONTROL@
.end

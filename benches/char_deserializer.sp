* Deserializer on the clock buffer and converter, for the model's deserializer delays
.include @HEADER@
.include @NETLIST@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn_unused vbn_ctle_unused vbn_buf_unused vbn_smp vbn_clk vcm vdd 0 bias

* ring node, 500 MHz, through a delay-cell load resistance
vring_p ring_src_p 0 pulse({@VDD@-0.3} @VDD@ 0.4n 100p 100p 900p 2n)
vring_n ring_src_n 0 pulse(@VDD@ {@VDD@-0.3} 0.4n 100p 100p 900p 2n)
rring_p ring_src_p ring_p 750
rring_n ring_src_n ring_n 750
cring_p ring_p 0 15f
cring_n ring_n 0 15f
* tap 3, the spine's far end and its slowest edge, keeps the names ckp and ckn
xbuffer ring_p ring_n ck0p ck0n ck1p ck1n ck2p ck2n ckp ckn vbn_clk vdd 0 clock_buffer
xclock_out ckp ckn ck500 vbn_smp vdd 0 cml2cmos
cw_ck500 ck500 0 9f

* sampler words from bench sources through a converter's output resistance, toggling every other word
@WORDS@

xdes q0 q1 q2 q3 q4 q5 q6 q7 ck500 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 vdd 0 deserializer
@LOADS@

* KLU runs these transients a fifth faster than the sparse solver
.options method=gear klu
.end

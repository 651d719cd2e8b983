* One tap's preamplifier and samplers on the clock buffer, loaded as in the slice, for the model's samplers
.include @HEADER@
.include @NETLIST@

.param swing=0
.param data_at=1n
.param data_back=2n
.param edge=20p
.param sequence=0
.param first=1
.param held=1

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn_unused vbn_ctle_unused vbn_buf_unused vbn_smp vbn_clk vcm vdd 0 bias

* ring node, 500 MHz, through a delay-cell load resistance; its first edge rises where first is 1 and falls where it is -1
vring_p ring_src_p 0 pulse({@VDD@-0.15-0.15*first} {@VDD@-0.15+0.15*first} 0.4n 100p 100p 900p 2n)
vring_n ring_src_n 0 pulse({@VDD@-0.15+0.15*first} {@VDD@-0.15-0.15*first} 0.4n 100p 100p 900p 2n)
rring_p ring_src_p ring_p 750
rring_n ring_src_n ring_n 750
cring_p ring_p 0 15f
cring_n ring_n 0 15f
* tap 3, the spine's far end and its slowest edge, keeps the names ckp and ckn
xbuffer ring_p ring_n ck0p ck0n ck1p ck1n ck2p ck2n ckp ckn vbn_clk vdd 0 clock_buffer

* Tap source: a constant level, a data edge at data_at and back at data_back, and a sequence of levels. The source
* resistors stand for the line cell's loads and carry no noise, since that noise belongs to the line.
vcm tap_cm 0 dc {@VDD@*11/12}
vlevel_p level_p tap_cm dc 0 ac 1
vlevel_n level_n tap_cm dc 0
vdata_p data_p level_p pwl(0 '-swing/2' 'data_at-edge/2' '-swing/2' 'data_at+edge/2' 'swing/2' 'data_back-edge/2' 'swing/2' 'data_back+edge/2' '-swing/2')
vdata_n data_n level_n pwl(0 'swing/2' 'data_at-edge/2' 'swing/2' 'data_at+edge/2' '-swing/2' 'data_back-edge/2' '-swing/2' 'data_back+edge/2' 'swing/2')
@SEQUENCE@
rtap_p tap_src_p tap_p 750 noisy=0
rtap_n tap_src_n tap_n 750 noisy=0
cw_tap_p tap_p 0 4.5f
cw_tap_n tap_n 0 4.5f

* one tap: preamplifier, MS sampler, MSM sampler and their converters, with the slice's wire estimates
xpre tap_p tap_n pre_p pre_n vbn_smp vdd 0 preamp
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
xms pre_p pre_n ckp ckn ms_p ms_n vbn_smp vdd 0 sampler
xmsm pre_p pre_n ckp ckn msm_p msm_n vbn_smp vdd 0 sampler_msm
cw_ms_p ms_p 0 3f
cw_ms_n ms_n 0 3f
cw_msm_p msm_p 0 3f
cw_msm_n msm_n 0 3f
xms_out ms_p ms_n ms_out vbn_smp vdd 0 cml2cmos
xmsm_out msm_p msm_n msm_out vbn_smp vdd 0 cml2cmos
cw_ms_out ms_out 0 9f
cw_msm_out msm_out 0 9f

* the other three taps' latches
xdummy1 vdd vdd ck0p ck0n dummy1_p dummy1_n vbn_smp vdd 0 sampler
xdummy2 vdd vdd ck0p ck0n dummy2_p dummy2_n vbn_smp vdd 0 sampler
xdummy3 vdd vdd ck1p ck1n dummy3_p dummy3_n vbn_smp vdd 0 sampler
xdummy4 vdd vdd ck1p ck1n dummy4_p dummy4_n vbn_smp vdd 0 sampler
xdummy5 vdd vdd ck2p ck2n dummy5_p dummy5_n vbn_smp vdd 0 sampler
xdummy6 vdd vdd ck2p ck2n dummy6_p dummy6_n vbn_smp vdd 0 sampler
xdummy7 vdd vdd ck0p ck0n dummy7_p dummy7_n vbn_smp vdd 0 cml_latch
xdummy8 vdd vdd ck1p ck1n dummy8_p dummy8_n vbn_smp vdd 0 cml_latch
xdummy9 vdd vdd ck2p ck2n dummy9_p dummy9_n vbn_smp vdd 0 cml_latch

* Every latch starts from a decision (its p side high where held is 1), held through the operating point and
* released at the start of the run. A latch left to the operating point settles at balance or at either decision
* from run to run, and its first edge kicks back onto the samplers with that sign.
.ic v(xms.mp)={@VDD@-0.15+0.15*held} v(xms.mn)={@VDD@-0.15-0.15*held} v(ms_p)={@VDD@-0.15+0.15*held} v(ms_n)={@VDD@-0.15-0.15*held}
.ic v(xmsm.front_p)={@VDD@-0.15+0.15*held} v(xmsm.front_n)={@VDD@-0.15-0.15*held} v(xmsm.late_p)={@VDD@-0.15+0.15*held} v(xmsm.late_n)={@VDD@-0.15-0.15*held}
.ic v(xmsm.mp)={@VDD@-0.15+0.15*held} v(xmsm.mn)={@VDD@-0.15-0.15*held}
.ic v(msm_p)={@VDD@-0.15+0.15*held} v(msm_n)={@VDD@-0.15-0.15*held} v(dummy8_p)={@VDD@} v(dummy8_n)={@VDD@-0.3}
.ic v(xdummy1.mp)={@VDD@} v(xdummy1.mn)={@VDD@-0.3} v(dummy1_p)={@VDD@} v(dummy1_n)={@VDD@-0.3}
.ic v(xdummy2.mp)={@VDD@} v(xdummy2.mn)={@VDD@-0.3} v(dummy2_p)={@VDD@} v(dummy2_n)={@VDD@-0.3}
.ic v(xdummy3.mp)={@VDD@} v(xdummy3.mn)={@VDD@-0.3} v(dummy3_p)={@VDD@} v(dummy3_n)={@VDD@-0.3}
.ic v(xdummy4.mp)={@VDD@} v(xdummy4.mn)={@VDD@-0.3} v(dummy4_p)={@VDD@} v(dummy4_n)={@VDD@-0.3}
.ic v(xdummy5.mp)={@VDD@} v(xdummy5.mn)={@VDD@-0.3} v(dummy5_p)={@VDD@} v(dummy5_n)={@VDD@-0.3}
.ic v(xdummy6.mp)={@VDD@} v(xdummy6.mn)={@VDD@-0.3} v(dummy6_p)={@VDD@} v(dummy6_n)={@VDD@-0.3}
.ic v(dummy7_p)={@VDD@} v(dummy7_n)={@VDD@-0.3} v(dummy9_p)={@VDD@} v(dummy9_n)={@VDD@-0.3}

* clock converter, loaded by a copy of the deserializer's clock inverter
xclock_out ckp ckn ck500 vbn_smp vdd 0 cml2cmos
xck500_load_n ck500_load ck500 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ as the deserializer's input inverter
xck500_load_p ck500_load ck500 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ as the deserializer's input inverter
cw_ck500 ck500 0 9f

* KLU runs these transients a fifth faster than the sparse solver
.options method=gear klu

.control
@CONTROL@
.endc
.end

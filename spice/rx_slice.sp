* Kosrin receiver slice, blocks joined with the floorplan's wire estimates

.subckt rx_slice padp padn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 boost0 boost1 boost2 start data0
+ data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk250 vdd vss

* pad and equaliser
xpad padp padn vcm vdd vss rx_pad
xctle padp padn ctp ctn boost0 boost1 boost2 vbn_ctle vdd vss ctle

* bias, line and ring
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd vss bias
xline ctp ctn t0p t0n t1p t1n t2p t2n t3p t3n rkp rkn vbn vbn_buf start vdd vss delay_ring
xclk rkp rkn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd vss clock_buffer

* tap preamplifiers, each shared by its tap's two samplers
xpre0 t0p t0n p0p p0n vbn_smp vdd vss preamp
xpre1 t1p t1n p1p p1n vbn_smp vdd vss preamp
xpre2 t2p t2n p2p p2n vbn_smp vdd vss preamp
xpre3 t3p t3n p3p p3n vbn_smp vdd vss preamp

* rising-edge samplers, master-slave
xsr0 p0p p0n ck0p ck0n qr0p qr0n vbn_smp vdd vss sampler
xsr1 p1p p1n ck1p ck1n qr1p qr1n vbn_smp vdd vss sampler
xsr2 p2p p2n ck2p ck2n qr2p qr2n vbn_smp vdd vss sampler
xsr3 p3p p3n ck3p ck3n qr3p qr3n vbn_smp vdd vss sampler

* falling-edge samplers, master-slave-master
xsf0 p0p p0n ck0p ck0n qf0p qf0n vbn_smp vdd vss sampler_msm
xsf1 p1p p1n ck1p ck1n qf1p qf1n vbn_smp vdd vss sampler_msm
xsf2 p2p p2n ck2p ck2n qf2p qf2n vbn_smp vdd vss sampler_msm
xsf3 p3p p3n ck3p ck3n qf3p qf3n vbn_smp vdd vss sampler_msm

* to CMOS
xcr0 qr0p qr0n q0 vbn_smp vdd vss cml2cmos
xcr1 qr1p qr1n q1 vbn_smp vdd vss cml2cmos
xcr2 qr2p qr2n q2 vbn_smp vdd vss cml2cmos
xcr3 qr3p qr3n q3 vbn_smp vdd vss cml2cmos
xcf0 qf0p qf0n q4 vbn_smp vdd vss cml2cmos
xcf1 qf1p qf1n q5 vbn_smp vdd vss cml2cmos
xcf2 qf2p qf2n q6 vbn_smp vdd vss cml2cmos
xcf3 qf3p qf3n q7 vbn_smp vdd vss cml2cmos
* clock converter at tap 3, the spine's far end, next to the deserializer
xcck ck3p ck3n ck500 vbn_smp vdd vss cml2cmos

xdes q0 q1 q2 q3 q4 q5 q6 q7 ck500 data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk250 vdd vss deserializer

* wire estimates, 0.15 fF/um over the floorplan's lengths
cw_padp padp vss 9f $ 60 um
cw_padn padn vss 9f $ 60 um
cw_ctp ctp vss 6f $ 40 um
cw_ctn ctn vss 6f $ 40 um
cw_p0p p0p vss 3f $ 20 um
cw_p0n p0n vss 3f $ 20 um
cw_p1p p1p vss 3f $ 20 um
cw_p1n p1n vss 3f $ 20 um
cw_p2p p2p vss 3f $ 20 um
cw_p2n p2n vss 3f $ 20 um
cw_p3p p3p vss 3f $ 20 um
cw_p3n p3n vss 3f $ 20 um
cw_qr0p qr0p vss 3f $ 20 um
cw_qf0p qf0p vss 3f $ 20 um
cw_qr0n qr0n vss 3f $ 20 um
cw_qf0n qf0n vss 3f $ 20 um
cw_qr1p qr1p vss 3f $ 20 um
cw_qf1p qf1p vss 3f $ 20 um
cw_qr1n qr1n vss 3f $ 20 um
cw_qf1n qf1n vss 3f $ 20 um
cw_qr2p qr2p vss 3f $ 20 um
cw_qf2p qf2p vss 3f $ 20 um
cw_qr2n qr2n vss 3f $ 20 um
cw_qf2n qf2n vss 3f $ 20 um
cw_qr3p qr3p vss 3f $ 20 um
cw_qf3p qf3p vss 3f $ 20 um
cw_qr3n qr3n vss 3f $ 20 um
cw_qf3n qf3n vss 3f $ 20 um
cw_q0 q0 vss 9f $ 60 um
cw_q1 q1 vss 9f $ 60 um
cw_q2 q2 vss 9f $ 60 um
cw_q3 q3 vss 9f $ 60 um
cw_q4 q4 vss 9f $ 60 um
cw_q5 q5 vss 9f $ 60 um
cw_q6 q6 vss 9f $ 60 um
cw_q7 q7 vss 9f $ 60 um
cw_ck500 ck500 vss 9f $ 60 um
cw_vbn vbn vss 45f $ 300 um
cw_vbn_ctle vbn_ctle vss 45f $ 300 um
cw_vbn_buf vbn_buf vss 45f $ 300 um
cw_vbn_smp vbn_smp vss 45f $ 300 um
cw_vbn_clk vbn_clk vss 45f $ 300 um
cw_data0 data0 vss 6f $ 40 um
cw_edge0 edge0 vss 6f $ 40 um
cw_data1 data1 vss 6f $ 40 um
cw_edge1 edge1 vss 6f $ 40 um
cw_data2 data2 vss 6f $ 40 um
cw_edge2 edge2 vss 6f $ 40 um
cw_data3 data3 vss 6f $ 40 um
cw_edge3 edge3 vss 6f $ 40 um
cw_data4 data4 vss 6f $ 40 um
cw_edge4 edge4 vss 6f $ 40 um
cw_data5 data5 vss 6f $ 40 um
cw_edge5 edge5 vss 6f $ 40 um
cw_data6 data6 vss 6f $ 40 um
cw_edge6 edge6 vss 6f $ 40 um
cw_data7 data7 vss 6f $ 40 um
cw_edge7 edge7 vss 6f $ 40 um
cw_clk250 clk250 vss 6f $ 40 um

.ends rx_slice

* CML latches and the two sampler flops

* Transparent while ckp is above ckn, holds while ckp is below ckn.
.subckt cml_latch dp dn ckp ckn qp qn vbn_smp vdd vss

* loads
xrp vdd qp vss sky130_fd_pr__res_high_po w=1 l=1.14 $ 750 ohm, 300 mV per side at 0.4 mA
xrn vdd qn vss sky130_fd_pr__res_high_po w=1 l=1.14 $ 750 ohm, 300 mV per side at 0.4 mA

* tracking pair
xm1 qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and 4 um keep track high enough on the preamp's 1.45 V common mode for the clock pair to steer
xm2 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and 4 um keep track high enough on the preamp's 1.45 V common mode for the clock pair to steer

* regenerative pair
xm3 qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12 um so a held decision outweighs the input pair while the clock is still steering at ss
xm4 qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12 um so a held decision outweighs the input pair while the clock is still steering at ss

* clock steering
xm5 track ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt and 8 um so a 300 mV clock steers 0.4 mA with the stack at 1.71 V
xm6 hold ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt and 8 um so a 300 mV clock steers 0.4 mA with the stack at 1.71 V

* tail
xm7 tail vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.4 mA at 10 uA/um
.ends cml_latch

* Rising-edge flop. The master holds from the rising edge of ckp-ckn, so the slave shows the decision just after it.
* The master reopens on the falling edge just as the slave closes, and the slow stage holds its new value off the
* slave until the slave has closed.
.subckt sampler dp dn ckp ckn qp qn vbn_smp vdd vss
xmaster dp dn ckn ckp mp mn vbn_smp vdd vss cml_latch
xdelay mp mn master_late_p master_late_n vbn_smp vdd vss cml_delay
xslave master_late_p master_late_n ckp ckn qp qn vbn_smp vdd vss cml_latch

* wire estimates, 0.15 fF/um
cw_mp mp vss 1.5f $ 10 um
cw_mn mn vss 1.5f $ 10 um
cw_master_late_p master_late_p vss 1.5f $ 10 um
cw_master_late_n master_late_n vss 1.5f $ 10 um
.ends sampler

* Slow CML stage between two latches that open and close on the same clock edge
.subckt cml_delay inp inn outp outn vbn_smp vdd vss

* loads
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1 l=8.1 $ 3 kohm, 300 mV per side at 0.1 mA
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1 l=8.1 $ 3 kohm, 300 mV per side at 0.1 mA
xcapp vdd outp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, with the load and the next latch a 110 ps pole that sets the delay
xcapn vdd outn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, with the load and the next latch a 110 ps pole that sets the delay

* pair
xm1 outn inp shift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the latch's own tracking pair, so the latch ahead sees its old load
xm2 outp inn shift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the latch's own tracking pair, so the latch ahead sees its old load

* tail
xm3 shift vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.1 mA at 10 uA/um
.ends cml_delay

* Falling-edge sampler. The first latch samples on the falling edge and reopens on the rising edge just as the
* master closes, and the master reopens on the falling edge just as the slave closes. A slow stage sits in each
* of those two hand-overs.
.subckt sampler_msm dp dn ckp ckn qp qn vbn_smp vdd vss
xfront dp dn ckp ckn front_p front_n vbn_smp vdd vss cml_latch
xfront_delay front_p front_n late_p late_n vbn_smp vdd vss cml_delay
xmaster late_p late_n ckn ckp mp mn vbn_smp vdd vss cml_latch
xmaster_delay mp mn master_late_p master_late_n vbn_smp vdd vss cml_delay
xslave master_late_p master_late_n ckp ckn qp qn vbn_smp vdd vss cml_latch

* wire estimates, 0.15 fF/um
cw_front_p front_p vss 1.5f $ 10 um
cw_front_n front_n vss 1.5f $ 10 um
cw_late_p late_p vss 1.5f $ 10 um
cw_late_n late_n vss 1.5f $ 10 um
cw_mp mp vss 1.5f $ 10 um
cw_mn mn vss 1.5f $ 10 um
cw_master_late_p master_late_p vss 1.5f $ 10 um
cw_master_late_n master_late_n vss 1.5f $ 10 um
.ends sampler_msm

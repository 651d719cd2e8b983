* ctle
.subckt ctle inp inn outp outn boost0 boost1 boost2 vbn_ctle vdd vss

* Each boost capacitor hangs from the positive source and its switch closes to the negative source,
* so one switch a bit serves both sides and the capacitor need not be doubled for a series pair.
* Both stages put their zeros at the same frequencies, 1.8 GHz for bit 0 down to 250 MHz for code 7.

* stage 1
xin1p mid1n inp src1p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um for gm at 1 mA with low overdrive from the 1.2 V input
xin1n mid1p inn src1n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um for gm at 1 mA with low overdrive from the 1.2 V input
xtail1p src1p vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xtail1n src1n vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xload1p vdd mid1p vss sky130_fd_pr__res_high_po w=5.73 l=6.137 $ 420 ohm for gain, still leaves the stage 2 tails 0.41 V at ss
xload1n vdd mid1n vss sky130_fd_pr__res_high_po w=5.73 l=6.137 $ 420 ohm for gain, still leaves the stage 2 tails 0.41 V at ss
xdegen1 src1p src1n vss sky130_fd_pr__res_high_po w=5.73 l=4.016 $ 300 ohm sets the flat gain and the peaking ceiling

* stage 1 boost bank
xcap10 src1p cs10 sky130_fd_pr__cap_mim_m3_1 w=12.07 l=12.07 $ 0.3 pF, zero at 1.8 GHz with 300 ohm
xswitch10 cs10 boost0 src1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um, about 55 ohm on, a tenth of the capacitor's reactance at 1 GHz
xcap11 src1p cs11 sky130_fd_pr__cap_mim_m3_1 w=17.07 l=17.07 $ 0.6 pF, binary step
xswitch11 cs11 boost1 src1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 um, scaled with its capacitor
xcap12 src1p cs12 sky130_fd_pr__cap_mim_m3_1 w=24.14 l=24.14 $ 1.2 pF, binary step
xswitch12 cs12 boost2 src1n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 80 um, scaled with its capacitor

* stage 2
xin2p outn mid1p src2p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um, same gm as stage 1
xin2n outp mid1n src2n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um, same gm as stage 1
xtail2p src2p vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xtail2n src2n vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xload2p vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm limits the output near 520 mVppd with 2 mA
xload2n vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm limits the output near 520 mVppd with 2 mA
xdegen2 src2p src2n vss sky130_fd_pr__res_high_po w=5.73 l=2.956 $ 240 ohm, less than stage 1 to bring the flat gain to 0 dB

* stage 2 boost bank
xcap20 src2p cs20 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49 $ 0.375 pF, zero at 1.8 GHz with 240 ohm
xswitch20 cs20 boost0 src2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 um, about 70 ohm on at the higher source level, a sixth of the reactance at 1 GHz
xcap21 src2p cs21 sky130_fd_pr__cap_mim_m3_1 w=19.08 l=19.08 $ 0.75 pF, binary step
xswitch21 cs21 boost1 src2n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 um, scaled with its capacitor
xcap22 src2p cs22 sky130_fd_pr__cap_mim_m3_1 w=26.98 l=26.98 $ 1.5 pF, binary step
xswitch22 cs22 boost2 src2n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 80 um, scaled with its capacitor

* wire estimates
cw_mid1p mid1p vss 6f $ 40 um between the stages
cw_mid1n mid1n vss 6f $ 40 um between the stages
cw_src1p src1p vss 9f $ 60 um across the boost bank
cw_src1n src1n vss 9f $ 60 um across the boost bank
cw_src2p src2p vss 9f $ 60 um across the boost bank
cw_src2n src2n vss 9f $ 60 um across the boost bank

.ends ctle

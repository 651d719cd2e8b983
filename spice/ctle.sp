* ctle
.subckt ctle inp inn outp outn boost0 boost1 boost2 vbn_ctle vdd vss

* Each boost capacitor hangs from the positive source and its switch closes to the negative source,
* so one switch a bit serves both sides and the capacitor need not be doubled for a series pair.
* Both stages put their zeros at the same frequencies, 3 GHz for bit 0 down to 420 MHz for code 7.
* Stage 1 also carries a fixed shelf below them: 350 ohm of its degeneration is bypassed by 5.5 pF above
* about 80 MHz, which lifts the middle band against DC and takes out most of the cable's slow tail after
* a long run. Without it the 1 after the 27 zeros that follow PRBS31's longest run of zeros left the CTLE
* 257 ps wide at ff, 125 C, and the limiting line cells swallowed it by tap 3.

* stage 1
xin1p mid1n inp src1p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um for gm at 1 mA with low overdrive from the 1.2 V input
xin1n mid1p inn src1n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um for gm at 1 mA with low overdrive from the 1.2 V input
xtail1p src1p vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xtail1n src1n vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xload1p vdd mid1p vss sky130_fd_pr__res_high_po w=5.73 l=6.137 $ 420 ohm for gain, still leaves the stage 2 tails 0.41 V at ss
xload1n vdd mid1n vss sky130_fd_pr__res_high_po w=5.73 l=6.137 $ 420 ohm for gain, still leaves the stage 2 tails 0.41 V at ss
xdegen1p src1p dg1p vss sky130_fd_pr__res_high_po w=5.73 l=1.364 $ 150 ohm a side: 300 ohm sets the gain above the shelf and the peaking ceiling
xdegen1n dg1n src1n vss sky130_fd_pr__res_high_po w=5.73 l=1.364 $ 150 ohm a side: 300 ohm sets the gain above the shelf and the peaking ceiling
xshelf1 dg1p dg1n vss sky130_fd_pr__res_high_po w=5.73 l=4.898 $ 350 ohm more at DC: the shelf is 4.2 dB deep at tt (ac, -4.6 dB at 1 MHz against -0.4 dB at 1 GHz, code 0)
xshelfc1 dg1p dg1n sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ four 1.37 pF, 5.5 pF with 350 ohm puts the shelf's zero near 80 MHz
xshelfc2 dg1n dg1p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ four 1.37 pF, 5.5 pF with 350 ohm puts the shelf's zero near 80 MHz
xshelfc3 dg1p dg1n sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ four 1.37 pF, 5.5 pF with 350 ohm puts the shelf's zero near 80 MHz
xshelfc4 dg1n dg1p sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ four 1.37 pF, 5.5 pF with 350 ohm puts the shelf's zero near 80 MHz

* stage 1 boost bank
xcap10 src1p cs10 sky130_fd_pr__cap_mim_m3_1 w=9.30 l=9.30 $ 0.18 pF, zero at 3 GHz with 300 ohm; with the shelf the search's balance sits at codes 3 to 5
xswitch10 cs10 boost0 src1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 12 um, about 90 ohm on, a tenth of the capacitor's reactance at 1 GHz
xcap11 src1p cs11 sky130_fd_pr__cap_mim_m3_1 w=13.23 l=13.23 $ 0.36 pF, binary step
xswitch11 cs11 boost1 src1n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 24 um, scaled with its capacitor
xcap12 src1p cs12 sky130_fd_pr__cap_mim_m3_1 w=18.78 l=18.78 $ 0.72 pF, binary step
xswitch12 cs12 boost2 src1n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ 48 um, scaled with its capacitor

* stage 2
xin2p outn mid1p src2p vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um, same gm as stage 1
xin2n outp mid1n src2n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 100 um, same gm as stage 1
xtail2p src2p vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xtail2n src2n vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 1 mA at 10 uA/um
xload2p vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm limits the output near 520 mVppd with 2 mA
xload2n vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm limits the output near 520 mVppd with 2 mA
xdegen2 src2p src2n vss sky130_fd_pr__res_high_po w=5.73 l=2.956 $ 240 ohm, less than stage 1: the gain above the shelf is -0.4 dB at 1 GHz at code 0 (tt, ac), and DC 4.2 dB under it

* stage 2 boost bank
xcap20 src2p cs20 sky130_fd_pr__cap_mim_m3_1 w=10.42 l=10.42 $ 0.225 pF, zero at 3 GHz with 240 ohm
xswitch20 cs20 boost0 src2n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 12 um, about 115 ohm on at the higher source level, a sixth of the reactance at 1 GHz
xcap21 src2p cs21 sky130_fd_pr__cap_mim_m3_1 w=14.81 l=14.81 $ 0.45 pF, binary step
xswitch21 cs21 boost1 src2n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 24 um, scaled with its capacitor
xcap22 src2p cs22 sky130_fd_pr__cap_mim_m3_1 w=21.02 l=21.02 $ 0.9 pF, binary step
xswitch22 cs22 boost2 src2n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ 48 um, scaled with its capacitor

* wire estimates
cw_mid1p mid1p vss 6f $ 40 um between the stages
cw_mid1n mid1n vss 6f $ 40 um between the stages
cw_src1p src1p vss 9f $ 60 um across the boost bank
cw_src1n src1n vss 9f $ 60 um across the boost bank
cw_dg1p dg1p vss 8f $ 55 um along the shelf's capacitors
cw_dg1n dg1n vss 8f $ 55 um along the shelf's capacitors

* The kit's MIM model has no bottom plate. The shelf's capacitors alternate, so each side carries two
* 26 um metal 3 plates, about 13 fF each from the layer's area and fringe capacitance.
cbp_dg1p dg1p vss 26f
cbp_dg1n dg1n vss 26f
cw_src2p src2p vss 9f $ 60 um across the boost bank
cw_src2n src2n vss 9f $ 60 um across the boost bank

.ends ctle

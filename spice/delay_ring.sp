* Kosrin delay line and ring oscillator

.subckt delay_stage inp inn outp outn vbn vbp vdd vss
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ twice the first sizing, for the drawn wires; gm/Id near 15, 0.18 um for output resistance
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as xinp
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ a third of the bias diode, twice the first sizing for the drawn wires
xloadp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode load, wide enough that vbp keeps the follower's tail out of triode at the top band at ss, 125 C
xloadn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xloadp
.ends delay_stage

* Every cell carries the hold devices, used only in ring cell 0, so that all cell loads match.
.subckt delay_cell inp inn outp outn hold hold_n vbn vbp vdd vss
xfirst inp inn midp midn vbn vbp vdd vss delay_stage
xsecond midp midn outp outn vbn vbp vdd vss delay_stage

* hold
* The hold lifts outp to vdd and sinks one tail current from outn, so the cell shows at least the full swing whatever the band. A fixed pull-down lost to the tail at the top bands, and an NMOS that pulled outp to vss dragged the tail and both outputs low, and at -40 C the ring ran through either.
xholdp outp hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds outp at vdd against the tail current
xholdn outn hold hold_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for the sink
xhold_sink hold_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 $ copy of a stage tail
xholdp_dummy outn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the load of xholdp
xholdn_dummy outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the load of xholdn
.ends delay_cell

* One tap preamplifier input. The follower's bootstrapped gate reads 6.6 fF at 100 MHz and 9.7 fF at 1 GHz at tt,
* and this gate in inversion gives the 1 GHz figure, where the line's edges put their energy.
.subckt tap_dummy inp inn vss
xdummyp vss inp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 9.5 fF at a 1.65 V gate
xdummyn vss inn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 9.5 fF at a 1.65 V gate
.ends tap_dummy

.subckt line_predriver inp inn outp outn vbn_buf vdd vss
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gain about 1.7 at 150 uA a side
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gain about 1.7 at 150 uA a side
xtail tail vbn_buf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32 $ 300 uA at 10 uA/um, six fingers to fit the cell height
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.26 $ about 1 kohm for 300 mV at 300 uA, 1.41 um is a width the kit draws
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.26 $ about 1 kohm for 300 mV at 300 uA
.ends line_predriver

.subckt swing_replica vbn vbn_buf vbp vdd vss
* replica stage
* Two stages in parallel halve the replica's own mismatch against the ring's average.
xstage1 vdd vss idle sense vbn vbp vdd vss delay_stage
xstage2 vdd vss idle sense vbn vbp vdd vss delay_stage

* swing reference, vdd/6 below vdd
xreftop vdd ref vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ 6.9 kohm unit, 43 uA in the divider
xref1 ref ref1 vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ same unit for ratio matching
xref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ same unit for ratio matching
xref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ same unit for ratio matching
xref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ same unit for ratio matching
xref5 ref4 vss vss sky130_fd_pr__res_high_po w=1.41 l=28.65 $ same unit for ratio matching

* error amplifier
* The tail runs on vbn, so the amplifier's current follows the band current as in a self-biased replica bias.
* At the low bands the loads sit near saturation and the replica's gain is highest, and the tail is then smallest.
* The pair and mirror devices are drawn as two 8 um halves each.
xsense mirror sense common vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 for a small offset, and its low Vgs leaves 0.46 V of drain at ss, 125 C, band 0
xrefin amp ref common vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xsense
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so the diode drops 0.56 V at ss, 125 C, band 0; at 1 um the two drains' difference moves the swing under 2 %
xmirrorout amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmirror
xamptail common vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/22 of a stage tail, 26 uA at ss, 125 C, band 0

* The resistor's zero, near 200 MHz, holds the phase at the cold corners, where band 0 crosses 0 dB at 180 to 275 MHz.
xcomp comp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 520 fF, dominant pole; 15 x 15 um left 44.1 deg at ss, -40 C, 1.89 V with res and cap low
xcomp_res amp comp vss sky130_fd_pr__res_high_po w=1.41 l=6 $ about 1.5 kohm

* The follower shifts the amplifier output down to the 0.3 to 0.8 V that vbp needs and drives the loads' gates with a low impedance.
xfollow vdd amp vbp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61 $ wide for a low Vgs, so amp reaches the vbp that band 0 needs at ss, 125 C
xfollowtail vbp vbn_buf vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 400 uA at 10 uA/um
.ends swing_replica

.subckt delay_ring inp inn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf start vdd vss
xreplica vbn vbn_buf vbp vdd vss swing_replica

* start inverter for the hold
xstart_invp start_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xstart_invn start_n start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* line
xpredriver inp inn prep pren vbn_buf vdd vss line_predriver
xcopy prep pren t0p t0n vss vdd vbn vbp vdd vss delay_cell
xline1 t0p t0n l1p l1n vss vdd vbn vbp vdd vss delay_cell
xline2 l1p l1n t1p t1n vss vdd vbn vbp vdd vss delay_cell
xline3 t1p t1n l3p l3n vss vdd vbn vbp vdd vss delay_cell
xline4 l3p l3n t2p t2n vss vdd vbn vbp vdd vss delay_cell
xline5 t2p t2n l5p l5n vss vdd vbn vbp vdd vss delay_cell
xline6 l5p l5n t3p t3n vss vdd vbn vbp vdd vss delay_cell

* line dummy loads
xtapload1 l1p l1n vss tap_dummy
xtapload3 l3p l3n vss tap_dummy
xtapload5 l5p l5n vss tap_dummy
xlineend t3p t3n endp endn vbn vbp vdd vss delay_stage

* ring, crossed once between r7 and r0
xring0 clkn clkp r0p r0n start start_n vbn vbp vdd vss delay_cell
xring1 r0p r0n r1p r1n vss vdd vbn vbp vdd vss delay_cell
xring2 r1p r1n r2p r2n vss vdd vbn vbp vdd vss delay_cell
xring3 r2p r2n r3p r3n vss vdd vbn vbp vdd vss delay_cell
xring4 r3p r3n r4p r4n vss vdd vbn vbp vdd vss delay_cell
xring5 r4p r4n r5p r5n vss vdd vbn vbp vdd vss delay_cell
xring6 r5p r5n r6p r6n vss vdd vbn vbp vdd vss delay_cell
xring7 r6p r6n clkp clkn vss vdd vbn vbp vdd vss delay_cell

* ring dummy loads, the clock buffer loads r7
xtapload_r0 r0p r0n vss tap_dummy
xtapload_r1 r1p r1n vss tap_dummy
xtapload_r2 r2p r2n vss tap_dummy
xtapload_r3 r3p r3n vss tap_dummy
xtapload_r4 r4p r4n vss tap_dummy
xtapload_r5 r5p r5n vss tap_dummy
xtapload_r6 r6p r6n vss tap_dummy
.ends delay_ring

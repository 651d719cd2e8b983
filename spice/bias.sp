* Kosrin bias

.subckt bias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd vss
* reference
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 50 uA, 40 um2 and the legs' length, so the legs copy it within about 1 %
xpsink pbias iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 $ 1:1 copy of iref
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA/um keeps the PMOS in strong inversion

* fixed tails
xctle_src vbn_ctle pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, copy of pbias
xctle vbn_ctle vbn_ctle vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA at 10 uA/um
xbuf_src vbn_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, copy of pbias
xbuf vbn_buf vbn_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA at 10 uA/um
xsmp_src vbn_smp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, copy of pbias
xsmp vbn_smp vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA at 10 uA/um
xclk_src vbn_clk pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, copy of pbias
xclk vbn_clk vbn_clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA at 10 uA/um

* base and band legs
xbase coarse iref vss vss sky130_fd_pr__nfet_01v8 w=27.24 l=2 nf=4 ad=3.95 as=5.925 pd=28.96 ps=43.44 $ 68 uA, 335 MHz at band 0
xband0 band0_leg iref vss vss sky130_fd_pr__nfet_01v8 w=3.12 l=2 nf=1 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 $ one band step, 7.8 uA
xband1 band1_leg iref vss vss sky130_fd_pr__nfet_01v8 w=6.23 l=2 nf=1 ad=1.807 as=1.807 pd=13.04 ps=13.04 $ two steps
xband2 band2_leg iref vss vss sky130_fd_pr__nfet_01v8 w=12.46 l=2 nf=2 ad=1.807 as=3.613 pd=13.04 ps=26.08 $ four steps
xband3 band3_leg iref vss vss sky130_fd_pr__nfet_01v8 w=24.93 l=2 nf=4 ad=3.615 as=5.422 pd=26.18 ps=39.27 $ eight steps
xband0_sw coarse band0 band0_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xband1_sw coarse band1 band1_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xband2_sw coarse band2 band2_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 uA with a small drop
xband3_sw coarse band3 band3_leg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 48 uA with a small drop
xcoarse coarse coarse vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ up to 160 uA, long for matching
xcoarse_out vbn coarse vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=1 nf=12 ad=19.14 as=20.735 pd=135.48 ps=146.76 $ 6.6:1 copy into vbn, 10 % over twice the first ratio to re-centre the bands on the drawn ring

* fine legs
* The fine legs have their own gate line and are steered between two equal diodes, never switched off. A long leg whose drain jumps kicks the gate line, which then takes tens of ns to recover.
* The gate line's diode is built from the legs' own unit finger and fed from iref, so a unit stays a fixed share of iref at every corner, like a band step. A 5/0.5 diode let the weak-inversion legs run 1.5 times stronger at ff, -40 C than at ss.
xfine_sink fine_ref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 12 uA, a quarter of iref
xfine_ref fine_ref fine_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ long, so the copy loses little to its lower drain voltage
xfine_src fine_gate fine_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1:1 copy of fine_ref
xfine_gate fine_gate fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=81 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 81 unit fingers, sets the unit to about 0.15 uA and the fine span to 1.4 band steps
* Every leg is m copies of the bit-0 finger, so the binary weights hold whatever the narrow-width effect does.
xfine0 fine0_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit finger
xfine1 fine1_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units
xfine2 fine2_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four units
xfine3 fine3_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ eight units
xfine4 fine4_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
xfine5 fine5_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xfine6 fine6_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 units
xfine7 fine7_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 128 units

* standing legs
* Both diodes carry 64 units on top of the code. Without it the trim diode at a low code and the dump diode at a high code run near zero current, and vbp then took 12 to 18 ns to settle after a 16-code step.
xfine_standing standing_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 units, keeps the trim diode's gm up at fine 0
xdump_standing dump_tail fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 units, keeps the dump diode's gm up at fine 255

* leg cascodes
* The cascodes hold every leg's drain still when its switch steers. A long leg whose drain swung 150 mV put 2 fC on the 20 pF gate line, and its recovery left vbp 1 % off for 12 ns.
xcascode_src fine_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, so a step's kick on the cascode gates dies in a few ns
xcascode_bias fine_cascode fine_cascode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.0 to 1.1 V, leaves the legs 0.28 V at ss, -40 C; at 10/1 they sat in triode there
* A steered leg kicks the cascode gates through its cascode, and the line's 3 ns recovery put a 2 % bump on vbp at ff, -40 C. The capacitor holds the line still.
xcascode_cap fine_cascode vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xstanding_cascode trim fine_cascode standing_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xdump_cascode dump fine_cascode dump_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine0_cascode fine0_leg fine_cascode fine0_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine1_cascode fine1_leg fine_cascode fine1_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine2_cascode fine2_leg fine_cascode fine2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine3_cascode fine3_leg fine_cascode fine3_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine4_cascode fine4_leg fine_cascode fine4_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine5_cascode fine5_leg fine_cascode fine5_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine6_cascode fine6_leg fine_cascode fine6_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger
xfine7_cascode fine7_leg fine_cascode fine7_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger a leg finger

xfine0_sw trim fine0 fine0_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine0_dump dump fine0_off fine0_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine1_sw trim fine1 fine1_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine1_dump dump fine1_off fine1_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine2_sw trim fine2 fine2_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine2_dump dump fine2_off fine2_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine3_sw trim fine3 fine3_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine3_dump dump fine3_off fine3_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine4_sw trim fine4 fine4_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine4_dump dump fine4_off fine4_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine5_sw trim fine5 fine5_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine5_dump dump fine5_off fine5_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine6_sw trim fine6 fine6_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xfine6_dump dump fine6_off fine6_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches its switch
xfine7_sw trim fine7 fine7_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 19 uA with a small drop
xfine7_dump dump fine7_off fine7_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches its switch

* fine bit inverters
xfine0_invp fine0_off fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine0_invn fine0_off fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine1_invp fine1_off fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine1_invn fine1_off fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine2_invp fine2_off fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine2_invn fine2_off fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine3_invp fine3_off fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine3_invn fine3_off fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine4_invp fine4_off fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine4_invn fine4_off fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine5_invp fine5_off fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine5_invn fine5_off fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine6_invp fine6_off fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine6_invn fine6_off fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xfine7_invp fine7_off fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xfine7_invn fine7_off fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* fine scale-down
* The fine sum is mirrored into vbn at 1.7:1 (W/L of xtrim_out over xtrim). The legs stay larger than one step so that each mirrors well.
xtrim trim trim vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ wide for headroom under the cascodes, 0.35 um so trim settles fast under the larger xtrim_out
xtrim_out vbn trim vdd vdd sky130_fd_pr__pfet_01v8 w=23.72 l=0.35 nf=8 ad=3.439 as=4.299 pd=25.86 ps=32.32 $ sets the fine span to 1.4 band steps, scaled with xcoarse_out; 0.35 um halves the gate on trim
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ copy of xtrim

* tail line of the delay cells
* The diode is three tails wide and each tail mirrors a third of its current, because vbn must settle within 8 ns of a fine step.
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=9.57 as=11.165 pd=69.48 ps=81.06 $ three tails wide, about 10 uA/um at the 500 MHz code

* pad common mode, 2/3 of vdd
xvcm_top vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, 29 uA in the divider
xvcm_mid vcm vcm_tap vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same unit for ratio matching
xvcm_bottom vcm_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same unit for ratio matching
.ends bias

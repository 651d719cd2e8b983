* Kosrin bias

.subckt bias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd vss
* reference
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA at 10 uA/um
xpsink pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 copy of iref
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
xbase coarse iref vss vss sky130_fd_pr__nfet_01v8 w=9.76 l=1 nf=2 ad=1.415 as=2.83 pd=10.34 ps=20.68 $ 63 uA, 340 MHz at band 0
xband0 band0_leg iref vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=1 nf=1 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ one band step, 6.2 uA
xband1 band1_leg iref vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=1 nf=1 ad=0.6148 as=0.6148 pd=4.82 ps=4.82 $ two steps, narrow-width effect trimmed
xband2 band2_leg iref vss vss sky130_fd_pr__nfet_01v8 w=3.98 l=1 nf=1 ad=1.154 as=1.154 pd=8.54 ps=8.54 $ four steps, narrow-width effect trimmed
xband3 band3_leg iref vss vss sky130_fd_pr__nfet_01v8 w=7.53 l=1 nf=1 ad=2.184 as=2.184 pd=15.64 ps=15.64 $ eight steps, narrow-width effect trimmed
xband0_sw coarse band0 band0_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xband1_sw coarse band1 band1_leg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xband2_sw coarse band2 band2_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 24 uA with a small drop
xband3_sw coarse band3 band3_leg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 48 uA with a small drop
xcoarse coarse coarse vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ up to 160 uA, long for matching
xcoarse_out vbn coarse vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 3:1 copy into vbn

* fine legs
* The fine legs have their own gate line and are steered between two equal diodes, never switched off. A long leg whose drain jumps kicks the gate line, which then takes tens of ns to recover.
xfine_src fine_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, copy of pbias
xfine_gate fine_gate fine_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as iref
xfine0 fine0_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for a 0.25 uA unit
xfine1 fine1_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two units
xfine2 fine2_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=16 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four units
xfine3 fine3_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=16 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight units
xfine4 fine4_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=16 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 16 units
xfine5 fine5_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=16 nf=2 ad=1.949 as=3.898 pd=14.02 ps=28.04 $ 32 units
xfine6 fine6_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=16 nf=4 ad=3.898 as=5.846 pd=28.04 ps=42.06 $ 64 units
xfine7 fine7_leg fine_gate vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=16 nf=8 ad=7.795 as=9.744 pd=56.08 ps=70.1 $ 128 units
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
xfine7_sw trim fine7 fine7_leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 uA with a small drop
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
* The fine sum is mirrored down about 3:8 into vbn, because a leg as small as one step (95 nA in the diode) would not mirror well.
xtrim trim trim vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide, so trim sits high enough for the 16 um legs
xtrim_out vbn trim vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1 nf=2 ad=1.073 as=2.146 pd=7.98 ps=15.96 $ sets the fine span to 1.3 band steps
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ copy of xtrim, so a leg drain moves little when steered

* tail line of the delay cells
* The diode carries three times the code current and each tail mirrors a third of it, because vbn must settle within 8 ns of a fine step.
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=33 l=0.5 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32 $ three tails wide, about 10 uA/um at the 500 MHz code

* pad common mode, 2/3 of vdd
xvcm_top vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, 29 uA in the divider
xvcm_mid vcm vcm_tap vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same unit for ratio matching
xvcm_bottom vcm_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same unit for ratio matching
.ends bias

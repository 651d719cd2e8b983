* One ring cell held at its crossing on the ring's own bias, for the noise of its second sub-stage and of vbp
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias

* The drawn block's replica drives vbp. Its ring is held by start and its line input is still, so the
* operating point is stable and no node of the block sits at a metastable crossing.
xring inp inn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf vdd vdd 0 delay_ring
vinp inp_src 0 dc '@VDD@-0.15'
vinn inn_src 0 dc '@VDD@-0.35'
rinp inp_src inp 50
rinn inn_src inn 50

* Cell under test, its input held at the crossing's common mode. Its first sub-stage drives the second one
* through the real mid node, and the sum leaves the first one's noise out, since it belongs to the crossing before.
vholdp holdp 0 dc @HOLD@ ac 1
vholdn holdn 0 dc @HOLD@
xcell holdp holdn outp outn 0 vdd vbn xring.vbp vdd 0 noise_delay_cell

* its load as in the ring: the next cell, a tap load and the drawn wire
xnext outp outn nextp nextn 0 vdd vbn xring.vbp vdd 0 noise_delay_cell
xtap outp outn 0 noise_tap_dummy
@WIRES@

.control
@CONTROL@
quit
.endc
.end

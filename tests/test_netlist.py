import pytest

from kosrin import netlist, slice_op

RING = """* two stages and an amplifier on one bias net
.subckt stage inp inn outp outn vbp vdd vss
xload outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ gate on vbp only
xin outp inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends stage
.subckt amplifier plus minus out vdd vss
xa out plus tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ nf=2
xb other minus tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends amplifier
.subckt ring a b vdd vss
x1 a b c d vbp vdd vss stage
x2 c d a b vbp vdd vss stage
xamp ref sense vbp vdd vss amplifier
cdecouple vbp vss 1p
.ends ring
"""


def test_one_driver_through_the_hierarchy():
    circuits = netlist.subcircuits(RING)
    assert netlist.channel_drivers(circuits, "ring", "vbp") == ["xamp"]


def test_a_second_driver_is_found():
    text = RING.replace(".ends ring", "xextra vbp vbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends ring")
    assert netlist.channel_drivers(netlist.subcircuits(text), "ring", "vbp") == ["xamp", "xextra"]


def test_a_resistor_drives_a_capacitor_does_not():
    text = RING.replace(".ends ring", "xpull vdd vbp vss sky130_fd_pr__res_high_po w=1 l=2\nxcap vbp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends ring")
    assert netlist.channel_drivers(netlist.subcircuits(text), "ring", "vbp") == ["xamp", "xpull"]


def test_gate_only_net_has_no_driver():
    text = RING.replace("xamp ref sense vbp", "xamp vbp sense other")
    assert netlist.channel_drivers(netlist.subcircuits(text), "ring", "vbp") == []


def test_garbled_netlists_raise():
    with pytest.raises(ValueError, match="unknown"):
        netlist.channel_drivers(netlist.subcircuits(RING.replace("vdd vss amplifier", "vdd vss amplfier")), "ring", "vbp")
    with pytest.raises(ValueError, match="ports"):
        netlist.channel_drivers(netlist.subcircuits(RING.replace("xamp ref sense vbp vdd vss", "xamp ref sense vbp vss")), "ring", "vbp")
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.channel_drivers(netlist.subcircuits(RING), "delay_ring", "vbp")
    with pytest.raises(ValueError, match="twice"):
        netlist.subcircuits(RING + RING)


def op_text(swings, current=-0.02):
    lines = [f"v(xslice.t{tap}p)-v(xslice.t{tap}n) = {value:.6e}" for tap, value in enumerate(swings)]
    return "\n".join(lines + [f"i(vdd) = {current:.6e}"])


def test_tap_swings_known_answer():
    swings, current = slice_op.tap_swings(op_text([0.33, -0.30, 0.30, -0.30]))
    assert swings == pytest.approx([0.33, 0.30, 0.30, 0.30])
    assert current == pytest.approx(0.02)
    assert slice_op.swing_error_pct(swings) == pytest.approx(10.0)


def test_swing_error_sign_follows_tap_zero():
    assert slice_op.swing_error_pct([0.15, 0.30, 0.30, 0.30]) == pytest.approx(-50.0)
    assert slice_op.swing_error_pct([0.60, 0.30, 0.30, 0.30]) == pytest.approx(100.0)


def test_missing_tap_or_current_raises():
    with pytest.raises(ValueError, match="t3p"):
        slice_op.tap_swings(op_text([0.3, 0.3, 0.3, 0.3]).replace("t3p", "t3q"))
    with pytest.raises(ValueError, match="i\\(vdd\\)"):
        slice_op.tap_swings(op_text([0.3, 0.3, 0.3, 0.3]).replace("i(vdd)", "i(vss)"))
    with pytest.raises(ValueError, match="no swing"):
        slice_op.swing_error_pct([0.3, 0.0, 0.0, 0.0])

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


def ring_with(*cards, before=False):
    """RING with extra cards in the ring subcircuit, after its own cards or before them."""
    extra = "".join(card + "\n" for card in cards)
    if before:
        return RING.replace("x1 a b c d vbp vdd vss stage\n", extra + "x1 a b c d vbp vdd vss stage\n")
    return RING.replace(".ends ring", extra + ".ends ring")


def ring_drivers(text):
    return netlist.drivers(netlist.subcircuits(text), "ring", "vbp")


def test_one_driver_through_the_hierarchy():
    assert ring_drivers(RING) == ["xamp"]


def test_a_second_transistor_driver_is_found():
    assert ring_drivers(ring_with("xextra vbp vbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5")) == ["xamp", "xextra"]


@pytest.mark.parametrize("card", [
    "vforce vbp 0 dc 0.6",
    "bforce vbp vss v = v(vdd) / 3",
    "eforce vbp vss vdd vss 0.33",
    "gforce vss vbp vdd vss 1m",
    "hforce vbp vss vsense 100",
    "iforce vdd vbp dc 10u",
    "rforce vdd vbp 10k",
    "dforce vss vbp dmodel",
    "mforce vbp vdd vss vss nmodel w=1u l=1u",
    "xforce vss vbp sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4",
    "xforce vdd vbp vss sky130_fd_pr__res_high_po w=1 l=2",
])
def test_every_conducting_card_counts_in_either_order(card):
    name = card.split()[0]
    assert ring_drivers(ring_with(card)) == ["xamp", name]
    assert ring_drivers(ring_with(card, before=True)) == [name, "xamp"]


@pytest.mark.parametrize("card", [
    "cdecouple2 vbp vss 1p",
    "xcap vbp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
    "esense out vss vbp vss 2",
    "gsense out vss vbp vss 1m",
    "mgate out vbp vss vss nmodel",
    "xgate out vbp vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15",
])
def test_capacitors_and_sensing_nodes_do_not_drive(card):
    assert ring_drivers(ring_with(card)) == ["xamp"]


def test_a_driver_inside_a_subcircuit_counts_once_per_instance():
    text = RING.replace("xload outp vbp vdd vdd", "rleak vbp vss 1meg\nxload outp vbp vdd vdd")
    assert ring_drivers(text) == ["x1", "x2", "xamp"]


def test_gate_only_net_has_no_driver():
    assert ring_drivers(RING.replace("xamp ref sense vbp", "xamp vbp sense other")) == []


def test_garbled_netlists_raise():
    with pytest.raises(ValueError, match="unknown amplfier"):
        ring_drivers(RING.replace("vdd vss amplifier", "vdd vss amplfier"))
    with pytest.raises(ValueError, match="ports"):
        ring_drivers(RING.replace("xamp ref sense vbp vdd vss", "xamp ref sense vbp vss"))
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.drivers(netlist.subcircuits(RING), "delay_ring", "vbp")
    with pytest.raises(ValueError, match="twice"):
        netlist.subcircuits(RING + RING)
    with pytest.raises(ValueError, match="unknown kind 'a'"):
        ring_drivers(ring_with("aforce [vbp] [vss] digital_source"))
    with pytest.raises(ValueError, match="kind the driver count does not know"):
        ring_drivers(ring_with("xodd vbp vss sky130_fd_pr__unknown_kind w=1"))
    with pytest.raises(ValueError, match="fewer than 4 nodes"):
        ring_drivers(ring_with("mshort vbp vss"))
    with pytest.raises(ValueError, match="no .ends"):
        netlist.subcircuits(RING.replace(".ends ring", ""))
    with pytest.raises(ValueError, match="continuation"):
        netlist.subcircuits("+ vbp vss\n" + RING)


def test_schematic_borrows_subcircuits_from_other_files(tmp_path):
    stage, ring = RING.split(".subckt ring")
    (tmp_path / "stages.sp").write_text(stage)
    (tmp_path / "ring.sp").write_text(".subckt ring" + ring)
    assert netlist.drivers(netlist.schematic(tmp_path, "ring"), "ring", "vbp") == ["xamp"]

    (tmp_path / "copy.sp").write_text(stage)
    with pytest.raises(ValueError, match="defined in copy.sp and in stages.sp"):
        netlist.schematic(tmp_path, "ring")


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

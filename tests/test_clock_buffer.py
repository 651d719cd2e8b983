from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "clock_buffer.sp"

# The ring's bands are centred on the load of these two cards, so they must not change.
INPUT_PAIR = {
    "xm1p": "xm1p midn inp tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xm1n": "xm1n midp inn tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
}


def cards():
    lines = []
    for line in NETLIST.read_text().splitlines():
        card = line.split("$")[0].strip()
        if card and not card.startswith("*"):
            lines.append(card)
    return lines


def test_ports():
    assert cards()[0] == ".subckt clock_buffer inp inn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd vss"
    assert cards()[-1] == ".ends clock_buffer"


def test_input_pair_unchanged():
    found = {card.split()[0]: " ".join(card.split()) for card in cards() if card.split()[0] in INPUT_PAIR}
    assert found == INPUT_PAIR


def test_ring_inputs_reach_only_the_input_pair():
    users = [card.split()[0] for card in cards()[1:-1] if {"inp", "inn"} & set(card.split()[1:5])]
    assert sorted(users) == ["xm1n", "xm1p"]


def spine(side):
    """{net: (next net, ohms, farads at the next net)} along one side of the spine, from the output stage."""
    resistors = {card.split()[1]: (card.split()[2], float(card.split()[3]))
                 for card in cards() if card.startswith(f"rw_{side}")}
    capacitors = {card.split()[1]: float(card.split()[3].rstrip("f")) * 1e-15
                  for card in cards() if card.startswith(f"cw_{side}")}
    return {net: (after, ohms, capacitors[after]) for net, (after, ohms) in resistors.items()}


def walk(side):
    """(net, ohms from the output, farads up to and including that net) at every node of one side."""
    ladder = spine(side)
    net, ohms, farads, path = f"out{side}", 0.0, 0.0, []
    while net in ladder:
        net, step, cap = ladder[net]
        ohms += step
        farads += cap
        path.append((net, ohms, farads))
    assert len(path) == len(ladder), "the spine must be one chain"
    return path


def test_spine_reaches_the_taps_in_order():
    for side in "pn":
        nets = [net for net, _, _ in walk(side)]
        taps = [net for net in nets if net.startswith("ck")]
        assert taps == [f"ck{tap}{side}" for tap in range(4)]
        assert nets[-1] == f"ck3{side}"


def test_spine_is_0p028_ohm_and_0p15_ff_a_micron():
    # trunk 145 um, lead 66 um, three tap intervals of 83 um
    for side in "pn":
        path = dict((net, (ohms, farads)) for net, ohms, farads in walk(side))
        length = {f"ck0{side}": 211, f"ck1{side}": 294, f"ck2{side}": 377, f"ck3{side}": 460}
        for net, microns in length.items():
            ohms, farads = path[net]
            assert ohms == pytest.approx(0.028 * microns, rel=0.01)
            assert farads == pytest.approx(0.15e-15 * microns, rel=0.01)


def test_at_least_two_sections_a_tap_interval():
    for side in "pn":
        nets = [net for net, _, _ in walk(side)]
        positions = [nets.index(f"ck{tap}{side}") for tap in range(4)]
        assert all(later - earlier >= 2 for earlier, later in zip(positions, positions[1:]))
        assert positions[0] >= 4


def test_both_sides_match():
    assert [(ohms, farads) for _, ohms, farads in walk("p")] == [(ohms, farads) for _, ohms, farads in walk("n")]

from pathlib import Path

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
    assert cards()[0] == ".subckt clock_buffer inp inn ckp ckn vbn_clk vdd vss"
    assert cards()[-1] == ".ends clock_buffer"


def test_input_pair_unchanged():
    found = {card.split()[0]: " ".join(card.split()) for card in cards() if card.split()[0] in INPUT_PAIR}
    assert found == INPUT_PAIR


def test_ring_inputs_reach_only_the_input_pair():
    users = [card.split()[0] for card in cards()[1:-1] if {"inp", "inn"} & set(card.split()[1:5])]
    assert sorted(users) == ["xm1n", "xm1p"]

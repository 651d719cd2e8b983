"""Wiring capacitance of the nets of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

from kosrin.netlist import logical_lines

GROUND = ("0", "gnd", "vss")

# ngspice scale factors. Letters after a factor are ignored as in ngspice, so 10fF is 10f.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)

OUTPUTS = ["prep", "t0p", "l1p", "t1p", "l3p", "t2p", "l5p", "t3p",
           *[f"r{index}p" for index in range(7)], "clkp"]
CELLS = ["xcopy", *[f"xline{index}" for index in range(1, 7)], *[f"xring{index}" for index in range(8)]]


def value(word):
    """Farads from an ngspice number such as 4.04e-15, 4.04f or 4040a."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"not a capacitance: {word!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def cards(text):
    """(net, net, farads) of every capacitor card, net names in lower case."""
    found = []
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"a capacitor card needs a name, two nets and a value: {line!r}")
        farads = value(words[3])
        if farads < 0:
            raise ValueError(f"negative capacitance: {line!r}")
        found.append((words[1].lower(), words[2].lower(), farads))
    if not found:
        raise ValueError("the netlist holds no capacitor card")
    return found


class MissingNet(LookupError):
    pass


def totals(text, ground=GROUND):
    """{net: farads} over every capacitor card. A card to ground counts on its other net only."""
    found = {}
    for first, second, farads in cards(text):
        if first == second:
            continue
        for net in (first, second):
            if net not in ground:
                found[net] = found.get(net, 0.0) + farads
    return found


def couplings(text):
    """{frozenset of two nets: farads} between every pair of nets joined by a card."""
    found = {}
    for first, second, farads in cards(text):
        if first != second:
            pair = frozenset((first, second))
            found[pair] = found.get(pair, 0.0) + farads
    return found


def load(text, net, partner, ground=GROUND):
    """(total, coupling to partner) of one net, in farads."""
    net, partner = net.lower(), partner.lower()
    caps = totals(text, ground)
    if net not in caps:
        raise MissingNet(f"net {net} has no capacitor card")
    return caps[net], couplings(text).get(frozenset((net, partner)), 0.0)


def report(text):
    """Rows (label, total fF, partner, coupling fF) for the delay_ring nets."""
    caps, pairs = totals(text), couplings(text)

    def row(net, partner):
        if net not in caps:
            raise MissingNet(f"net {net} has no capacitor card")
        return caps[net], pairs.get(frozenset((net, partner)), 0.0)

    rows = []
    for positive in OUTPUTS:
        negative = positive[:-1] + "n"
        rows.append((positive, *row(positive, negative), negative))
        rows.append((negative, *row(negative, positive), positive))

    # inner nets, spread over the cells
    for side, other in (("midp", "midn"), ("midn", "midp")):
        cells = [(*row(f"{cell}_{side}", f"{cell}_{other}"), cell) for cell in CELLS]
        low, high = min(cells), max(cells)
        couples = [coupling for _, coupling, _ in cells]
        rows.append((f"x*_{side} min ({low[2]})", low[0], min(couples), f"x*_{other}"))
        rows.append((f"x*_{side} max ({high[2]})", high[0], max(couples), f"x*_{other}"))

    if "vbp" not in caps:
        raise MissingNet("net vbp has no capacitor card")
    rows.append(("vbp", caps["vbp"], None, None))
    return [(label, total * 1e15, partner, None if coupling is None else coupling * 1e15)
            for label, total, coupling, partner in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the delay_ring nets, in fF.")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        rows = report(args.netlist.read_text())
    except (OSError, ValueError, MissingNet) as error:
        print(f"wire_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<24} {'total fF':>9}  {'partner':<8} {'coupling fF':>11}")
    for label, total, partner, coupling in rows:
        shown = "-" if coupling is None else f"{coupling:.2f}"
        print(f"{label:<24} {total:>9.2f}  {partner or '-':<8} {shown:>11}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

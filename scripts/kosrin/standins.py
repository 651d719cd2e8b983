"""A netlist of the slice's cells with some of them behavioural: python3 -m kosrin.standins CELL... > file.

The named cells come from spice/, every other subcircuit from benches/standins.sp.
"""

import re
import sys

from .spice import ROOT


def blocks(text):
    """{name: text} of each .subckt ... .ends block."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found[match[1].lower()] = match[0]
    return found


def merged(swapped):
    parts, defined = [], set()
    for cell in swapped:
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        parts.append(text)
        defined |= set(blocks(text))
    standins = blocks((ROOT / "benches" / "standins.sp").read_text())
    parts += [body for name, body in standins.items() if name not in defined]
    return "\n".join(parts) + "\n"


if __name__ == "__main__":
    sys.stdout.write(merged(sys.argv[1:]))

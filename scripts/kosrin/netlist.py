"""Reading the slice's SPICE netlists: subcircuits, their element cards, and what drives a net."""

import re

MOS = re.compile(r"sky130_fd_pr__\w*[np]fet\w*$", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_\w*$", re.I)
DIODE = re.compile(r"sky130_fd_pr__diode_\w*$", re.I)
BIPOLAR = re.compile(r"sky130_fd_pr__(npn|pnp)\w*$", re.I)
CAPACITOR = re.compile(r"sky130_fd_pr__cap_\w*$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)

# Nodes through which each kind of element card can carry current. Controlling nodes of E, G and S
# cards and the gates of M and J cards only sense. Capacitors are left out because they hold a
# net and never set its level.
CONDUCTING = {
    "v": (0, 1), "i": (0, 1), "b": (0, 1), "e": (0, 1), "f": (0, 1), "g": (0, 1), "h": (0, 1),
    "r": (0, 1), "l": (0, 1), "d": (0, 1), "s": (0, 1), "w": (0, 1),
    "m": (0, 2), "j": (0, 2), "q": (0, 1, 2), "t": (0, 1, 2, 3), "o": (0, 1, 2, 3), "u": (0, 1, 2),
    "c": (), "k": (),
}
NODE_COUNT = {"m": 4, "j": 3, "q": 3, "t": 4, "o": 4, "u": 3, "k": 2}


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"(^|\s)[$;].*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def card_words(line):
    """The words of a card without its name=value parameters; spaces around '=' are allowed."""
    line = re.sub(r"\s*=\s*", "=", line)
    return [word for word in line.split() if "=" not in word and word.lower() != "params:"]


def subcircuits(text):
    """{name: (ports, [card words])} of every .subckt in the text, names in lower case.

    Every element card is kept. Dot lines inside a subcircuit (.param, .model and the like) are skipped.
    """
    found, stack = {}, []
    for line in logical_lines(text):
        words = card_words(line)
        if not words:
            raise ValueError(f"a card holds nothing but parameters: {line!r}")
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line names no subcircuit: {line!r}")
            name = words[1].lower()
            if name in found:
                raise ValueError(f"subcircuit {name} is defined twice")
            found[name] = ([word.lower() for word in words[2:]], [])
            stack.append(name)
        elif head == ".ends":
            if not stack:
                raise ValueError(".ends with no open .subckt")
            stack.pop()
        elif stack and not head.startswith("."):
            found[stack[-1]][1].append(words)
    if stack:
        raise ValueError(f"subcircuit {stack[-1]} has no .ends")
    return found


def kit_conducting(model, nodes):
    """Nodes of a kit device that carry current: a MOSFET's drain and source, every terminal of a
    resistor, diode or bipolar, and none of a capacitor."""
    if MOS.match(model):
        return nodes[0], nodes[2]
    if RESISTOR.match(model) or DIODE.match(model):
        return tuple(nodes[:2])
    if BIPOLAR.match(model):
        return tuple(nodes)
    if CAPACITOR.match(model):
        return ()
    raise ValueError(f"kit device {model} is of a kind the driver count does not know")


def card_nodes(words, where):
    """The conducting nodes of a primitive card, in lower case."""
    kind = words[0][0].lower()
    if kind not in CONDUCTING:
        raise ValueError(f"{words[0]} in {where} is an element of unknown kind '{kind}'")
    needed = NODE_COUNT.get(kind, 2)
    if len(words) < needed + 1:
        raise ValueError(f"{words[0]} in {where} has fewer than {needed} nodes")
    return tuple(words[1 + index].lower() for index in CONDUCTING[kind])


def drivers(circuits, top, net):
    """Element cards of top that can carry current into the net, directly or from inside a subcircuit."""
    if top not in circuits:
        raise ValueError(f"no subcircuit {top}")

    def card_drives(words, where, net, depth):
        if depth > 20:
            raise ValueError("the hierarchy is too deep or recursive")
        if words[0][0].lower() != "x":
            return net in card_nodes(words, where)
        if len(words) < 3:
            raise ValueError(f"{words[0]} in {where} names no nodes and subcircuit")
        model, nodes = words[-1].lower(), [node.lower() for node in words[1:-1]]
        if KIT.match(model):
            return net in kit_conducting(model, nodes)
        if model not in circuits:
            raise ValueError(f"{words[0]} in {where} instantiates unknown {model}")
        ports, cards = circuits[model]
        if len(ports) != len(nodes):
            raise ValueError(f"{words[0]} in {where} has {len(nodes)} nodes, {model} has {len(ports)} ports")
        inner = {port for port, node in zip(ports, nodes) if node == net}
        return any(card_drives(card, model, port, depth + 1) for card in cards for port in inner)

    return [words[0] for words in circuits[top][1] if card_drives(words, top, net, 0)]


def schematic(folder, cell):
    """Subcircuits of a cell's schematic, spice/CELL.sp, with the definitions it borrows from the folder's
    other files. A name that the cell's own file defines wins; one defined in two other files is an error."""
    own = subcircuits((folder / f"{cell}.sp").read_text())
    borrowed = {}
    for path in sorted(folder.glob("*.sp")):
        if path.name == f"{cell}.sp":
            continue
        for name, circuit in subcircuits(path.read_text()).items():
            if name in own:
                continue
            if name in borrowed:
                raise ValueError(f"subcircuit {name} is defined in {borrowed[name][0]} and in {path.name}")
            borrowed[name] = (path.name, circuit)
    return {**{name: circuit for name, (_, circuit) in borrowed.items()}, **own}

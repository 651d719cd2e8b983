"""Reading the slice's SPICE netlists: subcircuits, their instances, and what drives a net."""

import re

MOS = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_\w*$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)


def conducts(model, nodes, net):
    """Whether a kit device carries current into the net: a MOSFET by drain or source, a resistor by either end."""
    if MOS.match(model):
        return net in (nodes[0], nodes[2])
    if RESISTOR.match(model):
        return net in nodes[:2]
    return False


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in the text, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            words = [word for word in words if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            if current in found:
                raise ValueError(f"subcircuit {current} is defined twice")
            found[current] = ([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xmrcdlq":
            found[current][1].append([word for word in words if "=" not in word])
    return found


def channel_drivers(circuits, top, net):
    """Instances of top whose devices somewhere inside put a drain or source on the net."""
    if top not in circuits:
        raise ValueError(f"no subcircuit {top}")

    def drives(name, net, depth=0):
        if depth > 20:
            raise ValueError("the hierarchy is too deep or recursive")
        ports, instances = circuits[name]
        for words in instances:
            if words[0][0].lower() == "x":
                model, nodes = words[-1].lower(), [node.lower() for node in words[1:-1]]
                if KIT.match(model):
                    if conducts(model, nodes, net):
                        return True
                elif model in circuits:
                    inner = circuits[model][0]
                    if len(inner) != len(nodes):
                        raise ValueError(f"{words[0]} in {name} has {len(nodes)} nodes, {model} has {len(inner)} ports")
                    if any(drives(model, port, depth + 1) for port, node in zip(inner, nodes) if node == net):
                        return True
                else:
                    raise ValueError(f"{words[0]} in {name} instantiates unknown {model}")
        return False

    ports, instances = circuits[top]
    result = []
    for words in instances:
        if words[0][0].lower() != "x":
            continue
        model, nodes = words[-1].lower(), [node.lower() for node in words[1:-1]]
        if KIT.match(model):
            if conducts(model, nodes, net):
                result.append(words[0])
        elif model in circuits:
            inner = circuits[model][0]
            if len(inner) != len(nodes):
                raise ValueError(f"{words[0]} in {top} has {len(nodes)} nodes, {model} has {len(inner)} ports")
            if any(drives(model, port) for port, node in zip(inner, nodes) if node == net):
                result.append(words[0])
        else:
            raise ValueError(f"{words[0]} in {top} instantiates unknown {model}")
    return result

"""The MOS devices of a SPICE hierarchy, with node names as ngspice gives them."""

import re

import numpy as np

THICK = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")
THIN = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$|sky130_fd_pr__special_[np]fet_01v8\w*$")


class NetlistError(ValueError):
    """The netlist cannot be read or does not hold what was asked for."""


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} from SPICE text, lower case as ngspice keeps it."""
    lines = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found, inside = {}, None
    for line in lines:
        words = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if word]
        if words[0] == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"cannot read {line!r}")
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = None
        elif inside and words[0][0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"cannot read {line!r}")
            found[inside][1].append((words[0], plain[:-1], plain[-1]))
    if inside:
        raise NetlistError(f".subckt {inside} has no .ends")
    return found


def _blocks(text):
    """Line spans (name, first, last) of every .subckt in text."""
    spans, inside = [], None
    lines = text.split("\n")
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            if inside:
                raise NetlistError(f".subckt {inside[0]} has no .ends")
            inside = (words[1], number)
        elif words[:1] == [".ends"] and inside:
            spans.append((*inside, number))
            inside = None
    if inside:
        raise NetlistError(f".subckt {inside[0]} has no .ends")
    return lines, spans


def with_schematic(text, schematic, wires, cell):
    """text with cell, and whatever it uses, taken from its schematic and given its wire loads.

    wires holds one .subckt, whose ports are nets of cell; an instance of it goes into the
    schematic's cell. Subcircuits that the schematic defines are dropped from text.
    """
    schematic_lines, schematic_spans = _blocks(schematic)
    names = {name for name, _, _ in schematic_spans}
    if cell not in names:
        raise NetlistError(f"the schematic has no .subckt {cell}")
    _, wire_spans = _blocks(wires)
    if len(wire_spans) != 1:
        raise NetlistError(f"the wire loads hold {len(wire_spans)} subcircuits, not one")
    wire_cell = wires.split("\n")[wire_spans[0][1]].split()
    lines, spans = _blocks(text)
    if cell not in {name for name, _, _ in spans}:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    dropped = {number for name, first, last in spans if name in names for number in range(first, last + 1)}
    kept = [line for number, line in enumerate(lines) if number not in dropped]

    _, first, last = next(span for span in schematic_spans if span[0] == cell)
    ports, elements = read_subcircuits("\n".join(schematic_lines[first:last + 1]))[cell]
    nets = set(ports) | {node for _, nodes, _ in elements for node in nodes}
    unknown = [net for net in wire_cell[2:] if net.lower() not in nets]
    if unknown:
        raise NetlistError(f"{wire_cell[1]} names nets that {cell} lacks: {' '.join(unknown)}")
    instance = "xwires " + " ".join(wire_cell[2:]) + " " + wire_cell[1]
    wired = schematic_lines[:last] + [instance] + schematic_lines[last:]
    return "\n".join(kept + wired) + "\n" + wires


def oxide(model):
    if THICK.match(model):
        return "thick"
    if THIN.match(model):
        return "thin"
    return None


def devices(subcircuits, top, instance, nodes):
    """(path, oxide, drain, gate, source) for each MOS under an instance of top.

    Nodes are named as in ngspice's output: a port takes its parent's node, an inner node
    is prefixed with the instance path, and ground stays 0.
    """
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top}")
    ports, elements = subcircuits[top]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to {top}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))

    def name(node):
        return "0" if node in ("0", "gnd") else mapping.get(node, f"{instance}.{node}")

    found = []
    for element, inner, model in elements:
        path = f"{instance}.{element}"
        kind = oxide(model)
        if kind:
            if len(inner) != 4:
                raise NetlistError(f"{path} has {len(inner)} nodes, not four")
            found.append((path, kind, name(inner[0]), name(inner[1]), name(inner[2])))
        elif model in subcircuits:
            found += devices(subcircuits, model, path, [name(node) for node in inner])
        elif model.startswith("sky130_fd_pr__"):
            continue
        else:
            raise NetlistError(f"{path} uses {model}, which is neither a device nor a subcircuit here")
    return found


def read_raw(path):
    """{vector name: array} from an ngspice binary raw file of one real transient plot."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NetlistError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise NetlistError(f"{path} has no variable count, point count or variable list") from None
    if "complex" in " ".join(header).lower():
        raise NetlistError(f"{path} holds complex data")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(names) != count or body.size < count * points:
        raise NetlistError(f"{path} is cut short")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def node_voltages(raw):
    """{node: waveform} from raw vectors named v(node), with ground added."""
    found = {name[2:-1]: values for name, values in raw.items() if name.startswith("v(") and name.endswith(")")}
    if "time" not in raw:
        raise NetlistError("the record has no time vector")
    found["0"] = np.zeros_like(raw["time"])
    return found

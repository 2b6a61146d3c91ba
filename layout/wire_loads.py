"""Wire-load estimate of nipox_osc for its schematic, written from the drawn core's extraction."""

import argparse
import re
import sys
from collections import defaultdict

from layout.drain_balance import capacitors, cards

GROUND = "VSS"


def schematic_nets(lines, cell):
    """Ports and inner nets of one subcircuit, in the order that they first appear."""
    nets, inside = [], False
    for card in cards(re.sub(r"\s\$.*", "", line) for line in lines):
        word = card[0].lower()
        if word == ".subckt" and len(card) > 1 and card[1] == cell:
            inside = True
            nets += [net for net in card[2:] if "=" not in net]
        elif word == ".ends" and inside:
            return nets
        elif inside and word[0] in "xcmr":
            plain = [item for item in card[1:] if "=" not in item]
            nets += [net for net in plain[:-1] if net not in nets]
    raise ValueError(f"no .subckt {cell} in the schematic")


def couplings(lines, nets):
    """Capacitance between each pair of the schematic's nets, in farads.

    Pieces on nets that the schematic does not name (the bank units' inner plates) are left
    out, which leaves the drains a few percent light and errs toward a faster, harder swing.
    """
    found = defaultdict(float)
    for first, second, farads in capacitors(lines):
        if first in nets and second in nets and first != second:
            found[tuple(sorted((first, second), key=nets.index))] += farads
    return found


def lumped(found, smallest, nets):
    """Couplings under smallest go to ground at both ends."""
    kept = defaultdict(float)
    for (first, second), farads in found.items():
        if GROUND in (first, second) or farads >= smallest:
            kept[first, second] += farads
        else:
            for net in (first, second):
                kept[tuple(sorted((net, GROUND), key=nets.index))] += farads
    return kept


def subcircuit(kept, nets, name, source):
    used = [net for net in nets if any(net in pair for pair in kept)]
    if GROUND not in used:
        raise ValueError("no capacitance to ground")
    order = sorted(kept, key=lambda pair: (nets.index(pair[0]), nets.index(pair[1])))
    lines = [f"* written by layout/wire_loads.py from {source}; do not edit",
             f".subckt {name} " + " ".join(used)]
    lines += [f"cw{index} {first} {second} {kept[first, second] * 1e15:.2f}f"
              for index, (first, second) in enumerate(order)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="the extracted netlist of the cell")
    parser.add_argument("schematic", help="the cell's schematic, which names the nets")
    parser.add_argument("output")
    parser.add_argument("--cell", default="nipox_osc")
    parser.add_argument("--smallest", type=float, default=2.0, help="least coupling in fF kept between two nets")
    args = parser.parse_args(argv)

    try:
        with open(args.schematic) as handle:
            nets = schematic_nets(handle, args.cell)
        if GROUND not in nets:
            raise ValueError(f"{args.cell} has no {GROUND}")
        with open(args.extraction) as handle:
            found = couplings(handle, nets)
        text = subcircuit(lumped(found, args.smallest * 1e-15, nets), nets, f"{args.cell}_wires",
                          re.sub(r".*/build/", "build/", args.extraction))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

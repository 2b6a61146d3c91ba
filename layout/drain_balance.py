"""Total extracted capacitance on the two drains of nipox_osc and their balance."""

import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?$", re.IGNORECASE)


def value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def cards(lines):
    card = []
    for line in lines:
        text = line.strip()
        if text.startswith("+"):
            card.extend(text[1:].split())
            continue
        if card:
            yield card
        card = text.split() if text and not text.startswith("*") else []
    if card:
        yield card


def capacitors(lines):
    """(first net, second net, farads) of every capacitor card; an extraction with none fails."""
    count = 0
    for card in cards(lines):
        if card[0][0] not in "Cc":
            continue
        if len(card) < 4:
            raise ValueError(f"short capacitor card: {' '.join(card)}")
        count += 1
        yield card[1], card[2], value(card[3])
    if count == 0:
        raise ValueError("no capacitors in the extraction")


def totals(lines, nets):
    """Sum of every capacitor card with a terminal on each net, in farads."""
    found = {net: 0.0 for net in nets}
    seen = {net: 0 for net in nets}
    for first, second, farads in capacitors(lines):
        for net in {first, second} & set(nets):
            found[net] += farads
            seen[net] += 1
    missing = [net for net in nets if seen[net] == 0]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/nipox_osc.spice")
    parser.add_argument("--nets", nargs=2, default=["DP", "DN"], metavar="NET")
    parser.add_argument("--limit", type=float, default=1.0, help="largest difference in percent of the mean")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            found = totals(handle, args.nets)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"drain_balance: {args.netlist}: {error}", file=sys.stderr)
        return 2

    first, second = (found[net] for net in args.nets)
    mean = (first + second) / 2
    if mean <= 0:
        print(f"drain_balance: {args.netlist}: no positive capacitance on the drains", file=sys.stderr)
        return 2
    difference = 100.0 * (second - first) / mean
    for net in args.nets:
        print(f"{net:<4} {found[net] * 1e15:8.2f} fF")
    verdict = "ok" if abs(difference) <= args.limit else "FAIL"
    print(f"{args.nets[1]} - {args.nets[0]} {(second - first) * 1e15:+.2f} fF, "
          f"{difference:+.2f} % of the mean (limit {args.limit:g} %) {verdict}")
    return 0 if verdict == "ok" else 1


if __name__ == "__main__":
    sys.exit(main())

"""Merge the parallel fingers of Magic's flat extraction into one device each.

Magic writes every finger of nipox_osc as its own transistor, about 1,200 of them, and a
burst of the macro then runs seven times slower than on the schematic. Fingers that share
their model, size and nets become one device with m, with the diffusion area and perimeter
of each side averaged over the fingers. Wiring capacitors, MIM capacitors and resistors pass
through as Magic wrote them.
"""

import re
import sys
from collections import defaultdict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
GEOMETRY = ("ad", "as", "pd", "ps")


def parse(words):
    nets, model, params = [], None, {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif model is None and MOS.match(word):
            model = word
        else:
            nets.append(word)
    return nets, model, params


def number(text):
    """Magic writes sizes in um, large perimeters with a k; anything else is not this extraction."""
    try:
        return float(text[:-1]) * 1e3 if text.endswith("k") else float(text)
    except ValueError:
        raise SystemExit(f"merge_fingers: cannot read the size {text!r}")


def merge(lines):
    groups = defaultdict(lambda: {"count": 0, "area": defaultdict(float), "perimeter": defaultdict(float)})
    order, kept = [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            kept.append(line)
            continue
        nets, model, params = parse(words)
        if model is None:
            kept.append(line)
            continue
        drain, gate, source, body = nets
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, params["w"], params["l"])
        if key not in groups:
            order.append(key)
            kept.append(key)
        group = groups[key]
        count = int(number(params.get("m", "1")))
        group["count"] += count
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += number(params.get(area, "0")) * count
            group["perimeter"][net] += number(params.get(perimeter, "0")) * count

    out, index = [], 0
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        model, gate, body, (first, second), width, length = item
        group = groups[item]
        n = group["count"]
        if first == second:
            area_d = area_s = group["area"][first] / (2 * n)
            perim_d = perim_s = group["perimeter"][first] / (2 * n)
        else:
            area_d, area_s = group["area"][first] / n, group["area"][second] / n
            perim_d, perim_s = group["perimeter"][first] / n, group["perimeter"][second] / n
        out.append(f"Xm{index} {first} {gate} {second} {body} {model} ad={area_d:.4g} pd={perim_d:.4g} "
                   f"as={area_s:.4g} ps={perim_s:.4g} w={width} l={length} m={n} mult={n}")
        index += 1
    return out


def main(source, target):
    with open(source) as stream:
        lines = stream.read().splitlines()
    merged = merge(lines)
    with open(target, "w") as stream:
        stream.write("* written by layout/merge_fingers.py from " + source + "\n")
        stream.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])

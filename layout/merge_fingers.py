"""Merge the parallel fingers of Magic's flat extraction into one multi-finger device each."""

import re
import sys

SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "pd", "as", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Fingers with the same nets (drain and source either way round), model, W and L become one
    device of W times the count, in that many fingers, as the schematic draws it. Its junction
    areas and perimeters are the sums of its fingers' from the flat extraction, each finger's
    drain and source taken the way round that the merged device has them.

    One device, not M copies of a finger: copies made with M share one mismatch draw, which would
    give the device the mismatch of a single finger."""
    groups = {}
    head, tail = [], []
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if line.startswith("X") and len(words) > 6 and all(name in params for name in JUNCTIONS):
            drain, gate, source, bulk, model = words[1:6]
            key = (*sorted((drain, source)), gate, bulk, model, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"drain": drain, "count": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            group = groups[key]
            group["count"] += 1
            swapped = drain != group["drain"]
            for side, other in (("ad", "as"), ("pd", "ps")):
                group[other if swapped else side] += number(params[side])
                group[side if swapped else other] += number(params[other])
        elif groups:
            tail.append(line)
        else:
            head.append(line)
    if not groups:
        raise ValueError("no transistors in the extracted netlist")

    merged = []
    for index, (key, group) in enumerate(groups.items()):
        low, high, gate, bulk, model, width, length = key
        drain = group["drain"]
        source = high if drain == low else low
        count = group["count"]
        junctions = " ".join(f"{name}={group[name]:.6g}" for name in JUNCTIONS)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {junctions} "
                      f"w={count * number(width):.6g} l={length} nf={count}\n")
    return head + merged + tail


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py FLAT_NETLIST MERGED_NETLIST")
    with open(sys.argv[1]) as source:
        lines = merge(source.readlines())
    with open(sys.argv[2], "w") as target:
        target.writelines(lines)


if __name__ == "__main__":
    main()

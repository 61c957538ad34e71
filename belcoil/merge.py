"""Merge parallel transistors in an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*fet\S*)\s+(.*)$", re.I)


def parameters(text):
    found = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise ValueError(f"cannot read the parameter '{word}'")
        found[key.lower()] = value
    return found


def number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", value)
    if not match:
        raise ValueError(f"cannot read the number '{value}'")
    return float(match[1]) * scale.get(match[2], 1.0)


def merge(lines):
    """Return the lines with each group of parallel transistors as one device.

    Transistors are parallel when model, length, gate and body agree and
    their drain and source are the same pair of nets in either order. The
    widths, junction areas and perimeters add, and nf counts the fingers.
    """
    groups, order, others = {}, [], []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            others.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if "l" not in values or "w" not in values:
            raise ValueError(f"{name} has no w or l")
        key = (model.lower(), number(values["l"]), gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model,
                           "l": values["l"], "nf": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["nets"][0]
        for item in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if flipped else item
            group[item] += number(values.get(own, "0"))
        group["nf"] += int(number(values.get("nf", "1")))
    devices = []
    for key in order:
        group = groups[key]
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in ("ad", "pd", "as", "ps", "w"))
        devices.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {sizes} l={group['l']} nf={group['nf']}")
    start = next((n for n, line in enumerate(others) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise ValueError("no .subckt line")
    return others[:start + 1] + devices + others[start + 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    lines = args.source.read_text().splitlines()
    merged = merge(lines)
    header = [f"* {args.source.stem}, extracted by Magic, parallel transistors merged"]
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(header + merged[1:] if merged[0].startswith("*") else header + merged) + "\n")
    count = sum(1 for line in lines if DEVICE.match(line))
    print(f"{args.target}: {count} transistors merged into {sum(1 for line in merged if DEVICE.match(line))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

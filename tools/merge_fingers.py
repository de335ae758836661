#!/usr/bin/env python3
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger devices."""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text: str) -> dict[str, str]:
    items = text.split()
    if not all("=" in item for item in items):
        raise NetlistError(f"a device parameter is not key=value: {text}")
    pairs = dict(item.split("=", 1) for item in items)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in pairs:
            raise NetlistError(f"a device has no {key}: {text}")
    if "ng" in pairs or "m" in pairs:
        raise NetlistError(f"a device is already multi-finger: {text}")
    return pairs


def merge(lines: list[str]) -> tuple[list[str], int, int]:
    """The netlist with each group of parallel fingers as one device, and the device counts."""
    groups = defaultdict(list)
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        key = (model, values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            order.append(key)
            kept.append(key)
        groups[key].append((name, drain, source, values))
    if not groups:
        raise NetlistError("no MOS device found")

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, length, gate, bulk, _ = item
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        # Junction areas and perimeters belong to nodes, so a finger drawn the other way
        # round adds its drain figures to the merged device's source.
        area, perimeter = defaultdict(float), defaultdict(float)
        width = 0.0
        for _, finger_drain, finger_source, values in fingers:
            width += number(values["w"])
            area[finger_drain] += number(values["ad"])
            area[finger_source] += number(values["as"])
            perimeter[finger_drain] += number(values["pd"])
            perimeter[finger_source] += number(values["ps"])
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        extra = " ".join(f"{key}={value}" for key, value in first.items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps"))
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length}"
                   f" ng={len(fingers)} ad={area[drain] * 1e12:.6g}p as={area[source] * 1e12:.6g}p"
                   f" pd={perimeter[drain] * 1e6:.6g}u ps={perimeter[source] * 1e6:.6g}u {extra}".rstrip())
    return out, sum(len(fingers) for fingers in groups.values()), len(groups)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    arguments = parser.parse_args()

    try:
        text = Path(arguments.extracted).read_text()
        if "extracted by Magic" not in text.splitlines()[0]:
            raise NetlistError("the first line does not say that Magic extracted it")
        if any(line.startswith("+") for line in text.splitlines()):
            raise NetlistError("continuation lines are not read")
        lines, before, after = merge(text.splitlines())
    except (OSError, IndexError, NetlistError) as failure:
        print(f"merge_fingers: {arguments.extracted}: {failure}", file=sys.stderr)
        return 1

    lines[0] += ", parallel fingers merged by tools/merge_fingers.py"
    Path(arguments.merged).write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

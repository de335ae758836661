#!/usr/bin/env python3
"""Per-net sums of the parasitic capacitors in an extracted netlist, largest first."""

from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)


def value(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    return number * SUFFIXES.get(suffix[:1], 1.0)


def lines(path: Path):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            joined.append(raw)
    return joined


def net_caps(path: Path) -> dict[str, float]:
    """Sum of the capacitors on each net, in fF; a capacitor counts once on each of its two nets."""
    sums = defaultdict(float)
    for line in lines(path):
        fields = line.split()
        if not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        femtofarads = value(fields[3]) * 1e15
        for net in fields[1:3]:
            sums[net] += femtofarads
    return dict(sums)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "build/magic/ota_core.spice")
    parser.add_argument("--top", type=int, default=40, help="nets to print")
    parser.add_argument("--supplies", action="store_true", help="print vdd, vss and 0 as well")
    parser.add_argument("--nets", nargs="*", help="print these nets, in this order")
    arguments = parser.parse_args()

    sums = net_caps(arguments.netlist)
    if arguments.nets:
        chosen = [(net, sums.get(net, 0.0)) for net in arguments.nets]
    else:
        skipped = set() if arguments.supplies else {"vdd", "vss", "0"}
        chosen = sorted(((net, total) for net, total in sums.items() if net not in skipped),
                        key=lambda item: -item[1])[:arguments.top]

    width = max([len(net) for net, _ in chosen] + [3])
    for net, total in chosen:
        print(f"{net:<{width}}  {total:8.1f} fF")
    print(f"{'all':<{width}}  {sum(sums.values()) / 2:8.1f} fF in {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

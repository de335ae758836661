#!/usr/bin/env python3
"""Bit means and power of the mod_dc runs that `signoff sim` printed, one line per DC input."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^mod_dc (\S+) vin_fs=(\S+): (.*)$")
NEEDED = ("mean_fs", "mean_error_fs", "power_mw")


class SummaryError(Exception):
    pass


def figures(text: str) -> dict[float, dict[str, float]]:
    """Figures of each input, from lines such as 'mod_dc tt vin_fs=0.5: mean_fs=0.49, power_mw=1.4'."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SummaryError(f"unreadable figure '{item}' in: {line.strip()}") from None
        found[float(match.group(2))] = values
    return found


def summary(text: str, inputs: list[float]) -> list[str]:
    found = figures(text)
    lines = ["vin_fs   mean_fs   mean_error_fs   power_mw"]
    for vin in inputs:
        if vin not in found:
            raise SummaryError(f"no mod_dc figures for vin_fs = {vin:g}")
        values = found[vin]
        missing = [name for name in NEEDED if name not in values]
        if missing:
            raise SummaryError(f"vin_fs = {vin:g} lacks {', '.join(missing)}")
        lines.append(f"{vin:>6g}   {values['mean_fs']:>7.4f}   {values['mean_error_fs']:>13.4f}"
                     f"   {values['power_mw']:>8.3f}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--inputs", default="-0.5,0,0.5")
    arguments = parser.parse_args()
    try:
        inputs = [float(item) for item in arguments.inputs.split(",")]
        lines = summary(arguments.log.read_text(), inputs)
    except (OSError, ValueError, SummaryError) as error:
        print(f"modulator_summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

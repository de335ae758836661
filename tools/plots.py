#!/usr/bin/env python3
"""Plots for the datasheet, from the raw files of `signoff sim` runs."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kinota.bits import edges  # noqa: E402
from kinota.raw import read_raw  # noqa: E402

SETTLE_RUN = "build/signoff/kinota.sim.settle/spec/settle/{corner}/settle.raw"


def settle_plot(corner, out):
    """Error of each settle step against its held level, from phi2 rising, with the 0.5 % band."""
    raw = read_raw(ROOT / SETTLE_RUN.format(corner=corner))
    time = raw["time"]
    output = raw["v(x2p)"] - raw["v(x2n)"]
    vdd = float(numpy.max(raw["v(phi2)"]))
    rising = edges(time, raw["v(phi2)"], vdd / 2, rising=True)
    falling = edges(time, raw["v(phi2)"], vdd / 2, rising=False)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    for start in rising:
        end = falling[falling > start][0]
        if end - start < 20e-9:
            continue
        initial = numpy.interp(start - 0.5e-9, time, output)
        final = numpy.interp(end - 0.1e-9, time, output)
        window = (time >= start) & (time <= start + 12e-9)
        error = (output[window] - final) / (final - initial) * 100
        axis.plot((time[window] - start) * 1e9, error, label=f"step of {final - initial:+.3f} V")
    axis.axhspan(-0.5, 0.5, color="grey", alpha=0.2, label="0.5 % band")
    axis.axvline(5.5, color="black", linestyle=":", label="5.5 ns")
    axis.set_ylim(-3, 3)
    axis.set_xlabel("time from phi2 (ns)")
    axis.set_ylabel("error against held level (%)")
    cells = (ROOT / SETTLE_RUN.format(corner=corner)).with_name("cells.spice")
    source = "OTA core extracted" if "extracted by" in cells.read_text(errors="replace") else "schematic"
    axis.set_title(f"Second integrator, 0.25 V steps, {corner}, {source} (settle bench)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    settle_plot(arguments.corner, Path(arguments.out) / f"settle_{arguments.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

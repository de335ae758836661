#!/usr/bin/env python3
"""Results tables for README.md and doc/datasheet.md from one recorded signoff run."""

from __future__ import annotations

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"

# figures that no row judges but the datasheet reports: bench, figure, label
REPORTED = [
    ("bias_trim", "untrimmed_pct", "bias error before trim (%)"),
    ("bias_trim", "code", "trim code chosen at 27 C"),
    ("ota_dc", "margin_tail_v", "tail Vds - Vdsat, worst point (V)"),
    ("ota_dc", "margin_pair_v", "input pair Vds - Vdsat, worst point (V)"),
    ("ota_dc", "margin_ncas_v", "NMOS cascode Vds - Vdsat, worst point (V)"),
    ("ota_dc", "margin_pcas_v", "PMOS cascode Vsd - Vsdsat, worst point (V)"),
    ("ota_dc", "margin_load_v", "load Vsd - Vsdsat, worst point (V)"),
    ("loops", "cmfb_lf_gain_db_phase2", "common-mode loop gain at 100 Hz, phase 2 (dB)"),
    ("loops", "cmfb_lf_gain_db_phase1", "common-mode loop gain at 100 Hz, phase 1 (dB)"),
    ("stress", "boost1_v", "boost level of the first integrator at reset release (V)"),
    ("mod_dc", "x1_cm_error_v", "x1 common-mode error while converting (V)"),
    ("mod_dc", "x2_cm_error_v", "x2 common-mode error while converting (V)"),
    ("mod_dc", "sum_cm_release_v", "summing-node common mode less vcmi after release (V)"),
    ("mod_dc", "sum_cm_error_v", "summing-node common mode less vcmi while converting (V)"),
    ("mod_dc", "bit_high_min_v", "lowest high level of bit (V)"),
    ("mod_dc", "bit_low_max_v", "highest low level of bit (V)"),
    ("comparator_offset", "hysteresis_mv", "comparator hysteresis (mV)"),
    ("model", "trim_code", "model: production trim code of its block runs"),
    ("model", "gain1_db", "model: OTA gain, first integrator (dB)"),
    ("model", "gain2_db", "model: OTA gain, second integrator (dB)"),
    ("model", "tau1_ns", "model: settling time constant, first integrator (ns)"),
    ("model", "tau2_ns", "model: settling time constant, second integrator (ns)"),
    ("model", "slew1_v_per_us", "model: slew rate, first integrator (V/us)"),
    ("model", "slew2_v_per_us", "model: slew rate, second integrator (V/us)"),
    ("model", "doublet1_mhz", "model: boost doublet, first integrator (MHz)"),
    ("model", "doublet1_spread", "model: slow share of the doublet, first integrator"),
    ("model", "ota_noise1_estimate_uv", "model: OTA noise per sample, first integrator, estimate (uV rms)"),
    ("model", "ota_noise2_estimate_uv", "model: OTA noise per sample, second integrator, estimate (uV rms)"),
    ("model", "comparator_offset_mv", "model: comparator offset, worst of three draws (mV)"),
    ("model", "sndr_lowest_db", "model: lowest SNDR of its four seeds (dB)"),
    ("model", "x1_peak_v", "model: peak differential x1 at -6 dBFS (V)"),
    ("model", "x2_peak_v", "model: peak differential x2 at -6 dBFS (V)"),
    ("model", "transistor_mean_fs", "model: transistor bit mean at 0.23 FS"),
    ("model", "model_mean_fs", "model: model bit mean from the transistor states"),
    ("model", "bits_matched", "model: share of the 256 bits that match bit for bit"),
]

# "name = value", as echoed or as a measure prints it (with its from= and to= after)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


def limits(config: Path) -> dict:
    """Row name to its limit text, from the included limits file and the configuration."""
    rows = {}
    for path in (config, ROOT / tomllib.loads(config.read_text())["include"]):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g}")
            if "max" in spec:
                parts.append(f"at most {spec['max']:g}")
            text = " and ".join(parts) + (" (stretch)" if spec.get("stretch") else "")
            rows[spec["name"]] = (text, spec.get("unit", ""), spec["figure"].split(".")[0])
    return rows


# benches whose figures come from something other than a transistor netlist
OTHER_SOURCES = {
    "logic": "RTL (Icarus, Verilator)",
    "flow": "routed gate netlist (OpenROAD, OpenSTA)",
}


def source(run: Path, bench: str) -> str:
    """Which netlist a bench's runs simulated, from the cells file signoff wrote for them."""
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    cells = list((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return "unknown"
    extracted = all("extracted by" in path.read_text(errors="replace") for path in cells)
    netlist = "extracted core" if extracted else "schematic"
    return f"model, block runs on the {netlist}" if bench.startswith("model") else netlist


def span(values: list[float]) -> str:
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def row_table(run: Path, config: Path) -> str:
    values = defaultdict(lambda: defaultdict(list))
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}

    lines = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, (limit, unit, bench) in limits(config).items():
        if name not in values:
            continue
        cells = [span(values[name][corner]) if corner in values[name] else "" for corner in CORNERS]
        lines.append(f"| `{name}` | {limit} {unit} | " + " | ".join(cells)
                     + f" | {source(run, bench)} | {status.get(name, 'not judged')} |")
    return "\n".join(lines)


def reported_table(run: Path) -> str:
    found = defaultdict(lambda: defaultdict(list))
    for log in sorted((run / "spec").glob("*/*/*.log")):
        bench, where = log.parent.parent.name, log.parent.name
        corner = next((c for c in CORNERS if where == c or where.startswith(c + "_")), None)
        if corner is None:
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[(bench, match.group(1))][corner].append(float(match.group(2)))

    lines = ["| figure | bench | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for bench, figure, label in REPORTED:
        by_corner = found.get((bench, figure))
        if not by_corner:
            continue
        cells = [span(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        lines.append(f"| {label} | {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, for example build/signoff/kinota")
    parser.add_argument("--name", required=True, help="how the documents name that run")
    parser.add_argument("--config", default="signoff/kinota.toml")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    if not (run / "spec" / "values.csv").is_file() or not (run / "report.json").is_file():
        print(f"results: {run} holds no finished signoff run", file=sys.stderr)
        return 1
    block = "\n".join([
        BEGIN,
        f"Generated by tools/results.py from {arguments.name}. In the source column, 'extracted "
        "core' means that the runs simulated the OTA core from its extracted layout and every other "
        "block from its schematic. A cell with two values gives the range over the DC inputs or the "
        "mismatch samples; in the second table a cell also spans the other supplies and "
        "temperatures at which the rows' `at` runs that corner.",
        "",
        row_table(run, ROOT / arguments.config),
        "",
        reported_table(run),
        END,
    ])
    for document in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
        text = document.read_text()
        if BEGIN not in text or END not in text:
            print(f"results: {document} has no results markers", file=sys.stderr)
            return 1
        head, rest = text.split(BEGIN, 1)
        document.write_text(head + block + rest.split(END, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Bias trim bench: production code choice at 27 C, then the error at the corner.

The trimmed point is solved twice: from no starting guess, and from guesses near the
generator's high-current state, which a generator with one operating point leaves for
its regulated current.
"""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kinota.bias_sim import high_state_nodesets, run_points  # noqa: E402
from kinota.ngspice import SimulationError, corner  # noqa: E402
from kinota.raw import RawFileError  # noqa: E402
from kinota.trim import (MID_CODE, TARGET_A, TRIM_TEMP_C, TRIM_VDD_V,  # noqa: E402
                         choose_code, worst_error_pct)


def main():
    try:
        settings = corner()
        here = (settings["temp"], settings["vdd"])

        # production measurement, and the untrimmed corner point
        measured, untrimmed = run_points(
            settings, [(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE), (*here, MID_CODE)], "bias_trim_mid")
        code = choose_code(measured["imon"], TARGET_A)

        # Both decks hold the same netlist and seed, so they draw the same mismatch.
        # The mid code is repeated as a check of that; 0.1 % allows for the solver's
        # tolerance, while another draw moves the current by about 1 %.
        trimmed, repeat = run_points(settings, [(*here, code), (*here, MID_CODE)],
                                     "bias_trim_code")
        for name, value in untrimmed.items():
            if abs(repeat[name] - value) > 1e-3 * abs(value):
                raise SimulationError(f"{name} at the mid code differs between the two decks "
                                      f"({value:.6g} A, {repeat[name]:.6g} A)")

        (high_start,) = run_points(settings, [(*here, code)], "bias_trim_high",
                                   nodesets=high_state_nodesets(settings["vdd"]))

        error = worst_error_pct([trimmed["iota1"], trimmed["iota2"]])
        high_start_error = worst_error_pct([high_start["iota1"], high_start["iota2"]])
        untrimmed_error = worst_error_pct([untrimmed["iota1"], untrimmed["iota2"]])
    except (SimulationError, RawFileError, ValueError) as failure:
        # first line only, because the log tail holds lines that read like figures
        print(f"bias_trim: {str(failure).splitlines()[0]}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"high_start_error_pct = {high_start_error:.4f}")
    print(f"untrimmed_pct = {untrimmed_error:.4f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Trim code for one part from its imon reading at 27 C and 1.2 V."""

from __future__ import annotations

import argparse
import math
import sys

from .trim import (MID_CODE, TARGET_A, TRIM_TEMP_C, TRIM_VDD_V, choose_code,
                   code_bits, error_pct, mirror_ratio, within_range)

# the bias current moves under 0.1 % within these (-0.019 %/K, -0.43 %/V at tt on the bias
# schematic), 1/16 of a step
TEMP_TOLERANCE_C = 5.0
VDD_TOLERANCE_V = 0.06

OPTIONS = ("--imon", "--code", "--temp", "--vdd")


class InputError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def _number(text: str, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name} '{text}' is not finite")
    return value


def _arguments(argv):
    parser = _Parser(prog="python3 -m kinota.production_trim",
                     description="Choose the bias trim code from an imon measurement.")
    parser.add_argument("--imon", required=True, help="imon in A, at 27 C and 1.2 V")
    parser.add_argument("--code", default=str(MID_CODE), help="trim code during the measurement")
    parser.add_argument("--temp", default=str(TRIM_TEMP_C), help="temperature, C")
    parser.add_argument("--vdd", default=str(TRIM_VDD_V), help="supply, V")
    # argparse reads a value such as -1e-6 as an option, so each option is joined to its value
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    while argv:
        token = argv.pop(0)
        if token in OPTIONS and argv and not argv[0].startswith("--"):
            token = f"{token}={argv.pop(0)}"
        joined.append(token)
    arguments = parser.parse_args(joined)

    imon = _number(arguments.imon, "imon")
    if imon <= 0:
        raise InputError(f"imon {imon:g} A is not positive")
    try:
        code = int(arguments.code)
        mirror_ratio(code)
    except ValueError:
        raise InputError(f"code '{arguments.code}' is not an integer from 0 to 15") from None
    temp = _number(arguments.temp, "temperature")
    if abs(temp - TRIM_TEMP_C) > TEMP_TOLERANCE_C:
        raise InputError(f"temperature {temp:g} C is more than {TEMP_TOLERANCE_C:g} C from "
                         f"{TRIM_TEMP_C:g} C")
    vdd = _number(arguments.vdd, "supply")
    if abs(vdd - TRIM_VDD_V) > VDD_TOLERANCE_V:
        raise InputError(f"supply {vdd:g} V is more than {VDD_TOLERANCE_V:g} V from "
                         f"{TRIM_VDD_V:g} V")
    return imon, code


def trim(imon: float, code: int = MID_CODE) -> tuple[int, float]:
    """Code and predicted current from imon measured at the given code."""
    i_mid = imon * mirror_ratio(MID_CODE) / mirror_ratio(code)
    if not within_range(i_mid):
        nearest = choose_code(i_mid)
        raise InputError(f"imon {imon * 1e6:.4g} uA at code {code} is outside the trim range: "
                         f"code {nearest} gives {i_mid * mirror_ratio(nearest) * 1e6:.4g} uA, "
                         f"more than half a step from {TARGET_A * 1e6:g} uA")
    chosen = choose_code(i_mid)
    return chosen, i_mid / mirror_ratio(MID_CODE) * mirror_ratio(chosen)


def main(argv=None) -> int:
    try:
        imon, code = _arguments(argv)
        chosen, predicted = trim(imon, code)
    except InputError as failure:
        print(f"production_trim: {failure}", file=sys.stderr)
        return 2

    bits = "".join(str(bit) for bit in code_bits(chosen))
    print(f"code {chosen} (trim3..trim0 = {bits})")
    print(f"predicted imon {predicted * 1e6:.4f} uA, error {error_pct(predicted):+.2f} % "
          f"against {TARGET_A * 1e6:g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

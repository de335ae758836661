"""Operating-point checks for the modulator benches."""

from __future__ import annotations

import math
import re

# healthy operating point of every bench that starts in reset (V)
OUTPUT_CM_WINDOW = 0.06
OUTPUT_DIFFERENCE_WINDOW = 0.04
LOWEST_TAIL = 0.08
REGULATION_WINDOW = 0.03
LOGIC_WINDOW = 0.1

_FALLBACK = re.compile(r"transient op started|transient op failed|"
                       r"operating point could not be simulated", re.IGNORECASE)


def fallback_lines(log_text: str) -> list[str]:
    """Lines in which ngspice reports that it replaced or lost the operating point."""
    return [line.strip() for line in log_text.splitlines() if _FALLBACK.search(line)]


def _finite(value) -> float | None:
    try:
        number = float(value)
    except (TypeError, ValueError):
        return None
    return number if math.isfinite(number) else None


def integrator_misses(name: str, outp, outn, tail, vcm) -> list[str]:
    """Reasons why one OTA copy is off its operating point in reset, or an empty list."""
    values = {"outp": outp, "outn": outn, "tail": tail, "vcm": vcm}
    numbers = {key: _finite(value) for key, value in values.items()}
    missing = [key for key, value in numbers.items() if value is None]
    if missing:
        return [f"{name}: no value for {', '.join(missing)}"]

    misses = []
    common = (numbers["outp"] + numbers["outn"]) / 2 - numbers["vcm"]
    difference = numbers["outp"] - numbers["outn"]
    if not abs(common) < OUTPUT_CM_WINDOW:
        misses.append(f"{name}: output common mode {common:.4g} V from vcm")
    if not abs(difference) < OUTPUT_DIFFERENCE_WINDOW:
        misses.append(f"{name}: outputs {difference:.4g} V apart")
    if not numbers["tail"] > LOWEST_TAIL:
        misses.append(f"{name}: tail at {numbers['tail']:.4g} V")
    return misses


def bias_misses(vres, vbg) -> list[str]:
    """Reasons why the bias generator is off its operating point, or an empty list."""
    vres, vbg = _finite(vres), _finite(vbg)
    if vres is None or vbg is None:
        return ["bias generator: no value for vres or vbg"]
    if not abs(vres - vbg) < REGULATION_WINDOW:
        return [f"bias generator: vres {vres - vbg:.4g} V from vbg"]
    return []


def logic_misses(name: str, level, vdd) -> list[str]:
    """Reasons why a latch output is not at a logic level, or an empty list."""
    level, vdd = _finite(level), _finite(vdd)
    if level is None or vdd is None:
        return [f"{name}: no value for its level or vdd"]
    if level < LOGIC_WINDOW or level > vdd - LOGIC_WINDOW:
        return []
    return [f"{name}: at {level:.4g} V, between the logic levels"]

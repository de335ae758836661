"""Two of the kit's layout rules measured on a GDS: latch-up tie distance and wide-metal space."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0

# boolean and offset tolerance, well under the 5 nm grid
PRECISION = 1e-4


@dataclass(frozen=True)
class WideRule:
    layer: str
    width_over: float
    run_over: float
    space: float


WIDE_RULES = [WideRule("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [WideRule(f"Metal{index}", 0.39, 1.0, 0.24) for index in range(2, 6)]
WIDE_RULES += [WideRule(f"Metal{index}", 10.0, 10.0, 0.6) for index in range(1, 6)]
WIDE_RULES += [WideRule("TopMetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path) -> gdstk.Cell:
    """The single top cell of a GDS file, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged file
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return tops[0].copy(tops[0].name).flatten()


def shapes(cell: gdstk.Cell, layer: tuple[int, int]) -> list[gdstk.Polygon]:
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def tie_distance(cell: gdstk.Cell) -> float | None:
    """Largest distance from any point of N+ active outside NWell to a substrate tie.

    N+ active is Activ without pSD, and a substrate tie is Activ with pSD, both outside NWell.
    None when the cell has no such N+ area; infinity when it has N+ but no tie.
    """
    activ, psd, nwell = shapes(cell, ACTIV), shapes(cell, PSD), shapes(cell, NWELL)
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not", precision=PRECISION), nwell, "not",
                          precision=PRECISION)
    if not nplus:
        return None
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and", precision=PRECISION), nwell, "not",
                         precision=PRECISION)
    if not ties:
        return float("inf")

    # the smallest round growth of the ties that covers every N+ point
    def uncovered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=PRECISION,
                             precision=PRECISION) if distance > 0 else ties
        return bool(gdstk.boolean(nplus, grown, "not", precision=PRECISION))

    if not uncovered(0.0):
        return 0.0
    low, high = 0.0, 1.0
    while uncovered(high):
        low, high = high, 2 * high
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if uncovered(middle) else (low, middle)
        if high - low < 1e-3:
            break
    return high


def _edges(polygon: gdstk.Polygon):
    points = polygon.points
    return list(zip(points, list(points[1:]) + [points[0]]))


def _facing_space(first: gdstk.Polygon, second: gdstk.Polygon, run_over: float) -> float | None:
    """Smallest gap between parallel Manhattan edges of two shapes that overlap by more than run_over."""
    smallest = None
    for a0, a1 in _edges(first):
        for b0, b1 in _edges(second):
            for axis in (0, 1):
                # edges along the other axis: equal coordinate on this one
                along = 1 - axis
                if abs(a0[axis] - a1[axis]) > PRECISION or abs(b0[axis] - b1[axis]) > PRECISION:
                    continue
                low = max(min(a0[along], a1[along]), min(b0[along], b1[along]))
                high = min(max(a0[along], a1[along]), max(b0[along], b1[along]))
                gap = abs(a0[axis] - b0[axis])
                if high - low > run_over and gap > PRECISION:
                    smallest = gap if smallest is None else min(smallest, gap)
    return smallest


def wide_spaces(cell: gdstk.Cell, rules=WIDE_RULES) -> list[tuple[WideRule, float | None]]:
    """Smallest space beside a line wider than each rule's width, over a run longer than its run.

    Only Manhattan edges are measured, and a notch within one shape is not a space. None when the
    layer has no line that wide next to another shape over such a run.
    """
    results = []
    for rule in rules:
        metal = shapes(cell, METALS[rule.layer])
        smallest = None
        for index, shape in enumerate(metal):
            shrunk = gdstk.offset(shape, -(rule.width_over / 2 + PRECISION), join="miter",
                                  precision=PRECISION)
            wide = gdstk.offset(shrunk, rule.width_over / 2 + PRECISION, join="miter",
                                precision=PRECISION) if shrunk else []
            for part in wide:
                for other_index, other in enumerate(metal):
                    if other_index == index:
                        continue
                    space = _facing_space(part, other, rule.run_over)
                    if space is not None:
                        smallest = space if smallest is None else min(smallest, space)
        results.append((rule, smallest))
    return results


def report(cell: gdstk.Cell) -> list[str]:
    lines = []
    distance = tie_distance(cell)
    if distance is None:
        lines.append("LU.b tie distance: no N+ active outside NWell")
    else:
        verdict = "met" if distance <= TIE_DISTANCE_UM else "missed"
        lines.append(f"LU.b tie distance: {distance:.2f} um, at most {TIE_DISTANCE_UM:g} um, {verdict}")
    for rule, space in wide_spaces(cell):
        name = f"{rule.layer} space beside lines over {rule.width_over:g} um, run over {rule.run_over:g} um"
        if space is None:
            lines.append(f"{name}: no such line")
        else:
            verdict = "met" if space >= rule.space - PRECISION else "missed"
            lines.append(f"{name}: {space:.3f} um, at least {rule.space:g} um, {verdict}")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        lines = report(load(arguments.gds))
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if any(line.endswith("missed") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())

import math

import gdstk
import pytest

from kinota.layout_rules import (ACTIV, METALS, NWELL, PSD, LayoutError, load, report,
                                 tie_distance, wide_spaces)


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(tmp_path, build, name="top"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    build(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return load(path)


def tie(cell, x0, y0, x1, y1):
    rectangle(cell, ACTIV, x0, y0, x1, y1)
    rectangle(cell, PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def spaces(cell):
    return {(rule.layer, rule.width_over): space for rule, space in wide_spaces(cell)}


# latch-up tie distance

def test_clean_cell_gives_its_farthest_point(tmp_path):
    def build(cell):
        tie(cell, 0, 0, 1, 10)
        rectangle(cell, ACTIV, 5, 0, 8, 10)
    assert tie_distance(write(tmp_path, build)) == pytest.approx(7.0, abs=0.01)


def test_far_corner_is_measured_round(tmp_path):
    def build(cell):
        tie(cell, 0, 0, 1, 1)
        rectangle(cell, ACTIV, 13, 17, 16, 21)
    # corner (16, 21) to the tie's corner (1, 1): 15 by 20
    assert tie_distance(write(tmp_path, build)) == pytest.approx(25.0, abs=0.01)


def test_tie_missing_by_five_um(tmp_path):
    def build(cell):
        tie(cell, 0, 0, 1, 10)
        rectangle(cell, ACTIV, 20, 0, 26, 10)
    cell = write(tmp_path, build)
    assert tie_distance(cell) == pytest.approx(25.0, abs=0.01)
    assert report(cell)[0].endswith("missed")


def test_only_nplus_outside_nwell_counts(tmp_path):
    def build(cell):
        tie(cell, 0, 0, 1, 10)
        rectangle(cell, ACTIV, 2, 0, 3, 10)
        # PMOS active in NWell, and an N+ well tap, both far away
        rectangle(cell, NWELL, 40, -5, 60, 15)
        rectangle(cell, ACTIV, 45, 0, 50, 10)
        rectangle(cell, PSD, 44, -1, 51, 11)
        rectangle(cell, ACTIV, 55, 0, 56, 10)
    assert tie_distance(write(tmp_path, build)) == pytest.approx(2.0, abs=0.01)


def test_no_tie_at_all(tmp_path):
    def build(cell):
        rectangle(cell, ACTIV, 0, 0, 1, 1)
    assert math.isinf(tie_distance(write(tmp_path, build)))


# wide-metal space

def test_clean_wide_lines(tmp_path):
    def build(cell):
        rectangle(cell, METALS["Metal2"], 0, 0, 5, 0.5)
        rectangle(cell, METALS["Metal2"], 0, 0.8, 5, 1.3)
    found = spaces(write(tmp_path, build))
    assert found[("Metal2", 0.39)] == pytest.approx(0.3)
    assert found[("Metal3", 0.39)] is None


def test_metal2_space_short_by_40_nm(tmp_path):
    def build(cell):
        rectangle(cell, METALS["Metal2"], 0, 0, 3, 0.5)
        rectangle(cell, METALS["Metal2"], 0, 0.7, 3, 0.9)
    cell = write(tmp_path, build)
    assert spaces(cell)[("Metal2", 0.39)] == pytest.approx(0.2)
    assert any(line.startswith("Metal2 space beside lines over 0.39") and line.endswith("missed")
               for line in report(cell))


def test_metal1_space_beside_a_wide_line(tmp_path):
    def build(cell):
        rectangle(cell, METALS["Metal1"], 0, 0, 0.4, 4)
        rectangle(cell, METALS["Metal1"], 0.6, 0, 0.76, 4)
    assert spaces(write(tmp_path, build))[("Metal1", 0.3)] == pytest.approx(0.2)


def test_narrow_lines_and_short_runs_do_not_count(tmp_path):
    def build(cell):
        # two 0.3 um lines, then a wide pair that overlaps over 0.8 um only
        rectangle(cell, METALS["Metal2"], 0, 0, 5, 0.3)
        rectangle(cell, METALS["Metal2"], 0, 0.5, 5, 0.8)
        rectangle(cell, METALS["Metal2"], 10, 0, 13, 0.5)
        rectangle(cell, METALS["Metal2"], 12.2, 0.7, 15, 1.2)
    assert spaces(write(tmp_path, build))[("Metal2", 0.39)] is None


def test_ten_um_class(tmp_path):
    def build(cell):
        rectangle(cell, METALS["Metal3"], 0, 0, 12, 12)
        rectangle(cell, METALS["Metal3"], 12.5, 0, 24.5, 12)
    found = spaces(write(tmp_path, build))
    assert found[("Metal3", 10.0)] == pytest.approx(0.5)
    assert found[("Metal3", 0.39)] == pytest.approx(0.5)


def test_topmetal2_space_short_by_one_um(tmp_path):
    def build(cell):
        rectangle(cell, METALS["TopMetal2"], 0, 0, 60, 6)
        rectangle(cell, METALS["TopMetal2"], 0, 10, 60, 16)
    assert spaces(write(tmp_path, build))[("TopMetal2", 5.0)] == pytest.approx(4.0)


# bad inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        load(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(LayoutError):
        load(path)


def test_two_top_cells_fail(tmp_path):
    library = gdstk.Library()
    library.new_cell("one")
    library.new_cell("two")
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(LayoutError, match="2 top cells"):
        load(path)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from mismatch import DrawError, draw_figures, draw_row  # noqa: E402


def test_figures_are_read_by_name():
    figures = draw_figures("time_ns = 3.8235\nstep_error_pct = 0.654\ntrim_code = 14\n")
    assert figures == {"time_ns": 3.8235, "step_error_pct": 0.654, "trim_code": 14.0}


def test_a_garbled_figure_fails():
    with pytest.raises(DrawError):
        draw_figures("time_ns = 3.8x\n")


def test_a_draw_without_figures_is_listed_with_its_last_line(tmp_path):
    (tmp_path / "command.log").write_text("settle: operating point not found\n")
    row = draw_row("ff_hot", 7, tmp_path)
    assert row.startswith("| ff_hot | 7 |")
    assert "no figure: settle: operating point not found" in row


def test_a_draw_without_a_log_is_listed(tmp_path):
    assert "no run log" in draw_row("ss_hot", 3, tmp_path / "missing")


def test_columns_keep_their_order(tmp_path):
    (tmp_path / "command.log").write_text("time_ns = 4.1\nstep_up_v = 0.249\nstep_down_v = -0.25\n"
                                          "step_error_pct = 0.4\ntrim_code = 9\n")
    cells = [cell.strip() for cell in draw_row("ss_hot", 1, tmp_path).split("|")[1:-1]]
    assert cells == ["ss_hot", "1", "9", "4.1", "0.249", "-0.25", "0.4", ""]

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kinota.bits import bit_mean_fs, count_bits, edges, held_levels, sample

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "mod_dc_post.py"
VDD = 1.2
PERIOD = 1 / 64e6
RISE = 0.5e-9
RELEASE_CYCLE = 3


def modulator_waves(pattern, cycles=320):
    """Clock, reset and bit on one time grid, with phase 2 in the second half of every cycle.

    Reset is released inside phase 2, so a count that started on falling clock
    edges would pick up one bit too early.
    """
    t = np.arange(0, cycles * PERIOD, PERIOD / 40)
    phase = (t % PERIOD) / PERIOD
    clock = VDD * np.clip((phase - 0.5) / (RISE / PERIOD), 0, 1)
    reset = np.where(t < (RELEASE_CYCLE + 0.7) * PERIOD, VDD, 0.0)

    # bit k changes a quarter into its cycle and holds through phase 2
    cycle = np.floor(t / PERIOD - 0.25).astype(int) - RELEASE_CYCLE - 1
    bit = np.zeros_like(t)
    running = cycle >= 0
    bit[running] = VDD * pattern[cycle[running] % len(pattern)]
    return t, clock, reset, bit


def test_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert edges(t, v, 0.25) == pytest.approx([0.25])
    assert edges(t, v, 0.25, rising=False) == pytest.approx([2.75])
    assert sample(t, v, [0.5, 2.5]) == pytest.approx([0.5, 0.5])
    assert edges(t, v, 2.0).size == 0
    with pytest.raises(ValueError):
        sample(t, v, [5.0])


@pytest.mark.parametrize("pattern", [[1, 1, 1, 0], [0, 0, 1, 0, 0]])
def test_count_bits_pattern(pattern):
    pattern = np.array(pattern)
    t, clock, reset, bit = modulator_waves(pattern)
    bits = count_bits(t, bit, clock, reset, VDD, skip=32, count=256)

    expected = pattern[(32 + np.arange(256)) % len(pattern)]
    assert len(bits) == 256
    assert np.array_equal(bits, expected)
    assert bit_mean_fs(bits) == pytest.approx(np.mean(2 * expected - 1))
    assert bit_mean_fs(bits) != 0


def test_bit_mean_fs():
    assert bit_mean_fs([1, 1, 1, 0]) == 0.5
    assert bit_mean_fs([0, 0, 0, 1]) == -0.5
    with pytest.raises(ValueError):
        bit_mean_fs([])


def test_too_few_edges_raise():
    t, clock, reset, bit = modulator_waves(np.array([1, 0]), cycles=200)
    with pytest.raises(ValueError, match="clock edges"):
        count_bits(t, bit, clock, reset, VDD)


def test_reset_never_falls_raises():
    t, clock, reset, bit = modulator_waves(np.array([1, 0]))
    with pytest.raises(ValueError, match="reset"):
        count_bits(t, bit, clock, np.full_like(t, VDD), VDD)


def with_bump(t, bit, cycle, level, phase=0.25):
    """bit forced to level for 0.2 ns a given fraction into a cycle after release."""
    start = (RELEASE_CYCLE + 1 + cycle + phase) * PERIOD
    bumped = bit.copy()
    bumped[(t > start - 1e-12) & (t < start + 0.2e-9)] = level
    return bumped


# pattern 1, 1, 0, 0, 1, 0: the bit of cycle k is decided a quarter into cycle k
HELD = np.array([1, 1, 0, 0, 1, 0])


def test_held_levels_clean():
    t, clock, reset, bit = modulator_waves(HELD)
    assert held_levels(t, bit, clock, reset, VDD) == pytest.approx((VDD, 0.0))


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_held_levels_finds_lowest_dip(first, second):
    t, clock, reset, bit = modulator_waves(HELD)
    # cycles 37 and 43 decide a 1 after a 1, so the bit is held through the dip
    bit = with_bump(t, bit, 37, first)
    bit = with_bump(t, bit, 43, second)
    high, low = held_levels(t, bit, clock, reset, VDD)
    assert high == pytest.approx(1.0, abs=1e-9)
    assert low == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_held_levels_finds_highest_bump(first, second):
    t, clock, reset, bit = modulator_waves(HELD)
    # cycles 39 and 45 decide a 0 after a 0
    bit = with_bump(t, bit, 39, first)
    bit = with_bump(t, bit, 45, second)
    high, low = held_levels(t, bit, clock, reset, VDD)
    assert high == pytest.approx(VDD)
    assert low == pytest.approx(0.2, abs=1e-9)


def test_held_levels_skips_the_next_decision():
    # cycle 38 decides a 0 after a 1: the bit falls a quarter into the cycle,
    # after the falling clock edge, and must not count as a dip
    t, clock, reset, bit = modulator_waves(HELD)
    bit = with_bump(t, bit, 38, 0.5, phase=0.1)
    high, _ = held_levels(t, bit, clock, reset, VDD)
    assert high == pytest.approx(VDD)
    # the same dip before the falling edge, while the 1 is still held, counts
    bit = with_bump(t, bit, 38, 0.5, phase=-0.3)
    high, _ = held_levels(t, bit, clock, reset, VDD)
    assert high == pytest.approx(0.5, abs=1e-9)


def test_held_levels_without_ones():
    t, clock, reset, bit = modulator_waves(np.array([0]))
    high, low = held_levels(t, bit, clock, reset, VDD)
    assert high is None
    assert low == pytest.approx(0.0)


def write_binary_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: synthetic modulator",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def run_post(directory):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def modulator_raw(directory, drop=None):
    t, clock, reset, bit = modulator_waves(np.array([1, 1, 1, 0]))
    vectors = {"time": t, "v(bit)": bit, "v(phi2)": clock, "v(rst)": reset,
               "v(vinfs)": np.full_like(t, 0.45), "v(vdd)": np.full_like(t, VDD)}
    vectors.pop(drop, None)
    write_binary_raw(directory / "mod_dc.raw", vectors)


def test_post_script_reports_mean_error(tmp_path):
    modulator_raw(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"mean_fs", "mean_error_fs", "bits_counted",
                          "bit_high_min_v", "bit_low_max_v"}
    assert float(lines["mean_fs"]) == pytest.approx(0.5)
    assert float(lines["mean_error_fs"]) == pytest.approx(0.05, abs=1e-6)
    assert lines["bits_counted"] == "256"
    assert float(lines["bit_high_min_v"]) == pytest.approx(VDD)
    assert float(lines["bit_low_max_v"]) == pytest.approx(0.0)


@pytest.mark.parametrize("drop", ["v(bit)", "v(vinfs)", "v(vdd)"])
def test_post_script_fails_on_missing_vector(tmp_path, drop):
    modulator_raw(tmp_path, drop=drop)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert drop in result.stderr
    assert " = " not in result.stdout


def test_post_script_fails_on_missing_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mod_dc.raw" in result.stderr

import numpy as np
import pytest

from kinota.settle import held_step, settling_time

TAU = 2e-9
T0 = 5e-9
EXPECTED = TAU * np.log(200)


def exponential(amplitude, rising=True, points=20001):
    t = np.linspace(0, T0 + 25 * TAU, points)
    shape = np.where(t > T0, 1 - np.exp(-(t - T0) / TAU), 0.0)
    v = amplitude * shape if rising else amplitude * (1 - shape)
    return t, v


@pytest.mark.parametrize("amplitude", [1.0, 2.5e-4])
def test_rising_step(amplitude):
    t, v = exponential(amplitude)
    assert settling_time(t, v, T0) == pytest.approx(EXPECTED, rel=0.01)


@pytest.mark.parametrize("amplitude", [1.0, 2.5e-4])
def test_falling_step(amplitude):
    t, v = exponential(amplitude, rising=False)
    assert settling_time(t, v, T0) == pytest.approx(EXPECTED, rel=0.01)


def test_offset_level_and_coarse_samples():
    t, v = exponential(-0.3, points=401)
    assert settling_time(t, v + 0.9, T0) == pytest.approx(EXPECTED, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_is_interpolated(sign):
    t = np.array([0.0, 10e-9, 20e-9, 30e-9])
    v = 0.6 + sign * np.array([0.0, 0.0, 0.2, 0.2])
    assert settling_time(t, v, 10e-9) == pytest.approx(9.95e-9, rel=1e-9)


def test_tolerance_and_explicit_levels():
    t, v = exponential(1.0)
    assert settling_time(t, v, T0, tolerance=0.01) == pytest.approx(TAU * np.log(100), rel=0.01)
    assert settling_time(t, v, T0, final=1.0, initial=0.0) == pytest.approx(EXPECTED, rel=0.01)


def test_late_glitch_counts():
    t, v = exponential(1.0)
    glitch_time = T0 + 20 * TAU
    v = v + np.where(np.abs(t - glitch_time) < 0.05 * TAU, 0.02, 0.0)
    assert settling_time(t, v, T0) == pytest.approx(20 * TAU, rel=0.01)


def test_ringing_that_never_settles_raises():
    t = np.linspace(0, 100e-9, 5001)
    v = np.where(t > T0, 1 + 0.2 * np.sin(2 * np.pi * t / 3e-9), 0.0)
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t, v, T0, final=1.0)


def test_bad_inputs_raise():
    t, v = exponential(1.0)
    with pytest.raises(ValueError, match="outside"):
        settling_time(t, v, t[-1] + 1e-9)
    with pytest.raises(ValueError, match="too small"):
        settling_time(t, np.full_like(t, 0.6), T0)


# fast pole plus a 1 % doublet tail, as a boosted OTA gives
FAST = 0.5e-9
SLOW = 5e-9
SHARE = 0.01


def doublet(stop, points=40001):
    t = np.linspace(0, stop, points)
    after = np.maximum(t - T0, 0.0)
    shape = 1 - (1 - SHARE) * np.exp(-after / FAST) - SHARE * np.exp(-after / SLOW)
    return t, 0.25 * np.where(t > T0, shape, 0.0)


def doublet_time(tolerance=0.005):
    """Exact time at which the doublet's error falls to tolerance, by bisection."""
    error = lambda x: (1 - SHARE) * np.exp(-x / FAST) + SHARE * np.exp(-x / SLOW) - tolerance
    low, high = 0.0, 20 * SLOW
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > 0 else (low, middle)
    return (low + high) / 2


def test_held_step_times_the_slow_tail():
    t, v = doublet(T0 + 60e-9)
    time, step = held_step(t, v, T0, t[-1])
    assert time == pytest.approx(doublet_time(), rel=0.01)
    assert step == pytest.approx(0.25, rel=1e-3)


def test_end_of_short_window_misses_the_tail():
    # a 7 ns phase ends while the tail still moves: its end value gives a time far too short
    t, v = doublet(T0 + 60e-9)
    end = T0 + 7e-9
    short = settling_time(t[t <= end], v[t <= end], T0, 0.005)
    assert short < 0.8 * doublet_time()
    with pytest.raises(ValueError, match="not settled"):
        held_step(t, v, T0, end)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_step_sign_and_level(sign):
    t, v = exponential(1.0)
    time, step = held_step(t, 0.6 + sign * 0.25 * v, T0, t[-1])
    assert time == pytest.approx(EXPECTED, rel=0.01)
    assert step == pytest.approx(sign * 0.25, rel=1e-3)


def test_held_step_window_outside_raises():
    t, v = exponential(1.0)
    with pytest.raises(ValueError, match="does not fit"):
        held_step(t, v, T0, t[-1] + 1e-9)
    with pytest.raises(ValueError, match="does not fit"):
        held_step(t, v, t[-1] - 1e-9, t[-1])


def test_held_step_reads_the_level_before_a_kick():
    # a -10 mV kick at the step's edge makes a rising step read at the edge 4 % too large
    t, v = exponential(0.25)
    kicked = v + np.where(np.abs(t - T0) < 0.2e-9, -0.01, 0.0)
    _, at_edge = held_step(t, kicked, T0, t[-1])
    _, ahead = held_step(t, kicked, T0, t[-1], before=T0 - 0.5e-9)
    assert ahead == pytest.approx(0.25, rel=1e-3)
    assert at_edge == pytest.approx(0.26, rel=1e-2)

"""Settling time of a step response."""

from __future__ import annotations

import numpy as np


def settling_time(t, v, t0, tolerance=0.005, final=None, initial=None) -> float:
    """Time from t0 until v last leaves the band tolerance * |final - initial| around final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be 1-D arrays of the same length (two samples or more)")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if not t[0] <= t0 <= t[-1]:
        raise ValueError(f"t0 {t0:g} lies outside the time range {t[0]:g} to {t[-1]:g}")

    if initial is None:
        initial = float(np.interp(t0, t, v))
    if final is None:
        final = float(v[-1])
    step = final - initial
    if abs(step) <= 1e-9 * max(abs(initial), abs(final)) or step == 0:
        raise ValueError(f"step from {initial:g} to {final:g} is too small to measure")
    band = tolerance * abs(step)

    # window from t0, starting with the interpolated sample
    after = t > t0
    times = np.concatenate(([t0], t[after]))
    values = np.concatenate(([initial], v[after]))
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise ValueError(
            f"waveform has not settled to within {tolerance:g} of the step by {t[-1]:g}")
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = final + np.sign(values[last] - final) * band
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t0)


def held_step(t, v, start, end, tolerance=0.005, hold=2e-9, before=None):
    """Settling time and size of a step that starts at start, against the level held at end.

    The phase must be long enough for the output to stop: a drift of more than a fifth of the
    band over the last hold seconds is refused, because the end value would then understate
    the time. The level before the step is read at before (default start), which lets a caller
    read it ahead of a disturbance that comes with the step's own clock edge.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = start if before is None else before
    if not t[0] <= before <= start < end - hold <= t[-1] or end > t[-1]:
        raise ValueError(f"window {start:g} to {end:g} does not fit the waveform with a {hold:g} s hold")
    initial = float(np.interp(before, t, v))
    final = float(np.interp(end, t, v))
    band = tolerance * abs(final - initial)
    drift = abs(final - float(np.interp(end - hold, t, v)))
    if drift > 0.2 * band:
        raise ValueError(f"output still moves by {drift:.3g} in the last {hold:g} s of the phase "
                         f"(band {band:.3g}), so it has not settled")

    # keep the sample before start so that start lies inside the window
    first = max(int(np.searchsorted(t, start)) - 1, 0)
    window = (np.arange(t.size) >= first) & (t <= end)
    return settling_time(t[window], v[window], start, tolerance, final=final,
                         initial=initial), final - initial

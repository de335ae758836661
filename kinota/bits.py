"""Edge finding and bit counting on transient waveforms."""

from __future__ import annotations

import numpy as np


def edges(t, v, threshold, rising=True) -> np.ndarray:
    """Times at which v crosses threshold, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    above = v >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = v[index], v[index + 1]
    fraction = (threshold - start) / (stop - start)
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("sample times reach outside the waveform")
    return np.interp(times, t, np.asarray(v, dtype=float))


def bit_mean_fs(bits) -> float:
    """Mean of the bit stream in full scale, bit 1 being +1 FS and bit 0 being -1 FS."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits to average")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return float(np.mean(2.0 * bits - 1.0))


def count_bits(t, bit, clock, reset, vdd, skip=32, count=256, margin=0.25) -> np.ndarray:
    """Bits sampled on the rising clock edges after the last reset release.

    A sample within margin * vdd of vdd/2 raises ValueError, because a bit
    caught in transition would be counted as either value.
    """
    half = vdd / 2
    releases = edges(t, reset, half, rising=False)
    if releases.size == 0:
        raise ValueError("reset never falls")
    release = releases[-1]

    clocks = edges(t, clock, half, rising=True)
    clocks = clocks[clocks > release]
    if clocks.size < skip + count:
        raise ValueError(
            f"only {clocks.size} rising clock edges after reset release, "
            f"{skip + count} needed")
    times = clocks[skip:skip + count]

    levels = sample(t, bit, times)
    unclear = np.abs(levels - half) < margin * vdd
    if unclear.any():
        first = times[np.flatnonzero(unclear)[0]]
        raise ValueError(f"bit is between logic levels at {first:.6g} s")
    return (levels > half).astype(int)


def held_levels(t, bit, clock, reset, vdd, skip=32, count=256):
    """Lowest level of bit while it holds a 1 and highest while it holds a 0.

    Bit k is held from its own sampling edge to the next one when the next bit
    has the same value, and otherwise only up to the falling clock edge in
    between, because the next decision starts after it. Returns (high_min,
    low_max), either of them None when no bit of that value was counted.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(bit, dtype=float)
    bits = count_bits(t, v, clock, reset, vdd, skip=skip, count=count)

    release = edges(t, reset, vdd / 2, rising=False)[-1]
    rising = edges(t, clock, vdd / 2, rising=True)
    times = rising[rising > release][skip:skip + count]
    falling = edges(t, clock, vdd / 2, rising=False)

    high, low = [], []
    for k in range(count):
        if k + 1 < count and bits[k + 1] == bits[k]:
            end = times[k + 1]
        else:
            later = falling[falling > times[k]]
            if later.size == 0:
                raise ValueError(f"clock never falls after {times[k]:.6g} s")
            end = later[0]
        inside = (t > times[k]) & (t < end)
        levels = np.concatenate([sample(t, v, [times[k], end]), v[inside]])
        if bits[k]:
            high.append(levels.min())
        else:
            low.append(levels.max())
    return (min(high) if high else None), (max(low) if low else None)

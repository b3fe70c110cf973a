# ==============================================================================
# inilay/supply.py   supply charge, static current and energy per spike
# ==============================================================================

import numpy as np

from inilay.waves import WaveError


def running_charge(t, current):
    """Charge carried from the first sample to each one, by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise WaveError(f"time and current need the same length of at least 2, not {t.shape} and {current.shape}")
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])


def charge(t, current, start, end):
    """Charge from start to end: the running charge interpolated at both ends.

    The decks take it the same way, with integ() and meas find.
    """
    t = np.asarray(t, dtype=float)
    total = running_charge(t, current)
    if not t[0] <= start < end <= t[-1]:
        raise WaveError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the trace, "
                        f"{t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    return float(np.interp(end, t, total) - np.interp(start, t, total))


def average(t, current, start, end):
    return charge(t, current, start, end) / (end - start)


def settled(t, current, start, end, tolerance):
    """Average over the window, which must agree between its halves within a fraction tolerance."""
    middle = (start + end) / 2
    first, second = average(t, current, start, middle), average(t, current, middle, end)
    mean = (first + second) / 2
    if mean <= 0:
        raise WaveError(f"average current {mean * 1e6:.4g} uA is not positive")
    if abs(second - first) > tolerance * mean:
        raise WaveError(f"current moves from {first * 1e6:.4f} to {second * 1e6:.4f} uA across the window, "
                        f"more than {tolerance:.1%}")
    return mean


def energy_per_spike(burst, static, duration, vdd, spikes):
    """Supply energy per output spike: the burst's charge less static current over its window, times vdd."""
    if spikes < 1:
        raise WaveError(f"{spikes} output spikes, no energy per spike")
    if duration <= 0:
        raise WaveError(f"window of {duration * 1e9:g} ns")
    above = burst - static * duration
    return above * vdd / spikes

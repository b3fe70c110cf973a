# ==============================================================================
# inilay/waves.py   ngspice wave files and pulse counting
# ==============================================================================

import math
import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def environment(name):
    """A variable that signoff sets for a post script."""
    value = os.environ.get(name)
    if not value:
        raise WaveError(f"{name} is not set; run this after the deck, from signoff")
    return value


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveError(f"{where}: {text!r} is not a finite number")
    return value


def written(path):
    """The one number that a deck wrote to a file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: not written by the deck")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1:
        raise WaveError(f"{path}: {len(fields)} values, 1 expected")
    return number(fields[0], path)


def read(path, names):
    """Time and the named columns of a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such wave file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty wave file")

    header = lines[0].split()
    if header[0] != "time":
        raise WaveError(f"{path}: header {lines[0].strip()!r} does not start with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != len(header):
            raise WaveError(f"{path}:{number}: {len(values)} values under {len(header)} names")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} samples, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def stamps(path, count):
    """Exactly count numbers, one a line, such as date +%s.%N writes."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such stamp file")
    fields = path.read_text(errors="replace").split()
    if len(fields) != count:
        raise WaveError(f"{path}: {len(fields)} stamps, {count} expected")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise WaveError(f"{path}: unparsed stamp in {' '.join(fields)!r}") from None


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def spans(t, v, level):
    """Start and end of each stretch above level, edges interpolated.

    A stretch still above level at the end of the trace ends at its last sample.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError(f"time and value need the same length of at least 2, not {t.shape} and {v.shape}")

    high = v > level
    found = []
    start = t[0] if high[0] else None
    for k in np.nonzero(high[1:] != high[:-1])[0]:
        crossing = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        if high[k + 1]:
            start = crossing
        else:
            found.append((start, crossing))
            start = None
    if start is not None:
        found.append((start, t[-1]))
    return found


def spikes(t, v, level, min_width):
    """Pulses above level that last at least min_width."""
    return int(sum(end - start >= min_width for start, end in spans(t, v, level)))


def widest(t, v, level):
    """Longest stretch above level, 0 when v never passes it."""
    return max((end - start for start, end in spans(t, v, level)), default=0.0)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

INPUT_TOL = 1e-12


def falls(t, v, vdd):
    """Falling edges at half supply of an active-low input."""
    return [start for start, _ in spans(t, vdd - v, vdd / 2)]


def check_pulses(name, wave, separation, vdd, pulse_width):
    """Each input pulsed once at separation (ns, B after A), or B idle for None.

    The bench checks the pulses it applied, so that a stale alterparam or a
    wrong pair file cannot pass.
    """
    t = wave["time"]
    edge_a, edge_b = falls(t, wave["v(pa)"], vdd), falls(t, wave["v(pb)"], vdd)
    expected_b = 0 if separation is None else 1
    if len(edge_a) != 1 or len(edge_b) != expected_b:
        raise WaveError(f"{name}: {len(edge_a)} pulses on A and {len(edge_b)} on B, "
                        f"1 and {expected_b} expected")
    if separation is not None and abs(edge_b[0] - edge_a[0] - separation * 1e-9) > INPUT_TOL:
        raise WaveError(f"{name}: B fell {(edge_b[0] - edge_a[0]) * 1e9:.4f} ns after A, "
                        f"not {separation:g} ns")
    for label, port in (("A", "v(pa)"), ("B", "v(pb)"))[:1 + expected_b]:
        width = widest(t, vdd - wave[port], vdd / 2)
        if abs(width - pulse_width) > INPUT_TOL:
            raise WaveError(f"{name}: {label} pulse {width * 1e12:.1f} ps wide, "
                            f"not {pulse_width * 1e12:g} ps")

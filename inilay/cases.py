# ==============================================================================
# inilay/cases.py   case records, input pulses and spikes of detector benches
# ==============================================================================

from pathlib import Path

import numpy as np

from inilay import waves
from inilay.waves import SPIKE_LEVEL, SPIKE_WIDTH, WaveError

EXCURSION   = 0.2
EDGE_SLEW   = 30e-12
EDGE_TOL    = 1e-12
RECORD_TOL  = 1e-5


# ------------------------------------------------------------------------------
# Deck records
# ------------------------------------------------------------------------------

def read_record(path, fields):
    """Lines of 'name value ...' that a deck wrote, as {name: {field: value}} in the order written."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: not written by the deck")
    record = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{count}"
        items = line.split()
        if len(items) != 1 + len(fields) or not items[0].isidentifier():
            raise WaveError(f"{where}: unparsed line {line.strip()!r}, a name and {len(fields)} values expected")
        if items[0] in record:
            raise WaveError(f"{where}: {items[0]} written twice")
        record[items[0]] = {field: waves.number(item, where) for field, item in zip(fields, items[1:])}
    if not record:
        raise WaveError(f"{path}: empty record")
    return record


def check_record(path, record, expected, tolerance=RECORD_TOL):
    """The deck's record holds the expected names in order, each value within a fraction tolerance.

    ngspice echoes six digits, so the tolerance is relative.
    """
    if list(record) != list(expected):
        raise WaveError(f"{path}: cases {' '.join(record)}, not {' '.join(expected)}")
    for name, values in expected.items():
        for field, value in values.items():
            if abs(record[name][field] - value) > tolerance * abs(value) + 1e-18:
                raise WaveError(f"{path}: {name} {field} is {record[name][field]:.6g}, not {value:.6g}")


# ------------------------------------------------------------------------------
# Inputs as applied
# ------------------------------------------------------------------------------

def pulses(t, v, vdd):
    """Start and width at half supply of each pulse of an active-high input."""
    return [(start, end - start) for start, end in waves.spans(t, v, vdd / 2)]


def check_input(name, label, t, v, asked, vdd):
    """One input pulsed as asked: (start, width) for each pulse, start being where its ramp begins."""
    found = pulses(t, v, vdd)
    if len(found) != len(asked):
        raise WaveError(f"{name}: {len(found)} pulses on {label}, {len(asked)} expected")
    for count, ((start, width), (begin, length)) in enumerate(zip(found, asked), start=1):
        if abs(start - begin - EDGE_SLEW / 2) > EDGE_TOL:
            raise WaveError(f"{name}: {label} pulse {count} rose at {start * 1e9:.4f} ns, "
                            f"not {(begin + EDGE_SLEW / 2) * 1e9:.4f} ns")
        if abs(width - length) > EDGE_TOL:
            raise WaveError(f"{name}: {label} pulse {count} {width * 1e12:.1f} ps wide, "
                            f"not {length * 1e12:.1f} ps")


def check_inputs(name, wave, asked_a, asked_b, vdd):
    t = wave["time"]
    check_input(name, "A", t, wave["v(ina)"], asked_a, vdd)
    check_input(name, "B", t, wave["v(inb)"], asked_b, vdd)


def train(first, count, period, width):
    """Pulses of a burst, as check_input takes them."""
    return [(first + k * period, width) for k in range(count)]


# ------------------------------------------------------------------------------
# Output spikes
# ------------------------------------------------------------------------------

def spike_times(name, t, out):
    """Rise of each stretch of out above 0.9 V that lasts at least 100 ps."""
    if out[-1] > SPIKE_LEVEL:
        raise WaveError(f"{name}: out is still above {SPIKE_LEVEL} V when the run ends")
    return [start for start, end in waves.spans(t, out, SPIKE_LEVEL) if end - start >= SPIKE_WIDTH]


def excursions(t, out, vdd):
    """Stretches of out above a fifth of the supply, however short."""
    return len(waves.spans(t, out, EXCURSION * vdd))


def per_pair(spikes, starts):
    """Spikes that rise in each pair's slot, from its input edge to the next one's, and those before the first."""
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or np.any(np.diff(starts) <= 0):
        raise WaveError("pair starts must be rising and at least one")
    slots = np.searchsorted(starts, np.asarray(spikes, dtype=float), side="right") - 1
    early = int(np.sum(slots < 0))
    counts = np.bincount(slots[slots >= 0], minlength=starts.size)
    return [int(count) for count in counts], early


# ------------------------------------------------------------------------------
# One pair
# ------------------------------------------------------------------------------

PAIR_COLUMNS = ["v(out)", "v(ina)", "v(inb)", "v(xdut.mem)"]


def pair_figures(folder, name, case, vdd, columns=PAIR_COLUMNS):
    """Spikes and margins of one case with one pulse on each input, after its inputs are checked.

    An input parked past the end of the run has no pulse in it.
    """
    wave = waves.read(Path(folder) / f"wave_{name}.txt", columns)
    t = wave["time"]
    asked = [[(start, width)] if start < t[-1] else []
             for start, width in ((case["t_a"], case["t_wa"]), (case["t_b"], case["t_wb"]))]
    check_inputs(name, wave, *asked, vdd)
    return wave, {
        "spikes":     len(spike_times(name, t, wave["v(out)"])),
        "excursions": excursions(t, wave["v(out)"], vdd),
        "peak_v":     float(wave["v(out)"].max()),
        "mem_min_v":  float(wave["v(xdut.mem)"].min()),
    }


def print_totals(found):
    """Spikes of each case, then totals and margins over all of them."""
    for name, figures in found.items():
        print(f"spikes_{name} = {figures['spikes']}")
    print(f"spikes = {sum(figures['spikes'] for figures in found.values())}")
    print(f"excursions = {sum(figures['excursions'] for figures in found.values())}")
    print(f"peak_out_v = {max(figures['peak_v'] for figures in found.values()):.4f}")
    print(f"mem_min_v = {min(figures['mem_min_v'] for figures in found.values()):.4f}")


# ------------------------------------------------------------------------------
# Bursts
# ------------------------------------------------------------------------------

def burst_figures(name, wave, first, period, width, pairs, vdd):
    """Output spikes of a burst of coincident pairs, per pair and before the first one.

    Both inputs must carry the same train of pairs pulses.
    """
    asked = train(first, pairs, period, width)
    check_inputs(name, wave, asked, asked, vdd)
    spikes = spike_times(name, wave["time"], wave["v(out)"])
    counts, early = per_pair(spikes, [start + EDGE_SLEW / 2 for start, _ in asked])
    return spikes, counts, early

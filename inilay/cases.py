# ==============================================================================
# inilay/cases.py   case records, input pulses and spikes of detector benches
# ==============================================================================

from pathlib import Path

import numpy as np

from inilay import waves
from inilay.waves import WaveError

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

def spike_times(t, out, vdd):
    """Rise of each firing spike of out."""
    return [start for start, _ in waves.spike_spans(t, out, vdd)]


def excursions(t, out, vdd):
    """Stretches of out above a fifth of the supply, however short."""
    return waves.excursions(t, out, vdd)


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


def asked_pulse(start, width, stop):
    """One pulse as check_input takes it, or none for an input parked at or past the stop time."""
    return [(start, width)] if start < stop else []


def pair_figures(folder, name, case, vdd, columns=PAIR_COLUMNS):
    """Output excursions, firing spikes and margins of one case with at most one pulse on each input.

    The wave must reach the stop time of the record, and an input whose start
    the record puts at or past it is parked and must not pulse.
    """
    wave = waves.read(Path(folder) / f"wave_{name}.txt", columns)
    t = wave["time"]
    waves.check_span(name, t, case["t_stop"])
    asked = [asked_pulse(start, width, case["t_stop"])
             for start, width in ((case["t_a"], case["t_wa"]), (case["t_b"], case["t_wb"]))]
    check_inputs(name, wave, *asked, vdd)
    return wave, {
        "spikes":      excursions(t, wave["v(out)"], vdd),
        "full_spikes": len(spike_times(t, wave["v(out)"], vdd)),
        "peak_v":      float(wave["v(out)"].max()),
        "mem_min_v":   float(wave["v(xdut.mem)"].min()),
    }


def print_totals(found):
    """Excursions of each case, then totals and margins over all of them.

    A silent case counts every excursion of out above 0.2 VDD as a spike;
    full_spikes gives those that also pass the firing rule.
    """
    for name, figures in found.items():
        print(f"spikes_{name} = {figures['spikes']}")
    print(f"spikes = {sum(figures['spikes'] for figures in found.values())}")
    print(f"full_spikes = {sum(figures['full_spikes'] for figures in found.values())}")
    print(f"peak_out_v = {max(figures['peak_v'] for figures in found.values()):.4f}")
    print(f"mem_min_v = {min(figures['mem_min_v'] for figures in found.values()):.4f}")


# ------------------------------------------------------------------------------
# Bursts
# ------------------------------------------------------------------------------

def burst_figures(name, wave, first, period, width, pairs, vdd, stop):
    """Output spikes of a burst of coincident pairs, per pair and before the first one.

    Both inputs must carry the same train of pairs pulses, and the wave must
    reach the stop time of the record.
    """
    waves.check_span(name, wave["time"], stop)
    asked = train(first, pairs, period, width)
    check_inputs(name, wave, asked, asked, vdd)
    spikes = spike_times(wave["time"], wave["v(out)"], vdd)
    counts, early = per_pair(spikes, [start + EDGE_SLEW / 2 for start, _ in asked])
    return spikes, counts, early

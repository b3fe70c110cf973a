# ==============================================================================
# inilay/waves.py   ngspice wave files and pulse counting
# ==============================================================================

import math
import os
import re
from collections import namedtuple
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


def read(path, names, scale="time"):
    """The scale (time unless named) and the named columns of a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such wave file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty wave file")

    header = lines[0].split()
    if header[0] != scale:
        raise WaveError(f"{path}: header {lines[0].strip()!r} does not start with {scale}")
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
        raise WaveError(f"{path}: {scale} runs backwards")
    return {name: data[:, header.index(name)] for name in [scale, *names]}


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


def logged(path, names):
    """Each name printed exactly once in a log as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such log")
    found = {name: [] for name in names}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise WaveError(f"{path}: {name} printed {len(texts)} times, once expected")
        values[name] = number(texts[0], f"{path}: {name}")
    return values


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


def lows(t, v, level):
    """Start and end of each stretch below level, edges interpolated."""
    return spans(t, -np.asarray(v, dtype=float), -level)


def widest(t, v, level):
    """Longest stretch above level, 0 when v never passes it."""
    return max((end - start for start, end in spans(t, v, level)), default=0.0)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

INPUT_TOL = 1e-12


# With uic, ngspice writes no point at 0, and the first one comes one step later.
FIRST_STEP = 0.1e-9


def check_span(name, t, stop):
    """The wave runs from 0 to the stop time of its record, so that no input or spike is cut off."""
    if not 0.0 <= t[0] <= FIRST_STEP or abs(t[-1] - stop) > INPUT_TOL:
        raise WaveError(f"{name}: the wave runs from {t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns, "
                        f"not from 0 to {stop * 1e9:.4f} ns")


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


# ------------------------------------------------------------------------------
# Detector pair probes
# ------------------------------------------------------------------------------

# Output spikes, the one rule of every bench. A firing spike holds out above
# 0.9 VDD for at least 100 ps and then brings it back below 0.1 VDD. A silent
# case counts every excursion above 0.2 VDD, however short.
SPIKE_HIGH    = 0.9
SPIKE_LOW     = 0.1
SPIKE_WIDTH   = 100e-12
EXCURSION     = 0.2
PROBE_FIRST   = 0.5e-9
PROBE_TAIL    = 5e-9
MEM_SETTLED   = 1e-9
MEM_RECOVERY  = 0.5
RESOLUTION    = 0.010
EDGE_MIN      = 0.5
EDGE_MAX      = 4.0
BOUND         = 16.0
VTAU_TOL      = 1e-6
PAIR_COLUMNS  = ["v(out)", "v(ina)", "v(inb)", "v(xdut.mem)", "v(vtau)", "v(xdut.pa)", "v(xdut.pb)"]
# out rests low, and the active-low pulses pa and pb and the membrane rest high
REST_LEVELS   = {"v(out)": (None, 0.1), "v(xdut.pa)": (0.9, None), "v(xdut.pb)": (0.9, None),
                 "v(xdut.mem)": (0.9, None)}
SIDES         = {"pos": 1, "neg": -1}

Probe = namedtuple("Probe", "index role separation width_a width_b dvtau count")


def spike_spans(t, out, vdd, width=SPIKE_WIDTH):
    """Stretch above 0.9 VDD of each firing spike of out.

    A stretch counts from the first one of at least 100 ps after out was last
    below 0.1 VDD, and only once out falls below 0.1 VDD again, so a spike cut
    off by the end of the run does not count. Stretches in between belong to
    the same spike.
    """
    highs = [(start, end) for start, end in spans(t, out, SPIKE_HIGH * vdd) if end - start >= width]
    returns = [start for start, _ in lows(t, out, SPIKE_LOW * vdd)]
    found, back = [], -math.inf
    for start, end in highs:
        if start < back:
            continue
        back = next((low for low in returns if low >= end), None)
        if back is None:
            break
        found.append((start, end))
    return found


def spikes(t, out, vdd):
    """Firing spikes of out."""
    return len(spike_spans(t, out, vdd))


# A deck judges the 100 ps on its 2 ps tran grid, while the crossings here are
# interpolated, so a stretch within two grid steps of 100 ps may go either way.
GRID_TOL = 4e-12


def spike_count_range(t, out, vdd):
    """Least and greatest count of firing spikes that a deck on its 2 ps grid may find."""
    return (len(spike_spans(t, out, vdd, SPIKE_WIDTH + GRID_TOL)),
            len(spike_spans(t, out, vdd, SPIKE_WIDTH - GRID_TOL)))


def excursions(t, out, vdd):
    """Stretches of out above 0.2 VDD, however short."""
    return len(spans(t, out, EXCURSION * vdd))


def read_probes(path):
    """Each pair probe of a detector deck: separation and widths in ns, dvtau in V, spike count."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such probe record")
    probes = []
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        where = f"{path}:{count}"
        if len(fields) != 7 or not fields[0].isdigit() or not re.fullmatch(r"[a-z_]+", fields[1]):
            raise WaveError(f"{where}: unparsed probe {line.strip()!r}")
        if int(fields[0]) != count:
            raise WaveError(f"{where}: probe {fields[0]} where probe {count} belongs")
        spikes = number(fields[6], where)
        if spikes < 0 or spikes != int(spikes):
            raise WaveError(f"{where}: spike count {fields[6]!r} is no count")
        values = [number(field, where) for field in fields[2:6]]
        probes.append(Probe(count, fields[1], *values, int(spikes)))
    if not probes:
        raise WaveError(f"{path}: no probes")
    return probes


def read_edges(path, roles):
    """The edge in ns that the deck found for each role and side."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such edge record")
    edges = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in roles or fields[1] not in SIDES or tuple(fields[:2]) in edges:
            raise WaveError(f"{path}:{count}: unparsed edge {line.strip()!r}")
        edges[tuple(fields[:2])] = number(fields[2], f"{path}:{count}")
    missing = [f"{role} {side}" for role in roles for side in SIDES if (role, side) not in edges]
    if missing:
        raise WaveError(f"{path}: no edge for {', '.join(missing)}")
    return edges


def bracket(probes, sign):
    """Greatest firing and least silent separation on one side, in ns, None where there is none."""
    side = [(probe.separation * sign, probe.count > 0) for probe in probes if probe.separation * sign >= 0]
    firing = [separation for separation, fired in side if fired]
    silent = [separation for separation, fired in side if not fired]
    low = max(firing, default=None)
    high = min(silent, default=None)
    if low is not None and high is not None and low > high:
        raise WaveError(f"fires at {low:g} ns beyond a silent probe at {high:g} ns")
    return low, high


def crossed_limit(side, edge):
    """The edge row's limit that one edge (ns) crosses, as a figure name, or None inside 0.5 to 4 ns."""
    if edge < EDGE_MIN:
        return f"edge_{side}_below_min"
    if edge > EDGE_MAX:
        return f"edge_{side}_above_max"
    return None


def kernel_edge(low, high):
    """First silent separation of a closed bracket, 0 for a silent pair at 0 ns, the bound if all fired."""
    if high is None:
        if low is None or abs(low - BOUND) > 1e-9:
            raise WaveError(f"no silent probe, and the search stopped at {low} ns, short of {BOUND:g} ns")
        return BOUND
    if high == 0:
        return 0.0
    if low is None or high - low > RESOLUTION + 1e-4:
        raise WaveError(f"bracket {low} to {high} ns is wider than {RESOLUTION * 1e3:g} ps")
    return high


def search_edges(probes, role, found):
    """Both edges of one search from its probes, held against those that the deck wrote."""
    searched = [probe for probe in probes if probe.role == role]
    edges = {}
    for side, sign in SIDES.items():
        try:
            edges[side] = kernel_edge(*bracket(searched, sign))
        except WaveError as error:
            raise WaveError(f"{role} {side}: {error}") from None
        if abs(edges[side] - found[role, side]) > 1e-4:
            raise WaveError(f"{role} {side}: the probes close at {edges[side]:g} ns, "
                            f"the deck gave {found[role, side]:g} ns")
    return edges


def pick(probes, role, separation, tolerance=1e-6):
    """The one probe of a role at a separation in ns."""
    found = [probe for probe in probes if probe.role == role and abs(probe.separation - separation) <= tolerance]
    if len(found) != 1:
        raise WaveError(f"{len(found)} {role} probes at {separation:g} ns, 1 expected")
    return found[0]


def rises(t, v, vdd):
    """Rising edges at half supply of an active-high input."""
    return [start for start, _ in spans(t, v, vdd / 2)]


def check_inputs(name, wave, separation, vdd, width_a, width_b):
    """Each input high once, B rising separation (ns) after A, for width_a and width_b (ns)."""
    t = wave["time"]
    edge_a, edge_b = rises(t, wave["v(ina)"], vdd), rises(t, wave["v(inb)"], vdd)
    if len(edge_a) != 1 or len(edge_b) != 1:
        raise WaveError(f"{name}: {len(edge_a)} pulses on A and {len(edge_b)} on B, 1 and 1 expected")
    if abs(edge_b[0] - edge_a[0] - separation * 1e-9) > INPUT_TOL:
        raise WaveError(f"{name}: B rose {(edge_b[0] - edge_a[0]) * 1e9:.4f} ns after A, "
                        f"not {separation:g} ns")
    for label, port, width in (("A", "v(ina)", width_a), ("B", "v(inb)", width_b)):
        found = widest(t, wave[port], vdd / 2)
        if abs(found - width * 1e-9) > INPUT_TOL:
            raise WaveError(f"{name}: {label} pulse {found * 1e12:.1f} ps wide, not {width * 1e3:g} ps")


def first_spike(t, out, vdd, after=-math.inf):
    """Rise of the first firing spike of out from after on, None when there is none."""
    return next((start for start, _ in spike_spans(t, out, vdd) if start >= after), None)


def check_probe(folder, probe, vdd):
    """The wave of one probe against its record: inputs, vtau and a recount of its spikes."""
    name = f"wave_{probe.index}.txt"
    wave = read(Path(folder) / name, PAIR_COLUMNS)
    check_span(name, wave["time"], PROBE_FIRST + abs(probe.separation) * 1e-9 + PROBE_TAIL)
    check_inputs(name, wave, probe.separation, vdd, probe.width_a, probe.width_b)
    for column, (least, most) in REST_LEVELS.items():
        start = wave[column][0]
        if least is not None and start < least * vdd:
            raise WaveError(f"{name}: {column} starts at {start:.4f} V, not at rest above {least * vdd:.4f} V")
        if most is not None and start > most * vdd:
            raise WaveError(f"{name}: {column} starts at {start:.4f} V, not at rest below {most * vdd:.4f} V")
    vtau = vdd / 2 + probe.dvtau
    if np.max(np.abs(wave["v(vtau)"] - vtau)) > VTAU_TOL:
        raise WaveError(f"{name}: vtau is not {vtau:g} V throughout")
    least, most = spike_count_range(wave["time"], wave["v(out)"], vdd)
    if not least <= probe.count <= most:
        recount = least if least == most else f"{least} to {most}"
        raise WaveError(f"{name}: the deck counted {probe.count} spikes, the recount {recount}")
    check_settled(name, wave["time"], wave["v(xdut.mem)"], PROBE_FIRST + abs(probe.separation) * 1e-9)
    return wave


def check_settled(name, t, mem, later):
    """The membrane past its lowest point at least 1 ns before the end, and half-way back to rest.

    A probe stops a fixed time after its later input, so a circuit that
    integrates more slowly than the benches expect must fail rather than be
    judged on a cut wave.
    """
    after = t >= later
    if not after.any():
        raise WaveError(f"{name}: the run ends before the later input at {later * 1e9:.3f} ns")
    low = int(np.argmax(after)) + int(np.argmin(mem[after]))
    if t[-1] - t[low] < MEM_SETTLED:
        raise WaveError(f"{name}: the membrane is lowest {(t[-1] - t[low]) * 1e9:.3f} ns before the end, "
                        f"not {MEM_SETTLED * 1e9:g} ns or more")
    rest = mem[0]
    if rest - mem[low] > 0 and (mem[-1] - mem[low]) < MEM_RECOVERY * (rest - mem[low]):
        raise WaveError(f"{name}: the membrane is back {(mem[-1] - mem[low]) / (rest - mem[low]):.0%} of the way "
                        f"to rest at the end, not {MEM_RECOVERY:.0%}")

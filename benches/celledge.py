# ==============================================================================
# benches/celledge.py   checks and figures of the kernel edge bench
# ==============================================================================

import argparse
import re
import statistics
import sys
from collections import namedtuple
from pathlib import Path

from inilay import waves

SIDES    = waves.SIDES
COLUMNS  = ["v(out)", "v(pa)", "v(pb)"]

# the fields of waves.Probe that waves.bracket reads
Probe = namedtuple("Probe", "separation count")


# ------------------------------------------------------------------------------
# Search record
# ------------------------------------------------------------------------------

def read_probes(path):
    """Separation in ns (A leading when positive) and spike count of each probe."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such probe record")
    probes = []
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit():
            raise waves.WaveError(f"{path}:{count}: unparsed probe {line.strip()!r}")
        probes.append(Probe(waves.number(fields[0], f"{path}:{count}"), int(fields[1])))
    if not probes:
        raise waves.WaveError(f"{path}: no probes")
    return probes


def read_edges(path):
    """The edge in ns that the deck found for each side."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such edge record")
    edges = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SIDES or fields[0] in edges:
            raise waves.WaveError(f"{path}:{count}: unparsed edge {line.strip()!r}")
        edges[fields[0]] = waves.number(fields[1], f"{path}:{count}")
    if set(edges) != set(SIDES):
        raise waves.WaveError(f"{path}: edges of {', '.join(sorted(edges)) or 'no side'}, both sides expected")
    return edges


# ------------------------------------------------------------------------------
# Waves of the bracket ends
# ------------------------------------------------------------------------------

def logged_count(probes, separation):
    """The spike count of the one probe at separation (ns)."""
    found = [probe.count for probe in probes if probe.separation == separation]
    if len(found) != 1:
        raise waves.WaveError(f"{len(found)} probes at {separation:g} ns, 1 expected")
    return found[0]


def check_wave(name, wave, separation, count, vdd, pulse_width):
    """Inputs at the logged separation (ns), and a recount of the deck's spikes."""
    waves.check_pulses(name, wave, separation, vdd, pulse_width)
    least, most = waves.spike_count_range(wave["time"], wave["v(out)"], vdd)
    if not least <= count <= most:
        recount = least if least == most else f"{least} to {most}"
        raise waves.WaveError(f"{name}: the deck counted {count} spikes at {separation:g} ns, "
                              f"the recount {recount}")


def wave_name(side, separation, fired):
    if separation == 0:
        return "wave_zero.txt"
    return f"wave_{side}_{'fire' if fired else 'silent'}.txt"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(edge_pos, edge_neg):
    return {
        "centre_ps":   (edge_pos - edge_neg) / 2 * 1e3,
        "width_ns":    edge_pos + edge_neg,
        "edge_min_ns": min(edge_pos, edge_neg),
        "edge_max_ns": max(edge_pos, edge_neg),
    }


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))
    pulse_width = waves.written(folder / "pulse.txt")

    # search record against the deck's edges
    probes = read_probes(folder / "probes.txt")
    found = read_edges(folder / "edges.txt")
    edges = {}
    for side, sign in SIDES.items():
        try:
            low, high = waves.bracket(probes, sign)
            edges[side] = waves.kernel_edge(low, high)
        except waves.WaveError as error:
            raise waves.WaveError(f"{side}: {error}") from None
        if abs(edges[side] - found[side]) > 1e-4:
            raise waves.WaveError(f"{side}: the probes close at {edges[side]:g} ns, the deck gave {found[side]:g} ns")

        # recount of the bracket ends
        for separation, fired in ((low, True), (high, False)):
            if separation is not None:
                name = wave_name(side, separation, fired)
                count = logged_count(probes, sign * separation)
                check_wave(name, waves.read(folder / name, COLUMNS), sign * separation, count, vdd, pulse_width)

    for name, value in figures(edges["pos"], edges["neg"]).items():
        print(f"{name} = {value:.4f}")
    for side, value in edges.items():
        if crossed := waves.crossed_limit(side, value):
            print(f"{crossed} = 1")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")
    print(f"sim_s_per_probe = {(end - start) / len(probes):.3f}")


# ------------------------------------------------------------------------------
# Summary of the runs
# ------------------------------------------------------------------------------

DECK_FIGURES = ["edge_pos_ns", "edge_neg_ns", "probes"]
POST_FIGURES = ["centre_ps", "width_ns", "sim_s_per_probe"]


def run_figures(folder):
    """Figures of one run of the deck, from its own log and its post script's."""
    folder = Path(folder)
    return waves.logged(folder / "run.log", DECK_FIGURES) | waves.logged(folder / "post.log", POST_FIGURES)


def run_record(path):
    """Conditions, run folders and wall time of one signoff sim, from what make kept of it."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such run record")
    text = path.read_text(errors="replace")
    head = re.search(r"^celledge (.+?): (.*)$", text, re.MULTILINE)
    where = re.search(r"^Not a sign-off\. .*; runs in (\S+)$", text, re.MULTILINE)
    wall = re.search(r"^wall_s = (\S+)$", text, re.MULTILINE)
    if not head or not where or not wall:
        raise waves.WaveError(f"{path}: no figures, no run folder or no wall time")
    if "edge_pos_ns=" not in head.group(2):
        raise waves.WaveError(f"{path}: {head.group(2)}")
    return head.group(1), Path(where.group(1)) / "celledge", waves.number(wall.group(1), f"{path}: wall_s")


def samples(folder, count):
    """Figures of each mismatch sample, numbered from 1."""
    folders = {}
    for run in Path(folder).iterdir() if Path(folder).is_dir() else []:
        match = re.fullmatch(r".+_sample_(\d+)", run.name)
        if not match or not run.is_dir():
            raise waves.WaveError(f"{run}: not a sample folder")
        folders[int(match[1])] = run
    missing = sorted(set(range(1, count + 1)) - set(folders))
    extra = sorted(set(folders) - set(range(1, count + 1)))
    if missing or extra:
        raise waves.WaveError(f"{folder}: samples {missing or extra} {'missing' if missing else 'not expected'}")
    return {sample: run_figures(folders[sample]) for sample in sorted(folders)}


def extreme(runs, greatest):
    """Least or greatest edge of all samples, with its sample and side; the first one wins a tie."""
    best = None
    for sample, values in runs.items():
        for side in SIDES:
            value = values[f"edge_{side}_ns"]
            if best is None or (value > best[0] if greatest else value < best[0]):
                best = (value, sample, side)
    return best


def spread(values):
    """Sample standard deviation over mean."""
    return statistics.stdev(values) / statistics.fmean(values)


def outside(runs):
    return sum(waves.crossed_limit(side, values[f"edge_{side}_ns"]) is not None for values in runs.values() for side in SIDES)


def mismatch(runs):
    widths = [values["width_ns"] for values in runs.values()]
    centres = [values["centre_ps"] for values in runs.values()]
    least, greatest = extreme(runs, False), extreme(runs, True)
    return {
        "width spread (sigma/mean)": f"{spread(widths):.4f}",
        "centre sigma":              f"{statistics.stdev(centres):.1f} ps",
        "least edge":                f"{least[0]:.3f} ns (sample {least[1]}, {least[2]})",
        "greatest edge":             f"{greatest[0]:.3f} ns (sample {greatest[1]}, {greatest[2]})",
        "mean edge_pos":             f"{statistics.fmean(values['edge_pos_ns'] for values in runs.values()):.3f} ns",
        "mean edge_neg":             f"{statistics.fmean(values['edge_neg_ns'] for values in runs.values()):.3f} ns",
        "edges outside 0.5 to 4 ns": f"{outside(runs)} of {2 * len(runs)}",
    }


def table(paths, count):
    if not paths:
        raise waves.WaveError("no run records to tabulate")
    columns = ["edge_pos_ns", "edge_neg_ns", "centre_ps", "width_ns", "probes", "sim_s_per_probe"]
    rows, pooled = [], {}
    for path in paths:
        conditions, folder, wall = run_record(path)
        if conditions.endswith(" mismatch"):
            if not count:
                raise waves.WaveError(f"{path}: a mismatch run, and no sample count given")
            runs = samples(folder, count)
            pooled[Path(path).stem] = (conditions, runs)
            values = {name: statistics.fmean(run[name] for run in runs.values()) for name in columns}
            conditions += ", mean"
        else:
            runs = [run for run in folder.iterdir() if run.is_dir()] if folder.is_dir() else []
            if len(runs) != 1:
                raise waves.WaveError(f"{folder}: {len(runs)} run folders, 1 expected")
            values = run_figures(runs[0])
            runs = {1: values}
        rows.append((Path(path).stem, conditions, values, outside(runs), wall))

    name_width = max(len(row[0]) for row in rows) + 2
    condition_width = max(len(row[1]) for row in rows) + 2
    print(f"{'run':<{name_width}}{'conditions':<{condition_width}}"
          + "".join(f"{name:>17}" for name in columns) + f"{'outside':>9}{'wall_s':>9}")
    for name, conditions, values, crossed, wall in rows:
        print(f"{name:<{name_width}}{conditions:<{condition_width}}"
              + "".join(f"{values[column]:>17.4g}" for column in columns) + f"{crossed:>9}{wall:>9.1f}")
    for name, (conditions, runs) in pooled.items():
        print(f"\n{name}: {conditions}, {len(runs)} samples")
        for label, value in mismatch(runs).items():
            print(f"  {label:<28}{value}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--table"]:
            parser = argparse.ArgumentParser(prog="celledge.py --table")
            parser.add_argument("--samples", type=int, default=0)
            parser.add_argument("records", nargs="*")
            arguments = parser.parse_args(sys.argv[2:])
            table(arguments.records, arguments.samples)
        else:
            main()
    except waves.WaveError as error:
        sys.exit(f"celledge: {error}")

# ==============================================================================
# benches/mc.py   checks and figures of one mismatch sample
# ==============================================================================

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from inilay import waves

ROLE        = "mc"
REPEAT      = "repeat"
LEVELS      = ["vw", "gtau", "vleak", "vrfr", "vp", "mem"]
LEVEL_TOL   = 1e-6
REPEAT_TOL  = 1e-3

# A sample that is silent at zero separation or fires at 4 ns has no centre.
# It prints one beyond every bracket, so that the centre rows fail rather
# than read a dead or always-firing die as centred.
NO_CENTRE_PS = 1e5


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def check_record(probes):
    """Search probes at one width and dvtau, then exactly one repeat of the zero pair as the last probe."""
    strange = sorted({probe.role for probe in probes} - {ROLE, REPEAT})
    if strange:
        raise waves.WaveError(f"probes of role {', '.join(strange)}, not of this bench")
    if len({probe.dvtau for probe in probes}) != 1:
        raise waves.WaveError(f"probes at dvtau {sorted({probe.dvtau for probe in probes})}, one expected")
    if len({(probe.width_a, probe.width_b) for probe in probes}) != 1:
        raise waves.WaveError("pairs of more than one width")
    repeats = [probe for probe in probes if probe.role == REPEAT]
    if len(repeats) != 1 or repeats[0] is not probes[-1] or repeats[0].separation != 0:
        raise waves.WaveError(f"{len(repeats)} repeat probes, one at 0 ns as the last probe expected")
    first = probes[0]
    if first.role != ROLE or first.separation != 0:
        raise waves.WaveError(f"the first probe is {first.role} at {first.separation:g} ns, not {ROLE} at 0 ns")
    return first, repeats[0]


def read_levels(path):
    """Bias levels at rest before the search and after it, in V."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such level record")
    found = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        where = f"{path}:{count}"
        if len(fields) != len(LEVELS) + 1 or fields[0] not in ("first", "last") or fields[0] in found:
            raise waves.WaveError(f"{where}: unparsed levels {line.strip()!r}")
        found[fields[0]] = [waves.number(field, where) for field in fields[1:]]
    if set(found) != {"first", "last"}:
        raise waves.WaveError(f"{path}: levels {', '.join(sorted(found)) or 'none'}, first and last expected")
    return found


def check_same_die(first_wave, repeat_wave, levels):
    """The repeat of the first probe and the levels at rest as they were, so every probe saw one die."""
    for name, before, after in zip(LEVELS, levels["first"], levels["last"]):
        if abs(after - before) > LEVEL_TOL:
            raise waves.WaveError(f"{name} at rest moved from {before:.6f} to {after:.6f} V during the search")
    t = first_wave["time"]
    if abs(repeat_wave["time"][-1] - t[-1]) > waves.INPUT_TOL:
        raise waves.WaveError("the repeat runs to another stop time than the first probe")
    worst = 0.0
    for column in waves.PAIR_COLUMNS:
        again = np.interp(t, repeat_wave["time"], repeat_wave[column])
        worst = max(worst, float(np.max(np.abs(again - first_wave[column]))))
    if worst > REPEAT_TOL:
        raise waves.WaveError(f"the repeat of the zero pair differs from the first probe by {worst * 1e3:.3f} mV")
    return worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(edge_pos, edge_neg, fires_at_zero):
    """Centre in ps (positive when the edge with A leading is the wider), edges and width in ns."""
    centre = (edge_pos - edge_neg) / 2 * 1e3
    if not fires_at_zero or max(edge_pos, edge_neg) > waves.EDGE_MAX:
        centre = NO_CENTRE_PS
    return {
        "kernel_centre_ps":     centre,
        "kernel_centre_abs_ps": abs(centre),
        "edge_min_ns":          min(edge_pos, edge_neg),
        "edge_max_ns":          max(edge_pos, edge_neg),
        "kernel_width_ns":      edge_pos + edge_neg,
    }


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record against the deck's edges and waves
    probes = waves.read_probes(folder / "probes.txt")
    first, repeat = check_record(probes)
    found = waves.read_edges(folder / "edges.txt", [ROLE])
    traces = {probe.index: waves.check_probe(folder, probe, vdd) for probe in probes}
    edges = waves.search_edges([probe for probe in probes if probe.role == ROLE], ROLE, found)
    if repeat.count != first.count:
        raise waves.WaveError(f"the repeat of the zero pair gave {repeat.count} spikes, the first probe {first.count}")
    worst = check_same_die(traces[first.index], traces[repeat.index], read_levels(folder / "levels.txt"))

    # figures
    for name, value in figures(edges["pos"], edges["neg"], first.count > 0).items():
        print(f"{name} = {value:.4f}")
    for side in waves.SIDES:
        if limit := waves.crossed_limit(side, edges[side]):
            print(f"{limit} = 1")
    print(f"repeat_mv = {worst * 1e3:.4f}")

    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


# ------------------------------------------------------------------------------
# Summary of a run in seed ranges
# ------------------------------------------------------------------------------

FIGURES = ["kernel_centre_ps", "kernel_centre_abs_ps", "edge_min_ns", "edge_max_ns", "kernel_width_ns"]


def collect(folders):
    """Figures of every sample under the run folders, keyed by (folder, sample number)."""
    samples = {}
    for folder in map(Path, folders):
        runs = sorted(folder.glob("spec/mc/*_sample_*"))
        if not runs:
            raise waves.WaveError(f"{folder}: no sample of the mc bench")
        for run in runs:
            match = re.fullmatch(r"tt_sample_(\d+)", run.name)
            if not match:
                raise waves.WaveError(f"{run}: not a sample of the mc bench at tt")
            samples[folder.name, int(match[1])] = waves.logged(run / "post.log", FIGURES)
    return samples


def summary(samples):
    """The figures that the mismatch rows read, over all samples."""
    if len(samples) < 2:
        raise waves.WaveError(f"{len(samples)} samples, two or more needed")
    column = {name: [figures[name] for figures in samples.values()] for name in FIGURES}
    width = column["kernel_width_ns"]
    return {
        "samples":                  len(samples),
        "kernel_centre_sigma_ps":   statistics.stdev(column["kernel_centre_ps"]),
        "kernel_centre_mean_ps":    statistics.fmean(column["kernel_centre_ps"]),
        "kernel_centre_abs_max_ps": max(column["kernel_centre_abs_ps"]),
        "edge_min_ns":              min(column["edge_min_ns"]),
        "edge_max_ns":              max(column["edge_max_ns"]),
        "kernel_width_mean_ns":     statistics.fmean(width),
        "kernel_width_spread":      statistics.stdev(width) / statistics.fmean(width),
    }


def table(argv):
    parser = argparse.ArgumentParser(prog="benches/mc.py --summary")
    parser.add_argument("--samples", type=int, required=True, help="samples expected over all folders")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders of the mc bench")
    arguments = parser.parse_args(argv)
    samples = collect(arguments.folders)
    if len(samples) != arguments.samples:
        raise waves.WaveError(f"{len(samples)} samples in the folders, {arguments.samples} expected")
    for name, value in summary(samples).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--summary"]:
            table(sys.argv[2:])
        else:
            main()
    except waves.WaveError as error:
        sys.exit(f"mc: {error}")

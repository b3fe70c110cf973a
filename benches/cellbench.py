# ==============================================================================
# benches/cellbench.py   spike counts, widths and refractory times of the cell bench
# ==============================================================================

import re
import sys
from pathlib import Path

from inilay import waves

# separation of each probe in ns, A leading; None for A alone
PROBES = {
    "p0":     0.0,
    "p0p5":   0.5,
    "p1":     1.0,
    "p1p5":   1.5,
    "p2":     2.0,
    "p3":     3.0,
    "p4":     4.0,
    "m4":    -4.0,
    "single": None,
}
FAR     = ["p4", "m4"]
COLUMNS = ["v(out)", "v(mem)", "v(pa)", "v(pb)", "v(xn.rf)"]


def check_inputs(probe, wave, vdd, pulse_width):
    waves.check_pulses(probe, wave, PROBES[probe], vdd, pulse_width)


def refractory(t, out, rf, level, vdd):
    """Time from the first firing spike's rise through 0.9 VDD to rf rising past level, and rf's time below it."""
    rises = [start for start, _ in waves.spike_spans(t, out, vdd) if start > t[0]]
    if not rises:
        raise waves.WaveError("no firing output spike")
    rise = rises[0]
    low = [(start, end) for start, end in waves.spans(t, -rf, -level) if end > rise]
    if not low:
        raise waves.WaveError(f"rf stays above {level:.4f} V after the spike")
    start, end = low[0]
    if start == t[0] and rf[0] < level:
        raise waves.WaveError(f"rf has not risen past {level:.4f} V after rst when the spike comes")
    if end == t[-1] and rf[-1] < level:
        raise waves.WaveError(f"rf is still below {level:.4f} V at the end of the run")
    return end - rise, end - start


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))
    pulse_width = waves.written(folder / "pulse.txt")
    vtp = waves.written(folder / "vtp.txt")

    # inputs as applied, spikes per probe
    probes = {}
    for probe in PROBES:
        probes[probe] = waves.read(folder / f"wave_{probe}.txt", COLUMNS)
        check_inputs(probe, probes[probe], vdd, pulse_width)
    for probe, wave in probes.items():
        print(f"spikes_{probe} = {waves.spikes(wave['time'], wave['v(out)'], vdd)}")
        print(f"excursions_{probe} = {waves.excursions(wave['time'], wave['v(out)'], vdd)}")

    # zero-separation width and refractory, far peaks
    t, out = probes["p0"]["time"], probes["p0"]["v(out)"]
    print(f"width_p0_ps = {waves.widest(t, out, waves.SPIKE_HIGH * vdd) * 1e12:.1f}")
    release, low = refractory(t, out, probes["p0"]["v(xn.rf)"], vdd - vtp, vdd)
    print(f"rf_release_ns = {release * 1e9:.3f}")
    print(f"rf_low_ns = {low * 1e9:.3f}")
    for probe in FAR:
        print(f"peak_{probe}_v = {probes[probe]['v(out)'].max():.4f}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")
    print(f"sim_s_per_probe = {(end - start) / len(PROBES):.3f}")


# ------------------------------------------------------------------------------
# Table of the runs
# ------------------------------------------------------------------------------

def run_figures(path):
    """Figures of one signoff sim run and its wall time, from what make kept of it."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such run record")
    text = path.read_text(errors="replace")
    summary = re.search(r"^cellbench [^:]+: (.+)$", text, re.MULTILINE)
    wall = re.search(r"^wall_s = (\S+)$", text, re.MULTILINE)
    if not summary or not wall:
        raise waves.WaveError(f"{path}: no figures or no wall time")
    figures = {}
    for item in summary.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise waves.WaveError(f"{path}: unparsed figure {item!r}") from None
    figures["wall_s"] = float(wall.group(1))
    figures["wall_s_per_probe"] = figures["wall_s"] / figures["probes"]
    return figures


def table(paths):
    if not paths:
        raise waves.WaveError("no run records to tabulate")
    runs = {Path(path).stem: run_figures(path) for path in paths}
    names = list(next(iter(runs.values())))
    width = max(len(run) for run in runs) + 2
    print(f"{'figure':<18}" + "".join(f"{run:>{width}}" for run in runs))
    for name in names:
        values = [runs[run].get(name) for run in runs]
        cells = ["-" if value is None else f"{value:.4g}" for value in values]
        print(f"{name:<18}" + "".join(f"{cell:>{width}}" for cell in cells))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--table"]:
            table(sys.argv[2:])
        else:
            main()
    except waves.WaveError as error:
        sys.exit(f"cellbench: {error}")

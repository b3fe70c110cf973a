# ==============================================================================
# benches/kernel.py   checks and figures of the detector kernel bench
# ==============================================================================

import sys
from pathlib import Path

from inilay import waves

ROLE         = "kernel"
ROLES        = ["near", "narrow", ROLE]
NARROW_WIDTH = 0.3
NEAR         = [(ROLE, -0.5), ("near", -0.25), (ROLE, 0.0), ("near", 0.25), (ROLE, 0.5), ("narrow", 0.0)]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def check_record(probes):
    """One role per probe, one dvtau, the narrow pair at its width and every other pair at one width."""
    strange = sorted({probe.role for probe in probes} - set(ROLES))
    if strange:
        raise waves.WaveError(f"probes of role {', '.join(strange)}, not of this bench")
    if len({probe.dvtau for probe in probes}) != 1:
        raise waves.WaveError(f"probes at dvtau {sorted({probe.dvtau for probe in probes})}, one expected")
    for probe in probes:
        if probe.role == "narrow" and (probe.width_a, probe.width_b) != (NARROW_WIDTH, NARROW_WIDTH):
            raise waves.WaveError(f"narrow probe {probe.index} at {probe.width_a:g} and {probe.width_b:g} ns, "
                                  f"not {NARROW_WIDTH:g} ns")
    widths = {(probe.width_a, probe.width_b) for probe in probes if probe.role != "narrow"}
    if len(widths) != 1:
        raise waves.WaveError(f"pairs of widths {sorted(widths)}, one width expected")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def near_counts(probes):
    """Spikes of each near pair by role and separation; None for those a silent zero pair leaves out."""
    silent = waves.pick(probes, ROLE, 0.0).count == 0
    counts = {}
    for role, separation in NEAR:
        if role == ROLE and separation != 0 and silent:
            counts[role, separation] = None
        else:
            counts[role, separation] = waves.pick(probes, role, separation).count
    return counts


def fires_near(counts):
    return int(all(count == 1 for count in counts.values()))


def io_latency(wave, vdd):
    """A rising past half the supply to out rising past 0.9 VDD into a firing spike, in ns; None without one."""
    t = wave["time"]
    rise = waves.spans(t, wave["v(ina)"], vdd / 2)[0][0]
    spike = waves.first_spike(t, wave["v(out)"], vdd, rise)
    if spike is None:
        return None
    return (spike - rise) * 1e9


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record against the deck's edges and waves
    probes = waves.read_probes(folder / "probes.txt")
    check_record(probes)
    found = waves.read_edges(folder / "edges.txt", [ROLE])
    traces = {probe.index: waves.check_probe(folder, probe, vdd) for probe in probes}
    edges = waves.search_edges(probes, ROLE, found)

    # figures
    counts = near_counts(probes)
    latency = io_latency(traces[waves.pick(probes, ROLE, 0.0).index], vdd)
    print(f"fires_near_min = {fires_near(counts)}")
    print(f"edge_pos_ns = {edges['pos']:.4f}")
    print(f"edge_neg_ns = {edges['neg']:.4f}")
    print(f"io_latency_ns = {-1 if latency is None else latency:.4f}")

    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"kernel: {error}")

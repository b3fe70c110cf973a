# ==============================================================================
# benches/tuning.py   checks and figures of the kernel tuning bench
# ==============================================================================

import sys
from pathlib import Path

from inilay import waves

ROLES = ["lo", "hi"]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def offsets(probes):
    """The one dvtau of each end, the low end below the high one."""
    found = {}
    for role in ROLES:
        values = {probe.dvtau for probe in probes if probe.role == role}
        if len(values) != 1:
            raise waves.WaveError(f"{role} probes at dvtau {sorted(values)}, one expected")
        found[role] = values.pop()
    strange = sorted({probe.role for probe in probes} - set(ROLES))
    if strange:
        raise waves.WaveError(f"probes of role {', '.join(strange)}, not of this bench")
    if found["lo"] >= found["hi"]:
        raise waves.WaveError(f"low end at dvtau {found['lo']:g} V, not below the high end at {found['hi']:g} V")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def width_ratio(lo, hi):
    """Kernel width at the low end over that at the high end, from the edges of each.

    A silent end, or a high end that fires out to the search bound, gives 0: the
    first has no ratio, and the second's width is only a floor, which could
    inflate the ratio. A low end at the bound only understates it.
    """
    width_lo, width_hi = lo["pos"] + lo["neg"], hi["pos"] + hi["neg"]
    if width_lo <= 0 or width_hi <= 0 or waves.BOUND in hi.values():
        return 0.0
    return width_lo / width_hi


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record against the deck's edges and waves
    probes = waves.read_probes(folder / "probes.txt")
    dvtau = offsets(probes)
    found = waves.read_edges(folder / "edges.txt", ROLES)
    for probe in probes:
        waves.check_probe(folder, probe, vdd)
    edges = {role: waves.search_edges(probes, role, found) for role in ROLES}

    # figures
    for role in ROLES:
        print(f"dvtau_{role}_v = {dvtau[role]:.4f}")
        print(f"width_{role}_ns = {edges[role]['pos'] + edges[role]['neg']:.4f}")
    print(f"width_ratio = {width_ratio(edges['lo'], edges['hi']):.4f}")

    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"tuning: {error}")

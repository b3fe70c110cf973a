# ==============================================================================
# benches/latency.py   checks and figures of the threshold-to-spike bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from inilay import waves

ROLE      = "edge"
ROLES     = [ROLE, "inside"]
INSIDE    = 0.020
SLACK     = 1e-4
CASES     = ["zero", "pos", "neg"]
NO_SPIKE  = -1
# A silent case gives the probe's run after the later input as its latency,
# a figure that fails the row by its size alone, since signoff passed the
# schematic's -1 against the row's lone max.
SILENT_NS = 12.0
OUT_LEVEL = 0.9
TRIP      = ["v(trip_in)", "v(xtrip.n1)"]


# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------

def single_crossing(x, y, level, name):
    """The one x at which y falls through level, y starting above it."""
    found = waves.spans(x, y, level)
    if len(found) != 1 or found[0][0] != x[0] or found[0][1] == x[-1]:
        raise waves.WaveError(f"{name} does not fall through {level:g} V exactly once over the sweep")
    return found[0][1]


def trip_point(sweep, vdd):
    """Input at which the threshold inverter's output equals its input, and at which it passes vdd / 2.

    The first is V_trip: it is the inverter's own switching point, where its
    gain peaks, and needs no reference to the supply. The second is printed
    beside it as a check; at tt they are 2.4 mV apart.
    """
    vin, vout = sweep["v(trip_in)"], sweep["v(xtrip.n1)"]
    if np.max(np.abs(vin - sweep["v-sweep"])) > 1e-9:
        raise waves.WaveError("the replica membrane does not follow the sweep")
    equal = single_crossing(vin, vout - vin, 0.0, "n1 - mem")
    half = single_crossing(vin, vout, vdd / 2, "n1")
    return equal, half


def check_sweep(sweep, vdd):
    """A sweep from 0 to vdd, short of it by less than two of the deck's 5 mV steps."""
    vin = sweep["v-sweep"]
    if abs(vin[0]) > 1e-9 or vin[-1] < vdd - 10e-3 or vin[-1] > vdd + 1e-9:
        raise waves.WaveError(f"sweep from {vin[0]:g} to {vin[-1]:g} V, 0 to {vdd:g} V expected")


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

def threshold_latency(wave, v_trip, vdd):
    """mem falling through v_trip to out rising past 0.9 V into the first firing spike, in ns.

    None without a spike. The crossing of mem is the last one before out's
    rise, as mem may dip below v_trip and recover before it falls for good.
    """
    t = wave["time"]
    spike = waves.first_spike(t, wave["v(out)"], vdd)
    if spike is None:
        return None
    rise = max(start for start, _ in waves.spans(t, wave["v(out)"], OUT_LEVEL) if start <= spike)
    falls = [end for _, end in waves.spans(t, wave["v(xdut.mem)"], v_trip) if end <= rise and end < t[-1]]
    if not falls:
        raise waves.WaveError(f"a spike at {rise * 1e9:.4f} ns, and mem not above {v_trip:.4f} V before it")
    return (rise - falls[-1]) * 1e9


def inside_probes(probes, edges):
    """The probe 20 ps inside each edge, None for an edge too close to 0 to have one."""
    inside = {}
    for side, sign in waves.SIDES.items():
        if edges[side] > INSIDE + SLACK:
            inside[side] = waves.pick(probes, "inside", sign * (edges[side] - INSIDE), SLACK)
        else:
            inside[side] = None
    expected = {probe.index for probe in inside.values() if probe}
    stray = [probe.index for probe in probes if probe.role == "inside" and probe.index not in expected]
    if stray:
        raise waves.WaveError(f"inside probes {stray} at no edge")
    return inside


def worst(latencies):
    """Greatest latency and its case, the first of a tie; None when a case gave no spike."""
    if not latencies or any(value is None for value in latencies.values()):
        return None
    case = max(latencies, key=latencies.get)
    return latencies[case], case


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # trip point
    sweep = waves.read(folder / "trip.txt", TRIP, scale="v-sweep")
    check_sweep(sweep, vdd)
    v_trip, v_half = trip_point(sweep, vdd)

    # record against the deck's edges and waves
    probes = waves.read_probes(folder / "probes.txt")
    strange = sorted({probe.role for probe in probes} - set(ROLES))
    if strange:
        raise waves.WaveError(f"probes of role {', '.join(strange)}, not of this bench")
    found = waves.read_edges(folder / "edges.txt", [ROLE])
    traces = {probe.index: waves.check_probe(folder, probe, vdd) for probe in probes}
    edges = waves.search_edges(probes, ROLE, found)

    # latency of each case
    cases = {"zero": waves.pick(probes, ROLE, 0.0)} | inside_probes(probes, edges)
    latencies = {case: None if probe is None else threshold_latency(traces[probe.index], v_trip, vdd)
                 for case, probe in cases.items()}
    picked = worst(latencies)

    print(f"v_trip_v = {v_trip:.4f}")
    print(f"v_half_v = {v_half:.4f}")
    for case in CASES:
        value = latencies[case]
        print(f"latency_{case}_ns = {NO_SPIKE if value is None else value:.4f}")
    print(f"silent_cases = {sum(value is None for value in latencies.values())}")
    silent = any(value is None for value in latencies.values())
    print(f"threshold_to_spike_ns = {SILENT_NS if silent else picked[0]:.4f}")

    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"latency: {error}")

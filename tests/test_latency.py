# ==============================================================================
# tests/test_latency.py   trip point and worst latency of the detector
# ==============================================================================

import numpy as np
import pytest

from inilay import waves
from inilay.waves import Probe, WaveError
from support import CASES, SLEW, bench_module
from test_kernel import VDD, V_TRIP, above, corners, pair_folder, pair_wave, post, probe, write_wave

latency = bench_module("latency")


# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------

def sweep(vout, vin=None):
    vin = np.arange(0.0, VDD + 0.5e-3, 1e-3) if vin is None else vin
    return {"v-sweep": vin, "v(trip_in)": vin.copy(), "v(xtrip.n1)": vout(vin)}


def ideal(gain, centre):
    """Inverter of a constant gain about centre, clipped to the rails."""
    return lambda vin: np.clip(VDD / 2 - gain * (vin - centre), 0.0, VDD)


def write_sweep(path, curve):
    names = ["v-sweep", *latency.TRIP]
    np.savetxt(path, np.column_stack([curve[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


@pytest.mark.parametrize("end", [VDD, VDD - 5e-3, VDD - 9.5e-3])
def test_sweep_short_of_vdd_by_a_step_passes(end):
    latency.check_sweep(sweep(ideal(10, 0.8), np.linspace(0.0, end, 361)), VDD)


def test_trip_point_of_the_case_sweep():
    curve = waves.read(CASES / "latency_trip.txt", latency.TRIP, scale="v-sweep")
    latency.check_sweep(curve, VDD)
    v_trip, v_half = latency.trip_point(curve, VDD)
    assert v_trip == pytest.approx(0.8526, abs=2e-4)
    assert v_half == pytest.approx(0.8487, abs=2e-4)


@pytest.mark.parametrize("gain, centre", [(10.0, 0.8), (10.0, 0.9), (30.0, 0.85), (4.0, 0.7)])
def test_trip_point_of_an_ideal_inverter(gain, centre):
    v_trip, v_half = latency.trip_point(sweep(ideal(gain, centre)), VDD)
    assert v_half == pytest.approx(centre, abs=1e-9)
    assert v_trip == pytest.approx((VDD / 2 + gain * centre) / (1 + gain), abs=1e-9)


# The curve crosses the diagonal 0.4 mV either side of a 1 mV sweep point.
@pytest.mark.parametrize("centre", [0.8004, 0.7996])
def test_trip_point_between_sweep_points(centre):
    v_trip, _ = latency.trip_point(sweep(lambda vin: np.clip(2 * centre - vin, 0.0, VDD)), VDD)
    assert v_trip == pytest.approx(centre, abs=1e-9)


@pytest.mark.parametrize("vout, message", [
    (lambda vin: np.full(vin.size, VDD),                       "n1 - mem does not fall through 0 V"),
    (lambda vin: np.where(np.abs(vin - 1.2) < 0.05, VDD, ideal(10, 0.8)(vin)), "exactly once"),
    (lambda vin: np.where(vin < 0.3, 0.2, ideal(10, 0.8)(vin)),  "exactly once"),
    (lambda vin: np.clip(VDD / 2 - 10 * (vin - 0.8), 0.95, VDD), "n1 does not fall through 0.9 V"),
])
def test_odd_transfer_curve_fails(vout, message):
    with pytest.raises(WaveError, match=message):
        latency.trip_point(sweep(vout), VDD)


def test_replica_off_the_sweep_fails():
    curve = sweep(ideal(10, 0.8))
    curve["v(trip_in)"] = curve["v(trip_in)"] + 1e-3
    with pytest.raises(WaveError, match="does not follow the sweep"):
        latency.trip_point(curve, VDD)


@pytest.mark.parametrize("vin, message", [
    (np.arange(0.0, 1.5, 1e-3),         "sweep from 0 to 1.499 V, 0 to 1.8 V expected"),
    (np.arange(0.1, VDD + 0.5e-3, 1e-3), "sweep from 0.1 to 1.8 V"),
    (np.arange(0.0, VDD - 10.5e-3, 1e-3), "sweep from 0 to 1.789 V"),
    (np.arange(0.0, VDD + 5.5e-3, 5e-3), "sweep from 0 to 1.805 V"),
])
def test_short_sweep_fails(vin, message):
    with pytest.raises(WaveError, match=message):
        latency.check_sweep(sweep(ideal(10, 0.8), vin), VDD)


@pytest.mark.parametrize("text, message", [
    (None,                                              "no such wave file"),
    ("time v(trip_in) v(xtrip.n1)\n0 0 1.8\n1 1 0\n",   "does not start with v-sweep"),
    ("v-sweep v(trip_in)\n0 0\n1 1\n",                  "no column v\\(xtrip.n1\\)"),
    ("v-sweep v(trip_in) v(xtrip.n1)\n0 0 1.8\n1 1 x\n", "unparsed line"),
    ("v-sweep v(trip_in) v(xtrip.n1)\n0 0 1.8\n",       "at least 2"),
])
def test_bad_sweep_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "trip.txt").write_text(text)
    with pytest.raises(WaveError, match=message):
        waves.read(tmp_path / "trip.txt", latency.TRIP, scale="v-sweep")


# ------------------------------------------------------------------------------
# Latency of one probe
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.2e-9, 1.3e-9])
def test_threshold_latency(delay):
    wave = pair_wave(probe(0.0), latency=delay)
    assert latency.threshold_latency(wave, V_TRIP, VDD) == pytest.approx(delay * 1e9, abs=1e-6)


def test_threshold_latency_from_the_last_crossing():
    wave = pair_wave(probe(0.0), latency=0.2e-9, dip=True)
    spike = waves.first_spike(wave["time"], wave["v(out)"], VDD)
    falls = [end for _, end in waves.spans(wave["time"], wave["v(xdut.mem)"], V_TRIP) if end < spike]
    assert len(falls) == 2
    assert latency.threshold_latency(wave, V_TRIP, VDD) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("stretch, measured", [(99e-12, 0.2 + 0.5), (101e-12, 0.2)])
def test_threshold_latency_passes_a_runt(stretch, measured):
    """A runt of out 0.5 ns before the spike counts only from 100 ps above 0.9 VDD."""
    wave = pair_wave(probe(0.0), latency=0.7e-9)
    start = waves.PROBE_FIRST + 1e-9 - 0.5e-9 + SLEW * 0.9 / VDD - SLEW * 0.5
    points = [(start, 0.0), (start + SLEW, VDD), (start + SLEW + above(stretch), VDD),
              (start + 2 * SLEW + above(stretch), 0.0)]
    t = np.union1d(wave["time"], [time for time, _ in points])
    wave = {name: np.interp(t, wave["time"], values) for name, values in wave.items()}
    wave["v(out)"] = np.maximum(wave["v(out)"], corners(t, points))
    assert latency.threshold_latency(wave, V_TRIP, VDD) == pytest.approx(measured, abs=2e-3)


def test_silent_probe_has_no_latency():
    assert latency.threshold_latency(pair_wave(probe(0.0, 0)), V_TRIP, VDD) is None


def test_spike_without_a_crossing_fails():
    wave = pair_wave(probe(0.0))
    with pytest.raises(WaveError, match="mem not above 1.9000 V before it"):
        latency.threshold_latency(wave, 1.9, VDD)


# ------------------------------------------------------------------------------
# Inside probes and the worst case
# ------------------------------------------------------------------------------

EDGES = {"pos": 1.23828, "neg": 1.23828}


def test_inside_probes_of_the_record():
    probes = waves.read_probes(CASES / "latency_probes.txt")
    inside = latency.inside_probes(probes, EDGES)
    assert (inside["pos"].index, inside["neg"].index) == (24, 25)


@pytest.mark.parametrize("edges, present", [
    ({"pos": 0.0,   "neg": 0.0},   (False, False)),
    ({"pos": 0.0199, "neg": 0.0201}, (False, False)),
    ({"pos": 0.0203, "neg": 0.5},  (True, True)),
])
def test_inside_probes_near_zero(edges, present):
    probes = [Probe(k + 1, "inside", sign * (edges[side] - 0.02), 1, 1, 0, 1)
              for k, (side, sign) in enumerate(waves.SIDES.items()) if present[k]]
    inside = latency.inside_probes(probes, edges)
    assert tuple(inside[side] is not None for side in waves.SIDES) == present


@pytest.mark.parametrize("probes, message", [
    ([Probe(1, "inside", 1.21828, 1, 1, 0, 1)],                                         "0 inside probes at -1.21828"),
    ([Probe(1, "inside", 1.21828, 1, 1, 0, 1), Probe(2, "inside", -1.22828, 1, 1, 0, 1)], "0 inside probes at -1.21828"),
    ([Probe(1, "inside", 1.21828, 1, 1, 0, 1), Probe(2, "inside", -1.21828, 1, 1, 0, 1),
      Probe(3, "inside", 0.5, 1, 1, 0, 1)],                                              r"inside probes \[3\] at no edge"),
])
def test_inside_probes_off_the_edges_fail(probes, message):
    with pytest.raises(WaveError, match=message):
        latency.inside_probes(probes, EDGES)


@pytest.mark.parametrize("values, expected", [
    ({"zero": 0.20, "pos": 0.30, "neg": 0.25}, (0.30, "pos")),
    ({"zero": 0.30, "pos": 0.20, "neg": 0.25}, (0.30, "zero")),
    ({"zero": 0.20, "pos": 0.25, "neg": 0.30}, (0.30, "neg")),
    ({"zero": 0.25, "pos": 0.30, "neg": 0.30}, (0.30, "pos")),
    ({"zero": 0.20, "pos": None, "neg": 0.30}, None),
    ({"zero": None, "pos": None, "neg": None}, None),
    ({},                                       None),
])
def test_worst_latency(values, expected):
    assert latency.worst(values) == expected


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def latency_folder(folder, **changes):
    curve = waves.read(CASES / "latency_trip.txt", latency.TRIP, scale="v-sweep")
    v_trip, _ = latency.trip_point(curve, VDD)
    pair_folder(folder, "latency_probes.txt", "latency_edges.txt", {"v_trip": v_trip}, **changes)
    (folder / "trip.txt").write_text((CASES / "latency_trip.txt").read_text())
    return folder


def figures(changes={}):
    found = {"v_trip_v": "0.8526", "v_half_v": "0.8487", "latency_zero_ns": "0.2000",
             "latency_pos_ns": "0.2000", "latency_neg_ns": "0.2000", "silent_cases": "0",
             "threshold_to_spike_ns": "0.2000", "sim_s": "110.50"}
    return found | changes


def test_post_script_figures(tmp_path, monkeypatch, capsys):
    latency_folder(tmp_path, **{"25": {"latency": 0.35e-9}, "1": {"latency": 0.3e-9}})
    assert post(latency, tmp_path, monkeypatch, capsys) == figures(
        {"latency_zero_ns": "0.3000", "latency_neg_ns": "0.3500", "threshold_to_spike_ns": "0.3500"})


def test_post_script_with_a_silent_inside_probe(tmp_path, monkeypatch, capsys):
    latency_folder(tmp_path, **{"24": {"spikes": 0}})
    record = (tmp_path / "probes.txt").read_text().replace("24 inside 1.21828 1 1 0 1", "24 inside 1.21828 1 1 0 0")
    (tmp_path / "probes.txt").write_text(record)
    assert post(latency, tmp_path, monkeypatch, capsys) == figures(
        {"latency_pos_ns": "-1.0000", "silent_cases": "1", "threshold_to_spike_ns": "12.0000"})


def test_post_script_with_a_silent_zero(tmp_path, monkeypatch, capsys):
    latency_folder(tmp_path)
    for name, text in (("probes.txt", "1 edge 0 1 1 0 0\n"), ("edges.txt", "edge pos 0\nedge neg 0\n")):
        (tmp_path / name).write_text(text)
    write_wave(tmp_path / "wave_1.txt", pair_wave(probe(0.0, 0)))
    assert post(latency, tmp_path, monkeypatch, capsys) == figures(
        {"latency_zero_ns": "-1.0000", "latency_pos_ns": "-1.0000", "latency_neg_ns": "-1.0000",
         "silent_cases": "3", "threshold_to_spike_ns": "12.0000"})


@pytest.mark.parametrize("name, text, message", [
    ("trip.txt",   None,                          "trip.txt: no such wave file"),
    ("wave_24.txt", None,                         "wave_24.txt: no such wave file"),
    ("edges.txt",  "edge pos 1.23828\n",          "no edge for edge neg"),
    ("probes.txt", "1 edge 0 1 1 0 1\n2 kernel 0.5 1 1 0 1\n", "of role kernel"),
])
def test_post_script_fails_on_a_bad_record(tmp_path, monkeypatch, capsys, name, text, message):
    latency_folder(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveError, match=message):
        post(latency, tmp_path, monkeypatch, capsys)


def test_post_script_fails_on_a_disputed_probe(tmp_path, monkeypatch, capsys):
    latency_folder(tmp_path, **{"25": {"spikes": 0}})
    with pytest.raises(WaveError, match="wave_25.txt: the deck counted 1 spikes, the recount 0"):
        post(latency, tmp_path, monkeypatch, capsys)

# ==============================================================================
# tests/test_kernel.py   pair probe records and the detector kernel bench
# ==============================================================================

import re
import subprocess
import sys

import numpy as np
import pytest

from inilay import waves
from inilay.waves import Probe, WaveError
from support import CASES, ROOT, SLEW, bench_module, deck_counts, trace

kernel = bench_module("kernel")

# Marks the tests that run ngspice on a small deck, well under a second each.
ngspice = pytest.mark.ngspice

VDD     = 1.8
T_FIRST = waves.PROBE_FIRST
T_S     = 30e-12
TAIL    = waves.PROBE_TAIL
GRID    = 20e-12
V_TRIP  = 0.85


def above(stretch, peak=VDD):
    """Plateau that keeps a trapezoid of the support traces above 0.9 VDD for exactly stretch."""
    return stretch - 2 * SLEW * (1 - waves.SPIKE_HIGH * VDD / peak)


# ------------------------------------------------------------------------------
# Synthetic run folders
# ------------------------------------------------------------------------------

def corners(t, points):
    """Piecewise-linear trace through (time, value) points, flat outside them."""
    times, values = zip(*points)
    return np.interp(t, times, values)


def input_points(start, width, vdd=VDD):
    return [(start, 0.0), (start + T_S, vdd), (start + width, vdd), (start + width + T_S, 0.0)]


def spike_points(start, vdd=VDD, plateau=300e-12):
    return [(start, 0.0), (start + SLEW, vdd), (start + SLEW + plateau, vdd), (start + 2 * SLEW + plateau, 0.0)]


def pair_wave(probe, vdd=VDD, spikes=None, latency=0.2e-9, v_trip=V_TRIP, vtau=None, dip=False):
    """A probe as the deck leaves it: its inputs, vtau, and spikes 1 ns apart after the later input.

    mem falls through v_trip latency before out passes 0.9 V on the first spike;
    with dip, it first dips below v_trip and recovers.
    """
    separation = probe.separation * 1e-9
    t_a, t_b = T_FIRST + max(0.0, -separation), T_FIRST + max(0.0, separation)
    end = T_FIRST + abs(separation) + TAIL
    later = max(t_a, t_b)
    count = probe.count if spikes is None else spikes
    starts = [later + 1e-9 + k * 1e-9 for k in range(count)]

    out = [point for start in starts for point in spike_points(start, vdd)]
    if starts:
        crossing = starts[0] + SLEW * 0.9 / vdd
        fall = min(later + 0.2e-9, crossing - latency - 0.2e-9)
        mem = [(fall, vdd), (crossing - latency, v_trip), (crossing, v_trip - 0.3),
               (crossing + 0.3e-9, vdd)]
        if dip:
            mem[:1] = [(later + 0.1e-9, vdd), (later + 0.3e-9, v_trip - 0.05), (later + 0.5e-9, vdd)]
    else:
        mem = [(later + 0.2e-9, vdd), (later + 1e-9, 1.2), (later + 3e-9, vdd)]

    points = [(0.0, 0.0), *input_points(t_a, probe.width_a * 1e-9, vdd), (end, 0.0)]
    pointed = [*points, *input_points(t_b, probe.width_b * 1e-9, vdd), *out, *mem]
    t = np.unique(np.concatenate([np.arange(0.0, end, GRID), [time for time, _ in pointed], [end]]))
    t = t[t <= end]
    return {
        "time":        t,
        "v(out)":      corners(t, [(0.0, 0.0), *out, (end, 0.0)]),
        "v(ina)":      corners(t, points),
        "v(inb)":      corners(t, [(0.0, 0.0), *input_points(t_b, probe.width_b * 1e-9, vdd), (end, 0.0)]),
        "v(xdut.mem)": corners(t, [(0.0, vdd), *mem, (end, vdd)]),
        "v(vtau)":     np.full(t.size, vdd / 2 + probe.dvtau if vtau is None else vtau),
        "v(xdut.pa)":  np.full(t.size, vdd),
        "v(xdut.pb)":  np.full(t.size, vdd),
    }


def write_wave(path, wave):
    names = ["time", *waves.PAIR_COLUMNS]
    np.savetxt(path, np.column_stack([wave[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")


def pair_folder(folder, probes_name, edges_name, common={}, **changes):
    """A run folder for a case record, each wave to its probe.

    common holds pair_wave options for every wave, and changes those for one
    probe, by its index.
    """
    (folder / "probes.txt").write_text((CASES / probes_name).read_text())
    (folder / "edges.txt").write_text((CASES / edges_name).read_text())
    (folder / "clock.txt").write_text("100.00\n210.50\n")
    for probe in waves.read_probes(folder / "probes.txt"):
        options = common | changes.get(str(probe.index), {})
        write_wave(folder / f"wave_{probe.index}.txt", pair_wave(probe, **options))
    return folder


def probe(separation, count=1, role="kernel", width=1.0, dvtau=0.0, index=1):
    return Probe(index, role, separation, width, width, dvtau, count)


def post(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    module.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------------------
# Probe record
# ------------------------------------------------------------------------------

def test_probes_are_read():
    probes = waves.read_probes(CASES / "kernel_probes.txt")
    assert len(probes) == 26
    assert probes[2] == Probe(3, "narrow", 0.0, 0.3, 0.3, 0.0, 1)
    assert probes[-1] == Probe(26, "kernel", -1.23145, 1.0, 1.0, 0.0, 1)


@pytest.mark.parametrize("line, message", [
    ("2 kernel 0.5 1 1 0",         "unparsed probe"),
    ("2 kernel 0.5 1 1 0 1 1",     "unparsed probe"),
    ("x kernel 0.5 1 1 0 1",       "unparsed probe"),
    ("2 kernel2 0.5 1 1 0 1",      "unparsed probe"),
    ("3 kernel 0.5 1 1 0 1",       "probe 3 where probe 2 belongs"),
    ("2 kernel 0.5 1 1 0 1.5",     "no count"),
    ("2 kernel 0.5 1 1 0 -1",      "no count"),
    ("2 kernel 0.5n 1 1 0 1",      "not a number"),
    ("2 kernel nan 1 1 0 1",       "not a finite number"),
])
def test_bad_probe_line_fails(tmp_path, line, message):
    (tmp_path / "probes.txt").write_text(f"1 kernel 0 1 1 0 1\n{line}\n")
    with pytest.raises(WaveError, match=message):
        waves.read_probes(tmp_path / "probes.txt")


def test_missing_or_empty_probe_record_fails(tmp_path):
    with pytest.raises(WaveError, match="no such probe record"):
        waves.read_probes(tmp_path / "probes.txt")
    (tmp_path / "probes.txt").write_text("")
    with pytest.raises(WaveError, match="no probes"):
        waves.read_probes(tmp_path / "probes.txt")


def test_edges_are_read():
    assert waves.read_edges(CASES / "kernel_edges.txt", ["kernel"]) == {
        ("kernel", "pos"): 1.23828, ("kernel", "neg"): 1.23828}


@pytest.mark.parametrize("text, message", [
    ("kernel pos 1.23828\n",                       "no edge for kernel neg"),
    ("kernel pos 1.2\nkernel pos 1.2\nkernel neg 1.2\n", "unparsed edge"),
    ("kernel pos 1.2\nkernel neg 1.2\nlo pos 1.2\n",     "unparsed edge"),
    ("kernel pos 1.2\nkernel mid 1.2\n",           "unparsed edge"),
    ("kernel pos 1.2\nkernel neg\n",               "unparsed edge"),
    ("kernel pos 1.2\nkernel neg 1.2ns\n",         "not a number"),
])
def test_bad_edge_record_fails(tmp_path, text, message):
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(WaveError, match=message):
        waves.read_edges(tmp_path / "edges.txt", ["kernel"])


def test_missing_edge_record_fails(tmp_path):
    with pytest.raises(WaveError, match="no such edge record"):
        waves.read_edges(tmp_path / "edges.txt", ["kernel"])


# ------------------------------------------------------------------------------
# Edge search bookkeeping
# ------------------------------------------------------------------------------

def test_search_edges_of_the_record():
    probes = waves.read_probes(CASES / "kernel_probes.txt")
    found = waves.read_edges(CASES / "kernel_edges.txt", ["kernel"])
    assert waves.search_edges(probes, "kernel", found) == {"pos": 1.23828, "neg": 1.23828}
    assert waves.bracket([p for p in probes if p.role == "kernel"], -1) == (1.23145, 1.23828)


def test_near_probes_stay_out_of_the_search():
    probes = [probe(0.0), probe(0.25, 0, role="near"), probe(0.5, 0), probe(0.3, 1), probe(0.31, 1)]
    assert waves.bracket([p for p in probes if p.role == "kernel"], 1) == (0.31, 0.5)


@pytest.mark.parametrize("low, high, expected", [
    (1.0,   1.0099, 1.0099),
    (1.0,   1.0100, 1.0100),
    (None,  0.0,    0.0),
    (16.0,  None,   16.0),
])
def test_edge_of_a_closed_bracket(low, high, expected):
    assert waves.kernel_edge(low, high) == expected


@pytest.mark.parametrize("low, high, message", [
    (1.0,     1.0102, "wider than 10 ps"),
    (None,    1.0,    "wider than 10 ps"),
    (15.9999, None,   "short of 16 ns"),
    (8.0,     None,   "short of 16 ns"),
    (None,    None,   "short of 16 ns"),
])
def test_open_bracket_fails(low, high, message):
    with pytest.raises(WaveError, match=message):
        waves.kernel_edge(low, high)


def test_firing_beyond_silence_fails():
    probes = [probe(0.0), probe(0.5, 0), probe(4.0, 1)]
    with pytest.raises(WaveError, match="fires at 4 ns beyond a silent probe at 0.5 ns"):
        waves.bracket(probes, 1)


def test_silent_zero_closes_both_sides():
    probes = [probe(0.0, 0)]
    found = {("kernel", "pos"): 0.0, ("kernel", "neg"): 0.0}
    assert waves.search_edges(probes, "kernel", found) == {"pos": 0.0, "neg": 0.0}


def test_search_to_the_bound():
    probes = [probe(0.0), probe(0.5), probe(4.0), probe(8.0), probe(16.0), probe(-0.5, 0), probe(-0.25, 0),
              *[probe(-0.25 + 0.5 ** k / 4, 1) for k in range(1, 7)]]
    found = {("kernel", "pos"): 16.0, ("kernel", "neg"): 0.25}
    assert waves.search_edges(probes, "kernel", found) == {"pos": 16.0, "neg": 0.25}


def test_edge_off_the_deck_fails():
    probes = waves.read_probes(CASES / "kernel_probes.txt")
    found = {("kernel", "pos"): 1.23828, ("kernel", "neg"): 1.23145}
    with pytest.raises(WaveError, match="kernel neg: the probes close at 1.23828 ns, the deck gave 1.23145 ns"):
        waves.search_edges(probes, "kernel", found)


def test_open_search_names_its_side():
    probes = [probe(0.0), probe(0.5), probe(4.0, 0), probe(-0.5), probe(-4.0, 0), probe(-2.25, 0)]
    found = {("kernel", "pos"): 4.0, ("kernel", "neg"): 2.25}
    with pytest.raises(WaveError, match="kernel pos: bracket 0.5 to 4.0 ns is wider than 10 ps"):
        waves.search_edges(probes, "kernel", found)


# ------------------------------------------------------------------------------
# Spike counting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stretch, count", [(99e-12, 0), (101e-12, 1)])
def test_spike_width_limit(stretch, count):
    t, v = trace((1e-9, above(stretch), VDD))
    assert waves.spikes(t, v, VDD) == count
    assert (waves.first_spike(t, v, VDD) is None) == (count == 0)


def test_first_spike_passes_a_runt():
    t, v = trace((0.5e-9, above(99e-12), VDD), (1.2e-9, above(101e-12), VDD))
    assert waves.first_spike(t, v, VDD) == pytest.approx(1.2e-9 + SLEW * 0.9, abs=1e-15)
    assert waves.first_spike(t, v, VDD, 1.3e-9) is None


def deck_counting():
    """The settings of benches/pair_setup.ctl and the lines of benches/spike_count.ctl."""
    setup = (ROOT / "benches" / "pair_setup.ctl").read_text().splitlines()
    settings = [line.strip() for line in setup if re.match(r"\s*let (level_high|level_low|window)\s*=", line)]
    lines = (ROOT / "benches" / "spike_count.ctl").read_text().splitlines()
    assert len(settings) == 3
    return settings, [line.strip() for line in lines if line.strip() and not line.startswith("*")]


def deck_count(tmp_path, pulses, vdd=VDD):
    """The deck's count of trapezoids (start, plateau, peak[, floor]); one that starts at 0 is high from there.

    A trapezoid with a floor falls back only to it, and stays there up to the next one.
    """
    points = []
    for start, plateau, peak, *floor in pulses:
        base = floor[0] if floor else 0.0
        ramp = [(start + SLEW, peak)] if start == 0 else [(start, points[-1][1] if points else 0.0),
                                                           (start + SLEW, peak)]
        points += [*ramp, (start + SLEW + plateau, peak), (start + 2 * SLEW + plateau, base)]
    text = [f"{time:.6e} {value}" for time, value in points]
    text.insert(0, f"0 {pulses[0][2] if pulses[0][0] == 0 else 0}")
    settings, counting = deck_counting()
    deck = ["spike count", f".csparam vsupply = {vdd}", f"vout out 0 pwl({' '.join(text)})", "rout out 0 1k",
            ".control", "set num_threads=1", *settings, "let count = -1", "let fired = -1", "tran 2p 3n 0 5p",
            *counting, "print count", "print fired", ".endc", ".end"]
    return deck_counts(tmp_path, deck)


# The deck counts on its 2 ps grid, so the width cases stand 2.5 ps past the limit.
@ngspice
@pytest.mark.parametrize("pulses, count", [
    ([(1e-9, above(99.5e-12), VDD)],                                    0),
    ([(1e-9, above(102.5e-12), VDD)],                                   1),
    ([(1e-9, 300e-12, 1.619)],                                          0),
    ([(1e-9, 300e-12, 1.621)],                                          1),
    ([(0.5e-9, 200e-12, VDD), (1.5e-9, 200e-12, VDD)],                  2),
    ([(0.5e-9, 200e-12, VDD), (1.0e-9, above(60e-12), VDD), (1.8e-9, 200e-12, VDD)], 2),
    ([(0.0, 400e-12, VDD)],                                             1),
    ([(1e-9, 300e-12, VDD, 0.181)],                                     0),
    ([(1e-9, 300e-12, VDD, 0.179)],                                     1),
    ([(0.5e-9, 200e-12, VDD, 0.5), (1.0e-9, 200e-12, VDD)],             1),
    ([(0.5e-9, 200e-12, VDD, 0.5), (1.0e-9, 200e-12, VDD), (2.0e-9, 200e-12, VDD)], 2),
    ([(2.7e-9, 400e-12, VDD)],                                          0),
])
def test_deck_count(tmp_path, pulses, count):
    assert deck_count(tmp_path, pulses) == {"count": count, "fired": float(count > 0)}
    t, v = trace(*[pulse[:3] for pulse in pulses], end=3e-9)
    if all(len(pulse) == 3 for pulse in pulses) and pulses[-1][0] < 2.5e-9:
        assert waves.spikes(t, v, VDD) == count


@ngspice
@pytest.mark.parametrize("vdd, peak, count", [(1.6, 1.439, 0), (1.6, 1.441, 1), (1.95, 1.754, 0), (1.95, 1.756, 1)])
def test_deck_level_follows_the_supply(tmp_path, vdd, peak, count):
    assert deck_count(tmp_path, [(1e-9, 300e-12, peak)], vdd)["count"] == count


# ------------------------------------------------------------------------------
# Inputs and recount of a probe
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("separation", [1.26562, -1.23145, 0.0, 16.0])
def test_probe_wave_passes(tmp_path, separation):
    case = probe(separation)
    write_wave(tmp_path / "wave_1.txt", pair_wave(case))
    wave = waves.check_probe(tmp_path, case, VDD)
    assert waves.first_spike(wave["time"], wave["v(out)"], VDD) is not None


@pytest.mark.parametrize("recorded, message", [
    (probe(1.26762),                   "runs from 0.0000 to 6.7656 ns, not from 0 to 6.7676 ns"),
    (probe(-1.26562),                  "B rose 1.2656 ns after A"),
    (probe(1.26562, width=0.998),      "A pulse 1000.0 ps wide, not 998 ps"),
    (probe(1.26562, dvtau=0.1),        "vtau is not 1 V"),
    (probe(1.26562, count=0),          "the deck counted 0 spikes, the recount 1"),
    (probe(1.26562, count=2),          "the deck counted 2 spikes, the recount 1"),
])
def test_probe_wave_off_the_record_fails(tmp_path, recorded, message):
    write_wave(tmp_path / "wave_1.txt", pair_wave(probe(1.26562)))
    with pytest.raises(WaveError, match=message):
        waves.check_probe(tmp_path, recorded, VDD)


def test_narrow_input_off_its_width_fails(tmp_path):
    wave = pair_wave(Probe(1, "narrow", 0.0, 0.3, 0.302, 0.0, 1))
    write_wave(tmp_path / "wave_1.txt", wave)
    with pytest.raises(WaveError, match="B pulse 302.0 ps wide, not 300 ps"):
        waves.check_probe(tmp_path, Probe(1, "narrow", 0.0, 0.3, 0.3, 0.0, 1), VDD)


def test_second_input_pulse_fails():
    wave = pair_wave(probe(0.5))
    wave["v(inb)"] = np.maximum(wave["v(inb)"], corners(wave["time"], input_points(3.5e-9, 1e-9)))
    with pytest.raises(WaveError, match="1 pulses on A and 2 on B"):
        waves.check_inputs("case", wave, 0.5, VDD, 1.0, 1.0)


def test_missing_probe_wave_fails(tmp_path):
    with pytest.raises(WaveError, match="wave_1.txt: no such wave file"):
        waves.check_probe(tmp_path, probe(0.5), VDD)


def test_wave_without_a_column_fails(tmp_path):
    wave = pair_wave(probe(0.5))
    np.savetxt(tmp_path / "wave_1.txt", np.column_stack([wave["time"], wave["v(out)"]]),
               header="time v(out)", comments="")
    with pytest.raises(WaveError, match="no column v\\(ina\\)"):
        waves.check_probe(tmp_path, probe(0.5), VDD)


# ------------------------------------------------------------------------------
# Near pairs and latency
# ------------------------------------------------------------------------------

def case_probes(**counts):
    """The case record with the spike counts of some probes (by index) replaced."""
    return [p._replace(count=counts.get(f"p{p.index}", p.count))
            for p in waves.read_probes(CASES / "kernel_probes.txt")]


def test_near_counts_of_the_record():
    counts = kernel.near_counts(case_probes())
    assert counts == {("kernel", -0.5): 1, ("near", -0.25): 1, ("kernel", 0.0): 1, ("near", 0.25): 1,
                      ("kernel", 0.5): 1, ("narrow", 0.0): 1}
    assert kernel.fires_near(counts) == 1


@pytest.mark.parametrize("changed", [{"p2": 2}, {"p2": 0}, {"p3": 0}, {"p3": 2}, {"p16": 2}, {"p5": 3}])
def test_near_pair_off_one_spike(changed):
    assert kernel.fires_near(kernel.near_counts(case_probes(**changed))) == 0


def test_silent_zero_leaves_the_wide_near_pairs_out():
    probes = [probe(-0.25, 1, role="near"), probe(0.25, 1, role="near"), probe(0.0, 1, role="narrow"),
              probe(0.0, 0)]
    counts = kernel.near_counts(probes)
    assert counts[("kernel", 0.5)] is None and counts[("kernel", -0.5)] is None
    assert kernel.fires_near(counts) == 0


@pytest.mark.parametrize("dropped, message", [
    (2,  "0 near probes at 0.25 ns"),
    (3,  "0 narrow probes at 0 ns"),
    (5,  "0 kernel probes at 0.5 ns"),
    (4,  "0 kernel probes at 0 ns"),
])
def test_missing_near_pair_fails(dropped, message):
    probes = [p for p in case_probes() if p.index != dropped]
    with pytest.raises(WaveError, match=message):
        kernel.near_counts(probes)


@pytest.mark.parametrize("change, message", [
    ({"role": "edge"},                      "of role edge"),
    ({"dvtau": 0.1},                        "one expected"),
    ({"width_a": 0.25},                     "narrow probe 3 at 0.25 and 0.3 ns"),
])
def test_narrow_record_off_fails(change, message):
    probes = case_probes()
    probes[2] = probes[2]._replace(**change)
    with pytest.raises(WaveError, match=message):
        kernel.check_record(probes)


def test_mixed_widths_fail():
    probes = case_probes()
    probes[7] = probes[7]._replace(width_b=0.9)
    with pytest.raises(WaveError, match="one width expected"):
        kernel.check_record(probes)


# A passes half the supply halfway up its 30 ps edge, and out passes 0.9 VDD
# nine tenths of the way up its 20 ps edge 1 ns later.
IO_LATENCY = 1.0 + (0.9 * SLEW - T_S / 2) * 1e9


def test_io_latency():
    assert kernel.io_latency(pair_wave(probe(0.0)), VDD) == pytest.approx(IO_LATENCY, abs=1e-6)
    assert kernel.io_latency(pair_wave(probe(0.0, 0)), VDD) is None


def test_io_latency_passes_a_spike_before_the_inputs():
    wave = pair_wave(probe(0.0))
    wave["v(out)"] = np.maximum(wave["v(out)"], corners(wave["time"], spike_points(3e-9)))
    assert kernel.io_latency(wave, VDD) == pytest.approx(IO_LATENCY, abs=1e-6)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_script_figures(tmp_path, monkeypatch, capsys):
    pair_folder(tmp_path, "kernel_probes.txt", "kernel_edges.txt")
    assert post(kernel, tmp_path, monkeypatch, capsys) == {
        "fires_near_min": "1", "edge_pos_ns": "1.2383", "edge_neg_ns": "1.2383",
        "io_latency_ns": "1.0030", "sim_s": "110.50"}


def test_post_script_with_a_double_spike(tmp_path, monkeypatch, capsys):
    pair_folder(tmp_path, "kernel_probes.txt", "kernel_edges.txt", **{"2": {"spikes": 2}})
    (tmp_path / "probes.txt").write_text((tmp_path / "probes.txt").read_text()
                                         .replace("2 near 0.25 1 1 0 1", "2 near 0.25 1 1 0 2"))
    assert post(kernel, tmp_path, monkeypatch, capsys)["fires_near_min"] == "0"


def test_post_script_with_a_silent_zero(tmp_path, monkeypatch, capsys):
    record = "1 near -0.25 1 1 0 1\n2 near 0.25 1 1 0 1\n3 narrow 0 0.3 0.3 0 1\n4 kernel 0 1 1 0 0\n"
    for name, text in (("probes.txt", record), ("edges.txt", "kernel pos 0\nkernel neg 0\n"),
                       ("clock.txt", "1\n2\n")):
        (tmp_path / name).write_text(text)
    for case in waves.read_probes(tmp_path / "probes.txt"):
        write_wave(tmp_path / f"wave_{case.index}.txt", pair_wave(case))
    assert post(kernel, tmp_path, monkeypatch, capsys) == {
        "fires_near_min": "0", "edge_pos_ns": "0.0000", "edge_neg_ns": "0.0000",
        "io_latency_ns": "-1.0000", "sim_s": "1.00"}


@pytest.mark.parametrize("change, message", [
    ({"7": {"spikes": 1}},              "wave_7.txt: the deck counted 0 spikes, the recount 1"),
    ({"12": {"vtau": 0.95}},            "wave_12.txt: vtau is not 0.9 V"),
])
def test_post_script_fails_on_a_disputed_probe(tmp_path, monkeypatch, capsys, change, message):
    pair_folder(tmp_path, "kernel_probes.txt", "kernel_edges.txt", **change)
    with pytest.raises(WaveError, match=message):
        post(kernel, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name, text, message", [
    ("wave_9.txt",  None,                    "wave_9.txt: no such wave file"),
    ("edges.txt",   "kernel pos 1.23828\n",  "no edge for kernel neg"),
    ("edges.txt",   "kernel pos 1.23828\nkernel neg 1.22461\n", "the deck gave 1.22461 ns"),
    ("clock.txt",   "100.00\n",              "1 stamps, 2 expected"),
    ("probes.txt",  "1 near -0.25 1 1 0 1\n2 near 0.25 1 1 0\n", "unparsed probe"),
])
def test_post_script_fails_on_a_bad_record(tmp_path, monkeypatch, capsys, name, text, message):
    pair_folder(tmp_path, "kernel_probes.txt", "kernel_edges.txt")
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveError, match=message):
        post(kernel, tmp_path, monkeypatch, capsys)


def test_post_script_exits_with_its_message(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kernel.py")], capture_output=True,
                          text=True, cwd=ROOT, timeout=60,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == f"kernel: {tmp_path / 'probes.txt'}: no such probe record"


# ------------------------------------------------------------------------------
# The deck's search, run by ngspice with a stand-in for the detector
# ------------------------------------------------------------------------------

# Fires below the true edge of its side, in place of a transient.
STAND_IN = """\
let probes = probes + 1
let count  = 0
if sign gt 0 and sep lt true_pos
  let count = 1
end
if sign lt 0 and sep lt true_neg
  let count = 1
end
let fired  = count gt 0
let sep_ns = sign * sep * 1e9
echo "$&probes {$role} $&sep_ns 1 1 0 $&count" >> probes.txt
"""


def deck_search(tmp_path, true_pos, true_neg):
    """Edges and record of benches/edge_search.ctl over a kernel with the given true edges (ns)."""
    for name in ("pair_setup.ctl", "edge_search.ctl"):
        (tmp_path / name).write_text((ROOT / "benches" / name).read_text())
    (tmp_path / "pair_probe.ctl").write_text(STAND_IN)
    deck = ["search stand-in", "r1 a 0 1k", "i1 0 a 1m", ".csparam t_first = 7n", ".csparam t_w = 1n",
            ".csparam vsupply = 1.8",
            ".csparam dvtau = 0", ".control", "set num_threads=1", ".include pair_setup.ctl",
            f"let true_pos = {true_pos}n", f"let true_neg = {true_neg}n", "set role = kernel",
            ".include edge_search.ctl", "print edge_pos", "print edge_neg", "op", ".endc", ".end"]
    (tmp_path / "search.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "search.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = dict(re.findall(r"(?m)^(edge_pos|edge_neg) = (\S+)$", done.stdout))
    failed = re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr)
    assert done.returncode == 0 and not failed and len(found) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    probes = waves.read_probes(tmp_path / "probes.txt")
    edges = waves.search_edges(probes, "kernel", waves.read_edges(tmp_path / "edges.txt", ["kernel"]))
    assert edges == pytest.approx({side: float(found[f"edge_{side}"]) * 1e9 for side in waves.SIDES}, abs=1e-4)
    return edges, probes


@ngspice
@pytest.mark.parametrize("true_pos, true_neg", [
    (1.2345, 1.2345),
    (0.3,    2.2),
    (5.5,    0.51),
    (0.012,  3.99),
    (9.0,    15.9),
])
def test_deck_search_closes_within_10_ps(tmp_path, true_pos, true_neg):
    edges, _ = deck_search(tmp_path, true_pos, true_neg)
    for side, true in (("pos", true_pos), ("neg", true_neg)):
        assert true <= edges[side] <= true + waves.RESOLUTION


@ngspice
def test_deck_search_stops_at_the_bound(tmp_path):
    edges, probes = deck_search(tmp_path, 20.0, 1.0)
    assert edges == pytest.approx({"pos": 16.0, "neg": 1.0}, abs=waves.RESOLUTION)
    assert [p.separation for p in probes[:5]] == [0.0, 0.5, 4.0, 8.0, 16.0]


@ngspice
def test_deck_search_of_a_silent_zero(tmp_path):
    edges, probes = deck_search(tmp_path, 0.0, 0.0)
    assert edges == {"pos": 0.0, "neg": 0.0}
    assert len(probes) == 1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["kernel", "latency", "tuning"])
def test_deck_includes_and_threads(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    assert not deck[0].startswith((".", "*=")) and deck[1].startswith("* ====")
    includes = [line.split()[1] for line in deck if line.startswith(".include")]
    assert includes[0] == "detector.spice" and "pair_setup.ctl" in includes
    assert all((ROOT / "benches" / include).is_file() for include in includes)
    assert "set num_threads=1" in deck


def deck_value(name, vector):
    """The value that a let in a bench file gives a vector, in SI units."""
    text = (ROOT / "benches" / name).read_text()
    found = re.findall(rf"(?m)^\s*let {vector}\s*=\s*([\d.]+)([pn]?)\s*$", text)
    assert len(found) == 1, f"{name}: {len(found)} lets of {vector}"
    value, scale = found[0]
    return float(value) * {"": 1.0, "n": 1e-9, "p": 1e-12}[scale]


def test_deck_and_post_scripts_agree():
    setup = (ROOT / "benches" / "pair_setup.ctl").read_text()
    assert re.search(rf"(?m)^let level_high = {waves.SPIKE_HIGH} \* vsupply$", setup)
    assert re.search(rf"(?m)^let level_low  = {waves.SPIKE_LOW} \* vsupply$", setup)
    assert ".csparam vsupply = {vdd}" in (ROOT / "benches" / "detector.spice").read_text()
    assert ".include spike_count.ctl" in (ROOT / "benches" / "pair_probe.ctl").read_text()
    assert deck_value("pair_setup.ctl", "window") * 2e-12 == pytest.approx(waves.SPIKE_WIDTH)
    assert deck_value("pair_setup.ctl", "resolution") == pytest.approx(waves.RESOLUTION * 1e-9)
    assert deck_value("pair_setup.ctl", "bound") == pytest.approx(waves.BOUND * 1e-9)
    assert deck_value("kernel.sp", "width_a") == pytest.approx(kernel.NARROW_WIDTH * 1e-9)
    assert deck_value("latency.sp", "inside") == pytest.approx(bench_module("latency").INSIDE * 1e-9)
    assert "tran $&t_grid $&t_stop 0 $&t_max" in (ROOT / "benches" / "pair_probe.ctl").read_text()
    assert deck_value("pair_setup.ctl", "t_grid") == pytest.approx(2e-12)
    assert deck_value("pair_setup.ctl", "t_tail") == pytest.approx(waves.PROBE_TAIL)
    assert re.search(r"(?m)^\.param .*\brst_held=0 t_first=(\S+) ", (ROOT / "benches" / "detector.spice").read_text())[1] \
        == f"{waves.PROBE_FIRST * 1e9:g}n"


# A stretch within 4 ps of 100 ps may go either way on the deck's 2 ps grid;
# outside that band the deck must agree with the recount.
@pytest.mark.parametrize("stretch, recorded, passes", [
    (101.8e-12, 0, True),
    (101.8e-12, 1, True),
    (98.2e-12,  1, True),
    (104.5e-12, 0, False),
    (95.5e-12,  1, False),
])
def test_recount_allows_the_deck_grid(tmp_path, stretch, recorded, passes):
    wave = pair_wave(probe(0.0))
    start = T_FIRST + 1e-9
    points = [(start, 0.0), (start + SLEW, VDD), (start + SLEW + above(stretch), VDD),
              (start + 2 * SLEW + above(stretch), 0.0)]
    t = np.union1d(wave["time"], [time for time, _ in points])
    wave = {name: np.interp(t, wave["time"], values) for name, values in wave.items()}
    wave["v(out)"] = corners(t, points)
    write_wave(tmp_path / "wave_1.txt", wave)
    if passes:
        waves.check_probe(tmp_path, probe(0.0, recorded), VDD)
    else:
        with pytest.raises(WaveError, match=f"the deck counted {recorded} spikes, the recount {1 - recorded}"):
            waves.check_probe(tmp_path, probe(0.0, recorded), VDD)


# ------------------------------------------------------------------------------
# Probe stop after the membrane's peak
# ------------------------------------------------------------------------------

def settling(low_at, back, end=6e-9, later=1e-9, rest=1.8, low=0.6):
    """mem falling from rest after later to its lowest at low_at, then back by a fraction of the fall."""
    t = np.linspace(0.0, end, 6001)
    points = [(0.0, rest), (later, rest), (low_at, low), (end, low + back * (rest - low))]
    return t, corners(t, points)


@pytest.mark.parametrize("low_at, passes", [(4.99e-9, True), (5.01e-9, False)])
def test_membrane_lowest_just_inside_the_settling_time(low_at, passes):
    t, mem = settling(low_at, 0.9)
    if passes:
        waves.check_settled("case", t, mem, 1e-9)
    else:
        with pytest.raises(WaveError, match="membrane is lowest 0.990 ns before the end"):
            waves.check_settled("case", t, mem, 1e-9)


@pytest.mark.parametrize("back, passes", [(0.51, True), (0.49, False)])
def test_membrane_just_past_half_way_back(back, passes):
    t, mem = settling(3e-9, back)
    if passes:
        waves.check_settled("case", t, mem, 1e-9)
    else:
        with pytest.raises(WaveError, match="back 49% of the way to rest"):
            waves.check_settled("case", t, mem, 1e-9)


def test_membrane_cut_before_the_later_input_fails():
    t, mem = settling(3e-9, 0.9)
    with pytest.raises(WaveError, match="ends before the later input"):
        waves.check_settled("case", t, mem, 7e-9)


def test_probe_cut_at_the_membrane_peak_fails(tmp_path):
    wave = pair_wave(probe(0.5, 0))
    t = wave["time"]
    wave["v(xdut.mem)"] = corners(t, [(0.0, VDD), (T_FIRST + 0.5e-9, VDD), (t[-1], 1.0)])
    write_wave(tmp_path / "wave_1.txt", wave)
    with pytest.raises(WaveError, match="membrane is lowest 0.000 ns before the end"):
        waves.check_probe(tmp_path, probe(0.5, 0), VDD)


@pytest.mark.parametrize("column, start, passes, message", [
    ("v(out)",     0.179, True,  None),
    ("v(out)",     0.181, False, "v(out) starts at 0.1810 V, not at rest below 0.1800 V"),
    ("v(xdut.pa)", 1.621, True,  None),
    ("v(xdut.pa)", 1.619, False, r"v\(xdut.pa\) starts at 1.6190 V, not at rest above 1.6200 V"),
    ("v(xdut.pb)", 1.245, False, r"v\(xdut.pb\) starts at 1.2450 V, not at rest above 1.6200 V"),
    ("v(xdut.mem)", 1.621, True, None),
    ("v(xdut.mem)", 0.885, False, r"v\(xdut.mem\) starts at 0.8850 V, not at rest above 1.6200 V"),
])
def test_probe_must_start_at_rest(tmp_path, column, start, passes, message):
    """A latch left at its balance by the operating point drives pa or pb from the start."""
    wave = pair_wave(probe(0.5))
    wave[column] = np.where(wave["time"] < 0.2e-9, start, wave[column])
    write_wave(tmp_path / "wave_1.txt", wave)
    if passes:
        waves.check_probe(tmp_path, probe(0.5), VDD)
    else:
        with pytest.raises(WaveError, match=message.replace("(", r"\(").replace(")", r"\)") if column == "v(out)" else message):
            waves.check_probe(tmp_path, probe(0.5), VDD)

# ==============================================================================
# tests/test_celledge.py   search checks and summary of the edge bench
# ==============================================================================

import re
import statistics

import numpy as np
import pytest

from inilay import waves
from inilay.waves import WaveError
from support import CASES, ROOT, SLEW, STEP, bench_module, deck_counts, trace

celledge = bench_module("celledge")

VDD = 1.8


# ------------------------------------------------------------------------------
# Spike count: the deck's shared fragment and the post script's recount
# ------------------------------------------------------------------------------

def spike(start, held, peak=1.0, floor=0.0):
    """Corners (time, fraction of VDD) of a spike above 0.9 VDD for held that falls back to floor."""
    rise = SLEW * (peak - waves.SPIKE_HIGH) / peak
    fall = SLEW * (peak - waves.SPIKE_HIGH) / (peak - floor)
    plateau = held - rise - fall
    return [(start, 0.0), (start + SLEW, peak), (start + SLEW + plateau, peak), (start + 2 * SLEW + plateau, floor)]


def joined(dip):
    """Two 200 ps stretches at VDD with a 100 ps dip to dip (fraction of VDD) between them."""
    first = spike(0.5e-9, 200e-12, floor=dip)
    end = first[-1][0] + 100e-12
    return first + [(end, dip), (end + SLEW, 1.0), (end + SLEW + 200e-12, 1.0), (end + 2 * SLEW + 200e-12, 0.0)]


# The deck counts on its 2 ps grid, so the width cases stand 2.5 ps past the limit.
SHAPES = {
    "short of 100 ps":         (spike(1e-9, 99.5e-12),              0),
    "past 100 ps":             (spike(1e-9, 102.5e-12),             1),
    "under 0.9 VDD":           (spike(1e-9, 300e-12, peak=0.899),   0),
    "over 0.9 VDD":            (spike(1e-9, 300e-12, peak=0.901),   1),
    "back above 0.1 VDD":      (spike(1e-9, 300e-12, floor=0.101),  0),
    "back below 0.1 VDD":      (spike(1e-9, 300e-12, floor=0.099),  1),
    "dip above 0.1 VDD":       (joined(0.101),                      1),
    "dip below 0.1 VDD":       (joined(0.099),                      2),
}


def shape_wave(corners, t):
    times, levels = zip(*corners)
    return VDD * np.interp(t, times, levels, left=levels[0], right=levels[-1])


def deck_settings():
    """The lines of benches/celledge.sp that set the supply, levels and window, and its count fragment."""
    lines = [line.strip() for line in (ROOT / "benches" / "celledge.sp").read_text().splitlines()]
    wanted = r"\.csparam vsupply\s*=.*|let (level_high|level_low|window)\s*=.*"
    settings = [line for line in lines if re.fullmatch(wanted, line)]
    assert len(settings) == 4, settings
    assert lines.count(".include spike_count.ctl") == 1
    return settings


def deck_count(tmp_path, corners):
    points = " ".join(f"{time:.6e} {level * VDD:.6f}" for time, level in [(0.0, 0.0), *corners])
    settings = deck_settings()
    deck = ["spike count", f".param vdd={VDD}", f"vout out 0 pwl({points})", "rout out 0 1k",
            *[line for line in settings if line.startswith(".csparam")], ".control", "set num_threads=1",
            *[line for line in settings if line.startswith("let")], "let count = -1", "let fired = -1",
            "tran 2p 3n 0 5p", f".include {ROOT / 'benches' / 'spike_count.ctl'}", "destroy all",
            "print count", "print fired", ".endc", ".end"]
    return deck_counts(tmp_path, deck)


@pytest.mark.ngspice
@pytest.mark.parametrize("shape", SHAPES)
def test_deck_count(tmp_path, shape):
    corners, count = SHAPES[shape]
    assert deck_count(tmp_path, corners) == {"count": count, "fired": float(count > 0)}


@pytest.mark.parametrize("shape", SHAPES)
def test_post_script_recount(shape):
    corners, count = SHAPES[shape]
    wave = probe_wave(1.0, False)
    wave["v(out)"] = shape_wave([(time + 10e-9, level) for time, level in corners], wave["time"])
    least, most = waves.spike_count_range(wave["time"], wave["v(out)"], VDD)
    assert least <= count <= most
    celledge.check_wave("case", wave, 1.0, count, VDD, 0.15e-9)
    with pytest.raises(WaveError, match=f"the deck counted {most + 1} spikes at 1 ns, the recount"):
        celledge.check_wave("case", wave, 1.0, most + 1, VDD, 0.15e-9)


def test_deck_counts_no_spike_of_its_own():
    text = (ROOT / "benches" / "celledge.sp").read_text()
    assert not re.search(r"let (held|high|level)\s*=|vecmax", text)


# ------------------------------------------------------------------------------
# Search record
# ------------------------------------------------------------------------------

def test_probes_and_edges_are_read():
    probes = celledge.read_probes(CASES / "celledge_probes.txt")
    assert len(probes) == 23
    assert probes[0] == (0.0, 1) and probes[-1] == (-1.49121, 0)
    assert celledge.read_edges(CASES / "celledge_edges.txt") == {"pos": 1.49121, "neg": 1.49121}


@pytest.mark.parametrize("reader, name, message", [
    ("read_probes", "celledge_probes_garbled.txt", "unparsed probe"),
    ("read_probes", "none.txt",                    "no such probe record"),
    ("read_edges",  "celledge_edges_one_side.txt", "both sides expected"),
    ("read_edges",  "celledge_edges_twice.txt",    "unparsed edge"),
    ("read_edges",  "none.txt",                    "no such edge record"),
])
def test_bad_search_record_fails(reader, name, message):
    with pytest.raises(WaveError, match=message):
        getattr(celledge, reader)(CASES / name)


@pytest.mark.parametrize("line", ["0.5 -1", "0.5 1.5", "0.5 1e0", "0.5", "0.5 1 1"])
def test_probe_without_a_count_fails(tmp_path, line):
    (tmp_path / "probes.txt").write_text(f"0 1\n{line}\n")
    with pytest.raises(WaveError, match="probes.txt:2: unparsed probe"):
        celledge.read_probes(tmp_path / "probes.txt")


def test_empty_probe_record_fails(tmp_path):
    (tmp_path / "probes.txt").write_text("")
    with pytest.raises(WaveError, match="no probes"):
        celledge.read_probes(tmp_path / "probes.txt")


# The search of the deck is that of benches/edge_search.ctl, and its
# record closes through the detector benches' own bracket and edge.
def test_search_settings_are_those_of_waves():
    text = (ROOT / "benches" / "celledge.sp").read_text()
    found = re.findall(r"(?m)^\s*let (bound|resolution)\s*=\s*([\d.]+)([np])\s*$", text)
    in_ns = {name: float(value) * {"n": 1.0, "p": 1e-3}[unit] for name, value, unit in found}
    assert len(found) == 2 and in_ns == pytest.approx({"bound": waves.BOUND, "resolution": waves.RESOLUTION})


def test_bracket_of_each_side():
    probes = celledge.read_probes(CASES / "celledge_probes.txt")
    for sign in (1, -1):
        low, high = waves.bracket(probes, sign)
        assert (low, high) == (1.48438, 1.49121)
        assert waves.kernel_edge(low, high) == 1.49121


def test_firing_beyond_silence_fails():
    probes = celledge.read_probes(CASES / "celledge_probes_split.txt")
    with pytest.raises(WaveError, match="fires at 4 ns beyond a silent probe at 0.5 ns"):
        waves.bracket(probes, 1)


@pytest.mark.parametrize("low, high, expected", [
    (None,  0.0,   0.0),
    (16.0,  None,  16.0),
    (1.0,   1.009, 1.009),
])
def test_edge_of_a_closed_bracket(low, high, expected):
    assert waves.kernel_edge(low, high) == expected


@pytest.mark.parametrize("low, high, message", [
    (1.0,  1.0106, "wider than 10 ps"),
    (None, 1.0,    "wider than 10 ps"),
    (8.0,  None,   "short of 16 ns"),
])
def test_open_bracket_fails(low, high, message):
    with pytest.raises(WaveError, match=message):
        waves.kernel_edge(low, high)


@pytest.mark.parametrize("separation, count", [(0.5, 1), (-0.5, 0), (0.0, 2)])
def test_logged_count(separation, count):
    probes = [celledge.Probe(0.0, 2), celledge.Probe(0.5, 1), celledge.Probe(-0.5, 0)]
    assert celledge.logged_count(probes, separation) == count


@pytest.mark.parametrize("probes, found", [
    ([celledge.Probe(0.5, 1)],                          0),
    ([celledge.Probe(0.25, 1), celledge.Probe(0.25, 1)], 2),
])
def test_logged_count_of_no_single_probe_fails(probes, found):
    with pytest.raises(WaveError, match=f"{found} probes at 0.25 ns, 1 expected"):
        celledge.logged_count(probes, 0.25)


# ------------------------------------------------------------------------------
# Waves of the bracket ends
# ------------------------------------------------------------------------------

def input_pulse(t, start, width=0.15e-9):
    corners = [start - 15e-12, start + 15e-12, start + width - 15e-12, start + width + 15e-12]
    return np.interp(t, corners, [VDD, 0.0, 0.0, VDD])


def probe_wave(separation, fired, width=0.15e-9):
    """A probe at separation (ns) after 10 ns, with an output spike or none."""
    t = np.arange(0.0, 30e-9, STEP)
    a = 10e-9 + max(0.0, -separation) * 1e-9
    b = 10e-9 + max(0.0, separation) * 1e-9
    _, out = trace((11e-9, 300e-12, VDD if fired else 0.5), end=30e-9 - STEP)
    return {"time": t, "v(out)": out[:t.size], "v(pa)": input_pulse(t, a, width), "v(pb)": input_pulse(t, b)}


@pytest.mark.parametrize("separation, fired", [(1.48438, True), (-1.49121, False), (0.0, True)])
def test_bracket_wave_passes(separation, fired):
    celledge.check_wave("case", probe_wave(separation, fired), separation, int(fired), VDD, 0.15e-9)


@pytest.mark.parametrize("wave, separation, count, message", [
    (probe_wave(1.48438, True),              1.48638, 1, "B fell"),
    (probe_wave(1.48438, True),             -1.48438, 1, "B fell"),
    (probe_wave(1.48438, True, 0.152e-9),    1.48438, 1, "pulse"),
    (probe_wave(1.48438, True),              1.48438, 0, "counted 0 spikes at 1.48438 ns, the recount 1"),
    (probe_wave(1.49121, False),             1.49121, 1, "counted 1 spikes at 1.49121 ns, the recount 0"),
])
def test_bracket_wave_off_the_record_fails(wave, separation, count, message):
    with pytest.raises(WaveError, match=message):
        celledge.check_wave("case", wave, separation, count, VDD, 0.15e-9)


def write_wave(path, wave):
    rows = np.column_stack([wave[name] for name in ["time", *celledge.COLUMNS]])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(["time", *celledge.COLUMNS]), comments="")


def search_folder(folder, silent_fires=False):
    """A run folder as the deck leaves it for the case record of probes."""
    (folder / "probes.txt").write_text((CASES / "celledge_probes.txt").read_text())
    (folder / "edges.txt").write_text((CASES / "celledge_edges.txt").read_text())
    (folder / "clock.txt").write_text("100.00\n123.00\n")
    (folder / "pulse.txt").write_text("1.500000e-10\n")
    for side, sign in celledge.SIDES.items():
        write_wave(folder / f"wave_{side}_fire.txt", probe_wave(sign * 1.48438, True))
        write_wave(folder / f"wave_{side}_silent.txt", probe_wave(sign * 1.49121, silent_fires))


def test_post_script_figures(tmp_path, monkeypatch, capsys):
    search_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    celledge.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"centre_ps": "0.0000", "width_ns": "2.9824", "edge_min_ns": "1.4912",
                       "edge_max_ns": "1.4912", "sim_s": "23.00", "sim_s_per_probe": "1.000"}


def test_post_script_fails_on_a_disputed_probe(tmp_path, monkeypatch):
    search_folder(tmp_path, silent_fires=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveError, match="wave_pos_silent.txt: the deck counted 0 spikes at 1.49121 ns, the recount 1"):
        celledge.main()


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    celledge.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# A silent pair at 0 ns closes both sides at 0, and a search that fires out
# to 16 ns closes at the bound, as in the detector benches.
def test_post_script_on_a_silent_zero_pair(tmp_path, monkeypatch, capsys):
    search_folder(tmp_path)
    (tmp_path / "probes.txt").write_text("0 0\n")
    (tmp_path / "edges.txt").write_text("pos 0\nneg 0\n")
    write_wave(tmp_path / "wave_zero.txt", probe_wave(0.0, False))
    printed = run_post(tmp_path, monkeypatch, capsys)
    assert (printed["width_ns"], printed["edge_pos_below_min"], printed["edge_neg_below_min"]) == ("0.0000", "1", "1")


def test_post_script_on_a_search_out_to_the_bound(tmp_path, monkeypatch, capsys):
    search_folder(tmp_path)
    separations = [0, 0.5, 4, 8, 16, -0.5, -4, -8, -16]
    (tmp_path / "probes.txt").write_text("".join(f"{separation} 1\n" for separation in separations))
    (tmp_path / "edges.txt").write_text("pos 16\nneg 16\n")
    for side, sign in celledge.SIDES.items():
        write_wave(tmp_path / f"wave_{side}_fire.txt", probe_wave(sign * 16.0, True))
    printed = run_post(tmp_path, monkeypatch, capsys)
    assert (printed["width_ns"], printed["edge_pos_above_max"], printed["edge_neg_above_max"]) == ("32.0000", "1", "1")


def test_post_script_on_a_search_short_of_the_bound_fails(tmp_path, monkeypatch, capsys):
    search_folder(tmp_path)
    (tmp_path / "probes.txt").write_text("0 1\n0.5 1\n4 1\n8 1\n-0.5 0\n")
    with pytest.raises(WaveError, match="pos: no silent probe, and the search stopped at 8.0 ns, short of 16 ns"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_script_fails_on_another_edge(tmp_path, monkeypatch):
    search_folder(tmp_path)
    (tmp_path / "edges.txt").write_text("pos 1.49805\nneg 1.49121\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveError, match="the deck gave 1.49805 ns"):
        celledge.main()


def test_post_script_checks_the_pair_file_width(tmp_path, monkeypatch):
    search_folder(tmp_path)
    (tmp_path / "pulse.txt").write_text("2.500000e-10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveError, match="pulse 150.0 ps wide, not 250 ps"):
        celledge.main()


@pytest.mark.parametrize("text, message", [
    (None,                  "not written by the deck"),
    ("",                    "0 values, 1 expected"),
    ("1.5e-10 1.5e-10\n",   "2 values, 1 expected"),
    ("1.5e-10s\n",          "not a number"),
    ("nan\n",               "not a finite number"),
])
def test_bad_pulse_record_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "pulse.txt").write_text(text)
    with pytest.raises(WaveError, match=message):
        waves.written(tmp_path / "pulse.txt")


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, crossed", [
    (0.499, "edge_pos_below_min"),
    (0.5,   None),
    (4.0,   None),
    (4.001, "edge_pos_above_max"),
])
def test_limit_labels(value, crossed):
    assert waves.crossed_limit("pos", value) == crossed


@pytest.mark.parametrize("edge_pos, edge_neg, centre", [(1.6, 1.4, 100.0), (1.4, 1.6, -100.0)])
def test_figures_in_both_orders(edge_pos, edge_neg, centre):
    found = celledge.figures(edge_pos, edge_neg)
    assert found["centre_ps"] == pytest.approx(centre)
    assert found["width_ns"] == pytest.approx(3.0)
    assert (found["edge_min_ns"], found["edge_max_ns"]) == (1.4, 1.6)


# ------------------------------------------------------------------------------
# Summary of the runs
# ------------------------------------------------------------------------------

def write_run(folder, edge_pos, edge_neg, probes=23):
    folder.mkdir(parents=True)
    run = (CASES / "celledge_run_log.txt").read_text()
    run = run.replace("edge_pos_ns = 1.4912109375e+00", f"edge_pos_ns = {edge_pos:.10e}")
    run = run.replace("edge_neg_ns = 1.4912109375e+00", f"edge_neg_ns = {edge_neg:.10e}")
    (folder / "run.log").write_text(run.replace("probes = 2.3000000000e+01", f"probes = {probes:.10e}"))
    post = (CASES / "celledge_post_log.txt").read_text()
    post = post.replace("centre_ps = 0.0000", f"centre_ps = {(edge_pos - edge_neg) / 2 * 1e3:.4f}")
    (folder / "post.log").write_text(post.replace("width_ns = 2.9824", f"width_ns = {edge_pos + edge_neg:.4f}"))


def test_log_figures_are_read():
    found = waves.logged(CASES / "celledge_run_log.txt", ["edge_pos_ns", "probes"])
    assert found == {"edge_pos_ns": 1.4912109375, "probes": 23.0}


@pytest.mark.parametrize("old, new, message", [
    ("edge_pos_ns = 1.4912109375e+00\n", "",                                  "printed 0 times"),
    ("probes = 2.3000000000e+01\n",      "probes = 23\nprobes = 23\n",         "printed 2 times"),
    ("1.4912109375e+00\nedge_neg",       "failed\nedge_neg",                  "not a number"),
    ("1.4912109375e+00\nedge_neg",       "nan\nedge_neg",                     "not a finite number"),
])
def test_bad_log_fails(tmp_path, old, new, message):
    text = (CASES / "celledge_run_log.txt").read_text()
    assert old in text
    (tmp_path / "run.log").write_text(text.replace(old, new, 1))
    with pytest.raises(WaveError, match=message):
        waves.logged(tmp_path / "run.log", ["edge_pos_ns", "edge_neg_ns", "probes"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveError, match="no such log"):
        celledge.run_figures(tmp_path)


# Widths 2, 3 and 4 ns (sigma 1 ns over a mean of 3 ns), centres 0, -500 and 500 ps (sigma 500 ps).
HAND = {1: (1.0, 1.0), 2: (1.0, 2.0), 3: (2.5, 1.5)}


def sample_folders(folder, edges):
    for sample, (edge_pos, edge_neg) in edges.items():
        write_run(folder / f"tt_sample_{sample}", edge_pos, edge_neg)
    return folder


def test_mismatch_against_hand_figures(tmp_path):
    runs = celledge.samples(sample_folders(tmp_path, HAND), 3)
    assert celledge.spread([run["width_ns"] for run in runs.values()]) == pytest.approx(1 / 3)
    assert statistics.stdev(run["centre_ps"] for run in runs.values()) == pytest.approx(500.0)
    assert celledge.mismatch(runs) == {
        "width spread (sigma/mean)": "0.3333",
        "centre sigma":              "500.0 ps",
        "least edge":                "1.000 ns (sample 1, pos)",
        "greatest edge":             "2.500 ns (sample 3, pos)",
        "mean edge_pos":             "1.500 ns",
        "mean edge_neg":             "1.500 ns",
        "edges outside 0.5 to 4 ns": "0 of 6",
    }


@pytest.mark.parametrize("edges, least, greatest", [
    ({1: (0.7, 1.2), 2: (0.6, 1.3)}, (0.6, 2, "pos"), (1.3, 2, "neg")),
    ({1: (0.6, 1.3), 2: (0.7, 1.2)}, (0.6, 1, "pos"), (1.3, 1, "neg")),
    ({1: (1.2, 0.7), 2: (1.3, 0.6)}, (0.6, 2, "neg"), (1.3, 2, "pos")),
    ({1: (1.0, 1.0), 2: (1.0, 1.0)}, (1.0, 1, "pos"), (1.0, 1, "pos")),
])
def test_least_and_greatest_edge(edges, least, greatest):
    runs = {sample: {"edge_pos_ns": pos, "edge_neg_ns": neg} for sample, (pos, neg) in edges.items()}
    assert celledge.extreme(runs, False) == least
    assert celledge.extreme(runs, True) == greatest


def test_edges_outside_are_counted():
    runs = {1: {"edge_pos_ns": 0.499, "edge_neg_ns": 0.5},
            2: {"edge_pos_ns": 4.0,   "edge_neg_ns": 4.001},
            3: {"edge_pos_ns": 0.0,   "edge_neg_ns": 16.0}}
    assert celledge.outside(runs) == 4


@pytest.mark.parametrize("edges, count, message", [
    ({1: (1.0, 1.0), 3: (1.0, 1.0)},               3, r"samples \[2\] missing"),
    ({1: (1.0, 1.0), 2: (1.0, 1.0), 3: (1.0, 1.0)}, 2, r"samples \[3\] not expected"),
])
def test_sample_set_off_the_count_fails(tmp_path, edges, count, message):
    with pytest.raises(WaveError, match=message):
        celledge.samples(sample_folders(tmp_path, edges), count)


def test_stray_folder_among_samples_fails(tmp_path):
    sample_folders(tmp_path, HAND)
    (tmp_path / "tt").mkdir()
    with pytest.raises(WaveError, match="not a sample folder"):
        celledge.samples(tmp_path, 3)


def test_garbled_sample_fails(tmp_path):
    sample_folders(tmp_path, HAND)
    post = tmp_path / "tt_sample_2" / "post.log"
    post.write_text(post.read_text().replace("width_ns = 3.0000", "width_ns = 3.0.0"))
    with pytest.raises(WaveError, match="tt_sample_2/post.log: width_ns: '3.0.0' is not a number"):
        celledge.samples(tmp_path, 3)


def record(folder, name, conditions, runs):
    text = (CASES / "celledge_record.txt").read_text().replace("RUNS", str(runs))
    path = folder / f"{name}.txt"
    path.write_text(text.replace("celledge tt k_tau=0.62:", f"celledge {conditions}:"))
    return path


def test_run_record_is_read(tmp_path):
    conditions, folder, wall = celledge.run_record(record(tmp_path, "ktau_low", "tt k_tau=0.62", tmp_path))
    assert (conditions, folder, wall) == ("tt k_tau=0.62", tmp_path / "celledge", 24.1)


@pytest.mark.parametrize("old, new, message", [
    ("wall_s = 24.10\n", "",                                              "no wall time"),
    ("; runs in",        ", nowhere",                                     "no run folder"),
    ("edge_pos_ns=2.1, ", "",                                             "probes=23"),
    ("wall_s = 24.10",   "wall_s = soon",                                 "not a number"),
])
def test_bad_run_record_fails(tmp_path, old, new, message):
    path = record(tmp_path, "tt", "tt", tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(WaveError, match=message):
        celledge.run_record(path)


def test_table_of_runs(tmp_path, capsys):
    write_run(tmp_path / "single" / "celledge" / "tt_k_tau_0.62", 2.1, 2.0)
    sample_folders(tmp_path / "pooled" / "celledge", HAND)
    paths = [record(tmp_path, "ktau_low", "tt k_tau=0.62", tmp_path / "single"),
             record(tmp_path, "mismatch", "tt mismatch", tmp_path / "pooled")]
    celledge.table([str(path) for path in paths], 3)
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["ktau_low", "tt", "k_tau=0.62", "2.1", "2", "50", "4.1", "23", "0.936", "0", "24.1"]
    assert lines[2].split()[:9] == ["mismatch", "tt", "mismatch,", "mean", "1.5", "1.5", "0", "3", "23"]
    assert "  least edge                  1.000 ns (sample 1, pos)" in lines


@pytest.mark.parametrize("count, message", [(0, "no sample count"), (4, r"samples \[4\] missing")])
def test_table_without_every_sample_fails(tmp_path, count, message):
    sample_folders(tmp_path / "pooled" / "celledge", HAND)
    path = record(tmp_path, "mismatch", "tt mismatch", tmp_path / "pooled")
    with pytest.raises(WaveError, match=message):
        celledge.table([str(path)], count)


def test_table_of_nothing_fails(tmp_path):
    with pytest.raises(WaveError, match="no run records"):
        celledge.table([], 30)
    with pytest.raises(WaveError, match="no such run record"):
        celledge.table([str(tmp_path / "none.txt")], 30)

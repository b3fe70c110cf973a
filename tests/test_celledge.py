# ==============================================================================
# tests/test_celledge.py   search checks and summary of the edge bench
# ==============================================================================

import re
import statistics
import subprocess

import numpy as np
import pytest

from inilay import waves
from inilay.waves import WaveError
from support import CASES, ROOT, SLEW, STEP, bench_module, trace

celledge = bench_module("celledge")

VDD = 1.8


def above(stretch, peak=VDD):
    """Plateau that keeps a trapezoid above 0.9 V for exactly stretch."""
    return stretch - 2 * SLEW * (1 - 0.9 / peak)


# ------------------------------------------------------------------------------
# Spike decision: the post script's recount
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stretch, fired", [(99.5e-12, False), (100.5e-12, True)])
def test_recount_width_limit(stretch, fired):
    assert celledge.fires(*trace((1e-9, above(stretch), VDD))) is fired


@pytest.mark.parametrize("peak, fired", [(0.899, False), (0.901, True)])
def test_recount_level_limit(peak, fired):
    assert celledge.fires(*trace((1e-9, 300e-12, peak), end=3e-9)) is fired


def test_recount_needs_one_stretch():
    first = 1e-9
    second = first + 2 * SLEW + above(60e-12) + 10e-12
    assert not celledge.fires(*trace((first, above(60e-12), VDD), (second, above(60e-12), VDD)))


# ------------------------------------------------------------------------------
# Spike decision: the deck's own lines, run by ngspice on known traces
# ------------------------------------------------------------------------------

def deck_decision():
    """The lines of benches/celledge.sp that set the level and window, and those that decide fired."""
    lines = (ROOT / "benches" / "celledge.sp").read_text().splitlines()
    settings = [line.strip() for line in lines if re.match(r"\s*let (level|window)\s*=", line)]
    start = next(k for k, line in enumerate(lines) if line.strip() == "linearize v(out)")
    end = next(k for k, line in enumerate(lines) if k > start and line.strip().startswith("let fired ="))
    assert len(settings) == 2
    return settings, [line.strip() for line in lines[start:end + 1]]


def deck_fires(tmp_path, pulses):
    corners = ["0 0"]
    for start, plateau, peak in pulses:
        for time, value in ((start, 0.0), (start + SLEW, peak), (start + SLEW + plateau, peak),
                            (start + 2 * SLEW + plateau, 0.0)):
            corners.append(f"{time:.6e} {value}")
    settings, decision = deck_decision()
    deck = ["fire decision", f"vout out 0 pwl({' '.join(corners)})", "rout out 0 1k", ".control",
            "set num_threads=1", *settings, "let fired = -1", "tran 2p 3n 0 5p", *decision,
            "print fired", ".endc", ".end"]
    path = tmp_path / "fire.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.findall(r"(?m)^fired = (\S+)$", done.stdout)
    failed = re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr)
    assert done.returncode == 0 and not failed and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[0])


# The deck decides on its 2 ps grid, so the cases stand 2.5 ps past the limit.
@pytest.mark.parametrize("pulses, fired", [
    ([(1e-9, above(99.5e-12),  VDD)],  0),
    ([(1e-9, above(102.5e-12), VDD)],  1),
    ([(1e-9, 300e-12,          0.899)], 0),
    ([(1e-9, 300e-12,          0.901)], 1),
    ([(1e-9, above(60e-12), VDD), (1.1e-9, above(60e-12), VDD)], 0),
])
def test_deck_decision(tmp_path, pulses, fired):
    assert deck_fires(tmp_path, pulses) == fired


# ------------------------------------------------------------------------------
# Search record
# ------------------------------------------------------------------------------

def test_probes_and_edges_are_read():
    probes = celledge.read_probes(CASES / "celledge_probes.txt")
    assert len(probes) == 23
    assert probes[0] == (0.0, True) and probes[-1] == (-1.49121, False)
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


def test_empty_probe_record_fails(tmp_path):
    (tmp_path / "probes.txt").write_text("")
    with pytest.raises(WaveError, match="no probes"):
        celledge.read_probes(tmp_path / "probes.txt")


def test_bracket_of_each_side():
    probes = celledge.read_probes(CASES / "celledge_probes.txt")
    for sign in (1, -1):
        low, high = celledge.bracket(probes, sign)
        assert (low, high) == (1.48438, 1.49121)
        assert celledge.edge(low, high) == 1.49121


def test_firing_beyond_silence_fails():
    probes = celledge.read_probes(CASES / "celledge_probes_split.txt")
    with pytest.raises(WaveError, match="fires at 4 ns beyond a silent probe at 0.5 ns"):
        celledge.bracket(probes, 1)


@pytest.mark.parametrize("low, high, expected", [
    (None,  0.0,   0.0),
    (16.0,  None,  16.0),
    (1.0,   1.009, 1.009),
])
def test_edge_of_a_closed_bracket(low, high, expected):
    assert celledge.edge(low, high) == expected


@pytest.mark.parametrize("low, high, message", [
    (1.0,  1.0106, "wider than 10 ps"),
    (None, 1.0,    "wider than 10 ps"),
    (8.0,  None,   "short of 16 ns"),
])
def test_open_bracket_fails(low, high, message):
    with pytest.raises(WaveError, match=message):
        celledge.edge(low, high)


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
    celledge.check_wave("case", probe_wave(separation, fired), separation, fired, VDD, 0.15e-9)


@pytest.mark.parametrize("wave, separation, fired, message", [
    (probe_wave(1.48438, True),              1.48638, True,  "B fell"),
    (probe_wave(1.48438, True),             -1.48438, True,  "B fell"),
    (probe_wave(1.48438, True, 0.152e-9),    1.48438, True,  "pulse"),
    (probe_wave(1.48438, True),              1.48438, False, "recount"),
    (probe_wave(1.49121, False),             1.49121, True,  "recount"),
])
def test_bracket_wave_off_the_record_fails(wave, separation, fired, message):
    with pytest.raises(WaveError, match=message):
        celledge.check_wave("case", wave, separation, fired, VDD, 0.15e-9)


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
    with pytest.raises(WaveError, match="wave_pos_silent.txt: .* the recount does not"):
        celledge.main()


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
    assert celledge.limits("pos", value) == crossed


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
    found = celledge.logged(CASES / "celledge_run_log.txt", ["edge_pos_ns", "probes"])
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
        celledge.logged(tmp_path / "run.log", ["edge_pos_ns", "edge_neg_ns", "probes"])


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

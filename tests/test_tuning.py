# ==============================================================================
# tests/test_tuning.py   kernel widths at the ends of the vtau range
# ==============================================================================

import pytest

from inilay import waves
from inilay.waves import WaveError
from support import CASES, bench_module
from test_kernel import pair_folder, pair_wave, post, probe, write_wave

tuning = bench_module("tuning")


def ends(lo, hi):
    """Edges of each end from (pos, neg) pairs."""
    return {"pos": lo[0], "neg": lo[1]}, {"pos": hi[0], "neg": hi[1]}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_offsets_and_edges_of_the_record():
    probes = waves.read_probes(CASES / "tuning_probes.txt")
    assert tuning.offsets(probes) == {"lo": -0.1, "hi": 0.1}
    found = waves.read_edges(CASES / "tuning_edges.txt", tuning.ROLES)
    assert waves.search_edges(probes, "lo", found) == {"pos": 1.9082, "neg": 1.9082}
    assert waves.search_edges(probes, "hi", found) == {"pos": 0.869141, "neg": 0.869141}


@pytest.mark.parametrize("probes, message", [
    ([probe(0.0, role="lo", dvtau=-0.1), probe(0.5, role="lo", dvtau=0.0), probe(0.0, role="hi", dvtau=0.1)],
     r"lo probes at dvtau \[-0.1, 0.0\], one expected"),
    ([probe(0.0, role="lo", dvtau=-0.1)],                                     r"hi probes at dvtau \[\]"),
    ([probe(0.0, role="lo", dvtau=0.1), probe(0.0, role="hi", dvtau=-0.1)],  "not below the high end"),
    ([probe(0.0, role="lo", dvtau=0.1), probe(0.0, role="hi", dvtau=0.1)],   "not below the high end"),
    ([probe(0.0, role="lo", dvtau=-0.1), probe(0.0, role="hi", dvtau=0.1), probe(0.0, dvtau=0.0)],
     "of role kernel"),
])
def test_offsets_off_the_range_fail(probes, message):
    with pytest.raises(WaveError, match=message):
        tuning.offsets(probes)


def test_edge_record_without_an_end_fails(tmp_path):
    (tmp_path / "edges.txt").write_text("lo pos 1.9\nlo neg 1.9\n")
    with pytest.raises(WaveError, match="no edge for hi pos, hi neg"):
        waves.read_edges(tmp_path / "edges.txt", tuning.ROLES)


# ------------------------------------------------------------------------------
# Width ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lo, hi, ratio", [
    ((1.9082, 1.9082), (0.869141, 0.869141), 3.8164 / 1.738282),
    ((1.5, 0.5),       (0.5, 0.5),           2.0),
    ((0.995, 1.0),     (0.5, 0.5),           1.995),
    ((1.005, 1.0),     (0.5, 0.5),           2.005),
    ((16.0, 16.0),     (0.5, 0.5),           32.0),
    ((0.0, 0.0),       (0.5, 0.5),           0.0),
    ((1.0, 1.0),       (0.0, 0.0),           0.0),
    ((0.0, 0.0),       (0.0, 0.0),           0.0),
    ((16.0, 16.0),     (16.0, 1.0),          0.0),
    ((16.0, 16.0),     (1.0, 16.0),          0.0),
])
def test_width_ratio(lo, hi, ratio):
    assert tuning.width_ratio(*ends(lo, hi)) == pytest.approx(ratio)


def test_width_ratio_in_both_orders():
    assert tuning.width_ratio(*ends((2.0, 2.0), (1.0, 1.0))) == pytest.approx(2.0)
    assert tuning.width_ratio(*ends((1.0, 1.0), (2.0, 2.0))) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

FIGURES = {"dvtau_lo_v": "-0.1000", "width_lo_ns": "3.8164", "dvtau_hi_v": "0.1000", "width_hi_ns": "1.7383",
           "width_ratio": "2.1955", "sim_s": "110.50"}


def test_post_script_figures(tmp_path, monkeypatch, capsys):
    pair_folder(tmp_path, "tuning_probes.txt", "tuning_edges.txt")
    assert post(tuning, tmp_path, monkeypatch, capsys) == FIGURES


def test_post_script_with_a_silent_end(tmp_path, monkeypatch, capsys):
    pair_folder(tmp_path, "tuning_probes.txt", "tuning_edges.txt")
    probes = waves.read_probes(tmp_path / "probes.txt")
    kept = [p for p in probes if p.role == "lo"]
    lines = [f"{p.index} lo {p.separation:g} 1 1 -0.1 {p.count}" for p in kept]
    lines.append(f"{len(kept) + 1} hi 0 1 1 0.1 0")
    (tmp_path / "probes.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "edges.txt").write_text("lo pos 1.9082\nlo neg 1.9082\nhi pos 0\nhi neg 0\n")
    write_wave(tmp_path / f"wave_{len(kept) + 1}.txt", pair_wave(probe(0.0, 0, role="hi", dvtau=0.1)))
    assert post(tuning, tmp_path, monkeypatch, capsys) == FIGURES | {"width_hi_ns": "0.0000", "width_ratio": "0.0000"}


@pytest.mark.parametrize("change, message", [
    ({"30": {"vtau": 0.9}},   "wave_30.txt: vtau is not 1 V"),
    ({"3": {"vtau": 1.0}},    "wave_3.txt: vtau is not 0.8 V"),
    ({"11": {"spikes": 1}},   "wave_11.txt: the deck counted 0 spikes, the recount 1"),
])
def test_post_script_fails_on_a_disputed_probe(tmp_path, monkeypatch, capsys, change, message):
    pair_folder(tmp_path, "tuning_probes.txt", "tuning_edges.txt", **change)
    with pytest.raises(WaveError, match=message):
        post(tuning, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name, text, message", [
    ("edges.txt",  "lo pos 1.9082\nlo neg 1.9082\nhi pos 0.869141\n",            "no edge for hi neg"),
    ("edges.txt",  "lo pos 1.9082\nlo neg 1.9082\nhi pos 0.869141\nhi neg 0.86\n", "the deck gave 0.86 ns"),
    ("wave_46.txt", None,                                                         "wave_46.txt: no such wave file"),
    ("clock.txt",  "100\nlater\n",                                                "unparsed stamp"),
])
def test_post_script_fails_on_a_bad_record(tmp_path, monkeypatch, capsys, name, text, message):
    pair_folder(tmp_path, "tuning_probes.txt", "tuning_edges.txt")
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveError, match=message):
        post(tuning, tmp_path, monkeypatch, capsys)

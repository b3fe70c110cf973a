# ==============================================================================
# tests/test_mc.py   checks and figures of the mismatch bench
# ==============================================================================

import numpy as np
import pytest

from inilay import waves
from inilay.waves import WaveError
from support import CASES, bench_module
from test_kernel import VDD, pair_folder, pair_wave, post, probe, write_wave

mc = bench_module("mc")


def mc_folder(folder, **changes):
    """A run folder of one sample from the deck's record of tt sample 11, with the levels at rest."""
    pair_folder(folder, "mc_probes.txt", "mc_edges.txt", **changes)
    (folder / "levels.txt").write_text((CASES / "mc_levels.txt").read_text())
    return folder


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_post_script_figures(tmp_path, monkeypatch, capsys):
    assert post(mc, mc_folder(tmp_path), monkeypatch, capsys) == {
        "kernel_centre_ps": "-3.4180", "kernel_centre_abs_ps": "3.4180", "edge_min_ns": "0.9512",
        "edge_max_ns": "0.9580", "kernel_width_ns": "1.9092", "repeat_mv": "0.0000", "sim_s": "110.50"}


@pytest.mark.parametrize("pos, neg", [(1.2, 0.9), (0.9, 1.2)])
def test_edges_in_both_orders(pos, neg):
    found = mc.figures(pos, neg, True)
    assert found["edge_min_ns"] == 0.9
    assert found["edge_max_ns"] == 1.2
    assert found["kernel_width_ns"] == pytest.approx(2.1)
    assert found["kernel_centre_ps"] == pytest.approx((pos - neg) / 2 * 1e3)
    assert found["kernel_centre_abs_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("edge, limit", [
    (0.49, "edge_pos_below_min"), (0.51, None), (3.99, None), (4.01, "edge_pos_above_max")])
def test_limit_crossed_just_past_each_end(edge, limit):
    assert waves.crossed_limit("pos", edge) == limit


@pytest.mark.parametrize("pos, fires_at_zero, centred", [
    (3.99, True, True), (4.01, True, False), (16.0, True, False), (0.0, False, False)])
def test_dead_or_always_firing_sample_has_no_centre(pos, fires_at_zero, centred):
    neg = pos if fires_at_zero else 0.0
    found = mc.figures(pos, neg, fires_at_zero)
    if centred:
        assert found["kernel_centre_ps"] == 0.0
    else:
        assert found["kernel_centre_ps"] == mc.NO_CENTRE_PS
        assert found["kernel_centre_abs_ps"] > 450


def test_silent_zero_pair_fails_every_row(tmp_path, monkeypatch, capsys):
    record = "1 mc 0 1 1 0 0\n2 repeat 0 1 1 0 0\n"
    for name, text in (("probes.txt", record), ("edges.txt", "mc pos 0\nmc neg 0\n"),
                       ("clock.txt", "1\n2\n"), ("levels.txt", (CASES / "mc_levels.txt").read_text())):
        (tmp_path / name).write_text(text)
    for case in waves.read_probes(tmp_path / "probes.txt"):
        write_wave(tmp_path / f"wave_{case.index}.txt", pair_wave(case))
    found = post(mc, tmp_path, monkeypatch, capsys)
    assert float(found["kernel_centre_abs_ps"]) > 450
    assert found["edge_min_ns"] == "0.0000"
    assert found["edge_pos_below_min"] == found["edge_neg_below_min"] == "1"


# ------------------------------------------------------------------------------
# One die for every probe
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_repeat_just_inside_the_tolerance(tmp_path, monkeypatch, capsys, shift, passes):
    folder = mc_folder(tmp_path)
    wave = pair_wave(probe(0.0, role="repeat", index=24))
    wave["v(xdut.mem)"] = wave["v(xdut.mem)"] - shift * (wave["time"] > 1e-9)
    write_wave(folder / "wave_24.txt", wave)
    if passes:
        assert float(post(mc, folder, monkeypatch, capsys)["repeat_mv"]) == pytest.approx(0.9, abs=1e-3)
    else:
        with pytest.raises(WaveError, match="differs from the first probe by 1.100 mV"):
            post(mc, folder, monkeypatch, capsys)


@pytest.mark.parametrize("after, passes", [("0.874352", True), ("0.874354", False)])
def test_level_at_rest_moved_during_the_search(tmp_path, monkeypatch, capsys, after, passes):
    folder = mc_folder(tmp_path)
    (folder / "levels.txt").write_text(f"first 0.874352 1.04948 0.528797 0.378238 0.64575 1.8\n"
                                       f"last {after} 1.04948 0.528797 0.378238 0.64575 1.8\n")
    if passes:
        post(mc, folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match="vw at rest moved from 0.874352 to 0.874354 V"):
            post(mc, folder, monkeypatch, capsys)


def test_repeat_with_another_count_fails(tmp_path, monkeypatch, capsys):
    folder = mc_folder(tmp_path, **{"24": {"spikes": 0}})
    (folder / "probes.txt").write_text((folder / "probes.txt").read_text().replace("24 repeat 0 1 1 0 1", "24 repeat 0 1 1 0 0"))
    with pytest.raises(WaveError, match="repeat of the zero pair gave 0 spikes, the first probe 1"):
        post(mc, folder, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("24 repeat 0 1 1 0 1\n", ""),            "0 repeat probes"),
    (lambda text: text + "25 repeat 0 1 1 0 1\n",                      "2 repeat probes"),
    (lambda text: text.replace("24 repeat 0", "24 repeat 0.5"),        "one at 0 ns as the last probe"),
    (lambda text: text.replace("1 mc 0 1 1 0 1", "1 kernel 0 1 1 0 1"), "probes of role kernel"),
    (lambda text: text.replace("2 mc 0.5 1 1 0 1", "2 mc 0.5 1 1 0.1 1"), "probes at dvtau"),
])
def test_record_off_the_bench_fails(edit, message):
    text = edit((CASES / "mc_probes.txt").read_text())
    probes = [waves.Probe(count, *fields) for count, fields in
              enumerate(((line.split()[1], float(line.split()[2]), float(line.split()[3]), float(line.split()[4]),
                          float(line.split()[5]), int(line.split()[6])) for line in text.splitlines()), start=1)]
    with pytest.raises(WaveError, match=message):
        mc.check_record(probes)


@pytest.mark.parametrize("name, text, message", [
    ("levels.txt", None,                                    "no such level record"),
    ("levels.txt", "first 0.87 1.05 0.53 0.38 0.65 1.8\n",  "first and last expected"),
    ("levels.txt", "first 0.87 1.05 0.53 0.38 0.65\nlast 0.87 1.05 0.53 0.38 0.65 1.8\n", "unparsed levels"),
    ("levels.txt", "first 0.87 1.05 0.53 0.38 0.65 1.8\nlast 0.87 1.05 x 0.38 0.65 1.8\n", "levels.txt:2"),
    ("wave_24.txt", None,                                   "wave_24.txt: no such wave file"),
    ("edges.txt",  "mc pos 0.951172\n",                     "no edge for mc neg"),
    ("clock.txt",  "1\n",                                   "clock"),
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, name, text, message):
    folder = mc_folder(tmp_path)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(WaveError, match=message):
        post(mc, folder, monkeypatch, capsys)


def test_bench_is_judged_by_the_mismatch_rows():
    text = (CASES.parent.parent / "signoff" / "coincidence.limits.toml").read_text()
    for figure in ("kernel_centre_ps", "kernel_centre_abs_ps", "edge_min_ns", "edge_max_ns", "kernel_width_ns"):
        assert f'"mc.{figure}"' in text


# ------------------------------------------------------------------------------
# Summary of a run in seed ranges
# ------------------------------------------------------------------------------

def sample_log(folder, name, centre, low, high):
    run = folder / "spec" / "mc" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(
        f"kernel_centre_ps = {centre}\nkernel_centre_abs_ps = {abs(centre)}\nedge_min_ns = {low}\n"
        f"edge_max_ns = {high}\nkernel_width_ns = {low + high}\nrepeat_mv = 0.0000\nsim_s = 30.00\n")


@pytest.mark.parametrize("first, second", [((10.0, 0.9, 1.0), (-20.0, 1.1, 1.3)), ((-20.0, 1.1, 1.3), (10.0, 0.9, 1.0))])
def test_summary_in_both_orders(tmp_path, first, second):
    sample_log(tmp_path / "range_0", "tt_sample_1", *first)
    sample_log(tmp_path / "range_1", "tt_sample_10001", *second)
    found = mc.summary(mc.collect([tmp_path / "range_0", tmp_path / "range_1"]))
    assert found["samples"] == 2
    assert found["kernel_centre_sigma_ps"] == pytest.approx(np.std([10.0, -20.0], ddof=1))
    assert found["kernel_centre_abs_max_ps"] == 20.0
    assert found["edge_min_ns"] == 0.9
    assert found["edge_max_ns"] == 1.3
    assert found["kernel_width_spread"] == pytest.approx(np.std([1.9, 2.4], ddof=1) / 2.15)


def test_summary_of_a_sample_without_figures_fails(tmp_path):
    sample_log(tmp_path / "range_0", "tt_sample_1", 10.0, 0.9, 1.0)
    (tmp_path / "range_0" / "spec" / "mc" / "tt_sample_2").mkdir()
    with pytest.raises(WaveError, match="tt_sample_2/post.log: no such log"):
        mc.collect([tmp_path / "range_0"])


@pytest.mark.parametrize("text, message", [
    ("edge_min_ns = 0.9\n", "kernel_centre_ps printed 0 times"),
    ("kernel_centre_ps = 1\nkernel_centre_ps = 2\n", "kernel_centre_ps printed 2 times"),
])
def test_summary_of_a_garbled_log_fails(tmp_path, text, message):
    run = tmp_path / "spec" / "mc" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    with pytest.raises(WaveError, match=message):
        mc.collect([tmp_path])


def test_summary_of_an_empty_or_foreign_folder_fails(tmp_path):
    with pytest.raises(WaveError, match="no sample of the mc bench"):
        mc.collect([tmp_path])
    sample_log(tmp_path, "ss_hot_sample_1", 10.0, 0.9, 1.0)
    with pytest.raises(WaveError, match="not a sample of the mc bench at tt"):
        mc.collect([tmp_path])


def test_summary_counts_the_samples(tmp_path, capsys):
    sample_log(tmp_path, "tt_sample_1", 10.0, 0.9, 1.0)
    sample_log(tmp_path, "tt_sample_2", -10.0, 0.9, 1.0)
    mc.table(["--samples", "2", str(tmp_path)])
    assert "samples = 2" in capsys.readouterr().out
    with pytest.raises(WaveError, match="2 samples in the folders, 3 expected"):
        mc.table(["--samples", "3", str(tmp_path)])

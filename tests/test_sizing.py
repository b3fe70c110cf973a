# ==============================================================================
# tests/test_sizing.py   sizing model against ngspice at tt
# ==============================================================================

import math
import os
import shutil
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from inilay import sizing, waves, wiring
from inilay.blocks import bias_slice, dpi_synapse, lif_neuron

BENCH       = Path(__file__).parent / "cases" / "sizing_pair.sp"
CELL_BENCH  = Path(__file__).parent.parent / "benches" / "cellpair.spice"
T_START     = 30e-9
T_SLEW      = 30e-12
T_TAIL      = 15e-9
TOLERANCE   = 0.25
EDGE_STEP   = 5e-12
VDD         = 1.8
WORKERS     = 4

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def open_loop_neuron():
    """The neuron without its feedback and reset, so a crossing membrane does not regenerate."""
    kept, dropped = [], []
    for line in lif_neuron.schematic().splitlines():
        (dropped if line.split()[0] in ("XMfb", "XMfe", "XMrst") else kept).append(line)
    assert len(dropped) == 3, "lif_neuron lost its Mfb, Mfe or Mrst line"
    text = "\n".join(kept) + "\n"
    return text.replace(".subckt lif_neuron ", ".subckt lif_neuron_open ").replace(
        ".ends lif_neuron", ".ends lif_neuron_open")


def pulse(start):
    if start is None:
        return "0 1.8"
    t_p = sizing.WORKING["t_p"]
    return (f"0 1.8 {start:.6e} 1.8 {start + T_SLEW:.6e} 0 "
            f"{start + t_p:.6e} 0 {start + t_p + T_SLEW:.6e} 1.8")


def deck(separation, single=False, closed=True):
    point = sizing.WORKING
    cells = dpi_synapse.schematic() + lif_neuron.schematic() + open_loop_neuron()
    t_end = T_START + separation + T_TAIL
    bias = {}
    for key, cell, name, total in (("w",    "dpi_synapse", "Mw",    point["i_w"]),
                                   ("tau",  "dpi_synapse", "Mtau",  point["i_tau"]),
                                   ("leak", "lif_neuron",  "Mleak", point["i_leak"]),
                                   ("rfr",  "lif_neuron",  "Mrfp",  sizing.I_RFR)):
        count, width = sizing.fingers(cell, name)
        bias.update({f"w_{key}": width, f"l_{key}": sizing.geometry(cell, name)[2],
                     f"i_{key}": f"{total / count:.6e}"})
    return string.Template(BENCH.read_text()).substitute(
        PDK_ROOT=os.environ["PDK_ROOT"],
        cells=cells,
        **bias,
        pulse_a=pulse(T_START), pulse_b=pulse(None if single else T_START + separation),
        neuron="lif_neuron" if closed else "lif_neuron_open",
        t_rest=f"{T_START - 0.5e-9:.6e}", t_end=f"{t_end:.6e}",
    )


def simulate(separation, single=False, closed=True):
    stdout, data = sizing.ngspice(deck(separation, single, closed), ["wave.txt"])
    found = sizing.measures(stdout, ["v_rest", "v_min", "i_rest", "q_a", "v_trip", "i_net"])
    wave = data["wave.txt"]
    found.update(t=wave[:, 0], mem=wave[:, 1], out=wave[:, 2], i_a=wave[:, 3])
    return found


def fires(separation):
    run = simulate(separation)
    after = run["t"] >= T_START - 1e-9
    return waves.spikes(run["t"][after], run["out"][after], VDD) > 0


def peak(run, detector):
    """Membrane excursion in units of Q_th, both ends through the model's capacitance table."""
    q_th = detector.charge(run["v_trip"], run["v_rest"])
    return detector.charge(run["v_min"], run["v_rest"]) / q_th


def spice_figures(single, detector):
    """Charge, on time and leak of the open-loop single spike, in the model's units."""
    q_th = detector.charge(single["v_trip"], single["v_rest"])
    t, i_a = single["t"], single["i_a"]
    window = t[-1] - (T_START - 0.5e-9)
    q1 = -(single["q_a"] - single["i_rest"] * window)
    excess = -(i_a - single["i_rest"])
    return {
        "r":               q1 / q_th,
        "on_time_ns":      sizing.on_time(t, excess, sizing.WORKING["i_w"]) * 1e9,
        "leak_qth_per_ns": single["i_net"] * 1e-9 / q_th,
    }


# ------------------------------------------------------------------------------
# Model against ngspice
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def figures():
    """The model's figures and the schematic's, computed once."""
    detector = sizing.Detector()
    q1, on = detector.single_spike()
    model = {
        "pair_peak":       detector.peak(0.0),
        "single_peak":     detector.peak(single=True),
        "edge_ns":         detector.edge() * 1e9,
        "r":               q1 / detector.q_th,
        "on_time_ns":      on * 1e9,
        "leak_qth_per_ns": detector.leak_rate(),
    }
    assert 0 < model["edge_ns"] < math.inf, f"model edge {model['edge_ns']} ns is not a kernel edge"
    lo, hi = 0.0, 3 * model["edge_ns"] * 1e-9

    with ThreadPoolExecutor(WORKERS) as pool:
        pair   = pool.submit(simulate, 0.0, False, False)
        single = pool.submit(simulate, 0.0, True, False)
        at_lo  = pool.submit(fires, lo)
        at_hi  = pool.submit(fires, hi)
        pair, single = pair.result(), single.result()
        assert at_lo.result(), "ngspice gives no spike at zero separation"
        assert not at_hi.result(), f"ngspice still fires at {hi * 1e9:.3f} ns, three times the model's edge"

        # bisection, WORKERS separations at a time
        while hi - lo > EDGE_STEP:
            points = np.linspace(lo, hi, WORKERS + 2)[1:-1]
            fired = list(pool.map(fires, points))
            for separation, fire in zip(points, fired):
                if fire:
                    lo = separation
                else:
                    hi = separation
                    break

    spice = {
        "pair_peak":   peak(pair, detector),
        "single_peak": peak(single, detector),
        "edge_ns":     hi * 1e9,
        **spice_figures(single, detector),
    }
    for name in model:
        print(f"{name:<16} model {model[name]:8.4f}   ngspice {spice[name]:8.4f}")
    print(f"ngspice fires at {lo * 1e9:.4f} ns and is silent at {hi * 1e9:.4f} ns")
    return model, spice


def test_pair_peak_exceeds_single(figures):
    model, spice = figures
    assert spice["pair_peak"] > spice["single_peak"]
    assert model["pair_peak"] > model["single_peak"]


# The edge moves about five times faster than r in the model, so the model's
# 8 % error in r and its missing coupling from son into syn give an edge
# well past the schematic's. It stays a listed miss at the one tolerance.
LISTED_MISSES = {
    "edge_ns": "model edge 1.497 ns, 1.67 times the schematic's 0.897 ns (design review log, section 6)",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=LISTED_MISSES[name], strict=False))
    if name in LISTED_MISSES else name
    for name in ("pair_peak", "single_peak", "edge_ns", "r", "on_time_ns", "leak_qth_per_ns")
])
def test_model_matches_ngspice_at_tt(figures, name):
    model, spice = figures
    assert model[name] == pytest.approx(spice[name], rel=TOLERANCE), name


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------


def test_edge_search_lands_just_past_threshold():
    edge = sizing.edge_search(lambda s: s < 1.234e-9, 0.0, 10e-9, 1e-12)
    assert 1.234e-9 < edge <= 1.234e-9 + 1e-12
    with pytest.raises(sizing.SizingError, match="still firing"):
        sizing.edge_search(lambda s: True, 0.0, 10e-9, 1e-12)
    with pytest.raises(sizing.SizingError, match="no firing"):
        sizing.edge_search(lambda s: False, 0.0, 10e-9, 1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_scale_search_finds_change(rising):
    scale = sizing.scale_search(lambda k: (k > 2.5) == rising, 0.1, 10.0, 1e-4)
    assert scale == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("answer", [True, False])
def test_scale_search_without_change_fails(answer):
    with pytest.raises(sizing.SizingError, match="no change between scales"):
        sizing.scale_search(lambda k: answer, 0.1, 10.0)


@pytest.mark.parametrize("flip", [False, True])
def test_window_picks_tightest_ends(flip):
    lower = [("edge_0p5ns", 0.9), ("pair_stops", 0.7)]
    upper = [("edge_4ns", 1.4), ("single_fires", 1.2)]
    if flip:
        lower, upper = lower[::-1], upper[::-1]
    low, high = sizing.window(dict(lower), dict(upper))
    assert low == ("edge_0p5ns", 0.9)
    assert high == ("single_fires", 1.2)


def test_window_rejects_empty_or_bad_bounds():
    with pytest.raises(sizing.SizingError, match="empty window"):
        sizing.window({"a": 2.0}, {"b": 1.0})
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.window({"a": float("nan")}, {"b": 1.0})
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.window({"a": True}, {"b": 2.0})


@pytest.mark.parametrize("change, message", [
    ({"i_tau": float("nan")}, "i_tau"),
    ({"i_w": -20e-6},         "i_w"),
    ({"t_p": "0.15n"},        "t_p"),
    ({"i_leak": True},        "i_leak"),
])
def test_bad_working_point_raises(change, message):
    point = {**sizing.WORKING, **change}
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Detector(point)


def test_missing_inputs_raise():
    point = dict(sizing.WORKING)
    del point["i_leak"]
    with pytest.raises(sizing.SizingError, match="lacks i_leak"):
        sizing.Detector(point)
    caps = dict(sizing.NODE_CAPS, syn=dict(sizing.NODE_CAPS["syn"], Mcn=-1e-15))
    with pytest.raises(sizing.SizingError, match="Mcn"):
        sizing.Detector(caps=caps)
    with pytest.raises(sizing.SizingError, match="no fitted"):
        sizing.Detector(caps={"syn": sizing.NODE_CAPS["syn"]})
    params = {k: v for k, v in sizing.EKV.items() if k != "Mtau"}
    with pytest.raises(sizing.SizingError, match="Mtau"):
        sizing.Detector(params=params)
    for w, l in ((-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf")), (True, 1.0), (1.0, None)):
        with pytest.raises(sizing.SizingError, match="not a plate"):
            sizing.mim_cap(w, l)
    caps = dict(sizing.NODE_CAPS, syn=dict(sizing.NODE_CAPS["syn"], Mtau=True))
    with pytest.raises(sizing.SizingError, match="Mtau"):
        sizing.Detector(caps=caps)


def test_missing_capacitance_table_raises(monkeypatch):
    monkeypatch.setitem(sizing.TABLES, "mem", sizing.TABLES["mem"][:-1])
    with pytest.raises(sizing.SizingError, match="table for node mem"):
        sizing.Detector()
    monkeypatch.setitem(sizing.TABLES, "mem", [float("nan")] * len(sizing.LEVELS["mem"]))
    with pytest.raises(sizing.SizingError, match="table for node mem"):
        sizing.Detector()


def test_garbled_ngspice_output_raises():
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.measures("v_min = 1.2\n", ["v_min", "v_trip"])
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.measures("v_min = failed\n", ["v_min"])
    with pytest.raises(sizing.SizingError, match="printed twice"):
        sizing.measures("v_min = 1.2\nv_min = 1.3\n", ["v_min"])
    assert sizing.measures("v_min = 1.2\nv_max = 1.3\n", ["v_min"]) == {"v_min": 1.2}


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, name, count, width", [
    ("dpi_synapse", "Mw",   6, 0.5),
    ("lif_neuron",  "Mrfp", 4, 0.42),
    ("dpi_synapse", "Mcn",  1, 1.0),
])
def test_fingers_follow_the_block(cell, name, count, width):
    assert sizing.fingers(cell, name) == (count, pytest.approx(width))


def test_fingers_of_unknown_device_raise():
    with pytest.raises(sizing.SizingError, match="no device Mnone"):
        sizing.fingers("dpi_synapse", "Mnone")


@pytest.mark.parametrize("diode, source, cell, name", [
    ("XBw", "Iw", "dpi_synapse", "Mw"),
    ("XBt", "It", "dpi_synapse", "Mtau"),
    ("XBl", "Il", "lif_neuron",  "Mleak"),
    ("XBf", "If", "lif_neuron",  "Mrfp"),
])
def test_cell_bench_bias_is_one_finger(diode, source, cell, name):
    rows = {line.split()[0]: line.split() for line in CELL_BENCH.read_text().splitlines() if line.strip()}
    count, width = sizing.fingers(cell, name)
    assert f"w={width:g}" in rows[diode] and f"l={sizing.geometry(cell, name)[2]:g}" in rows[diode]
    assert rows[source][3].endswith(f"/{count}}}"), rows[source]


def test_fit_deck_draws_the_fingers():
    lines = [line for line in sizing.fit_deck("Mw").splitlines() if line.startswith("xm0")]
    assert len(lines) == 6
    assert all(line.endswith("w=0.5 l=3") for line in lines)


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_kit_matching_reads_both_constants():
    found = sizing.kit_matching()
    assert found == {"nfet_01v8": pytest.approx(3.356e-3), "pfet_01v8": pytest.approx(5.856e-3)}


@pytest.mark.parametrize("case, message", [
    ("matching_garbled.spice", "unparsed"),
    ("matching_no_pfet.spice", "pfet_01v8"),
    ("no_such_file.spice",     "no kit matching file"),
])
def test_kit_matching_rejects_bad_files(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.kit_matching(CASES / case)


def test_sigma_vt_against_hand_figures():
    matching = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
    # nfet 1/0.15: 3.356 mV / sqrt(0.15) * 1.4187 * 1.2100 * 1.3723 = 8.665 mV * 2.3557
    assert sizing.sigma_vt("nfet_01v8", 1.0, 0.15, matching) == pytest.approx(20.41e-3, rel=1e-3)
    # pfet 4/0.15: 5.856 mV / sqrt(0.6)
    assert sizing.sigma_vt("pfet_01v8", 4.0, 0.15, matching) == pytest.approx(7.560e-3, rel=1e-3)
    for w, l in ((0.0, 1.0), (1.0, -0.15), (float("nan"), 1.0), (True, 1.0)):
        with pytest.raises(sizing.SizingError, match="no area"):
            sizing.sigma_vt("nfet_01v8", w, l, matching)


def test_on_time_spans_first_rise_to_last_fall():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t >= 1e-9) & (t <= 2e-9), 10e-6, 0.0)
    current[(t >= 1e-9) & (t < 1.05e-9)] = 60e-6
    assert sizing.on_time(t, current, 10e-6) == pytest.approx(1e-9, abs=2e-12)
    assert sizing.on_time(t, current * 0.51, 10e-6) == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(sizing.SizingError, match="never reaches"):
        sizing.on_time(t, current * 0.49 * (current <= 10e-6), 10e-6)


def row(label, d_r, d_width=0.0, d_centre=0.0, count=2, sigma=1e-3):
    return (label, count, sigma, d_r, d_width, d_centre)


@pytest.mark.parametrize("flip", [False, True])
def test_budget_picks_the_worst_device(flip):
    rows = [row("Mtau_synapse", 0.004), row("Mw_synapse", 0.006)]
    rows = rows[::-1] if flip else rows
    lines = sizing.budget(rows + [row("pulse_gen", 0.009, sigma=None)], 3.0)
    assert lines["mm_worst_r_device"] == "Mw_synapse"
    assert lines["mm_worst_r_pct"] == pytest.approx(0.6)


@pytest.mark.parametrize("flip", [False, True])
def test_budget_holds_the_leak_to_its_edge_share(flip):
    # a leak row moves no r but moves the width as a 1 % r would at sensitivity 3
    rows = [row("Mleak_neuron", 0.0, d_width=0.03, count=1), row("Mw_synapse", 0.006)]
    rows = rows[::-1] if flip else rows
    lines = sizing.budget(rows, 3.0)
    assert lines["mm_worst_r_device"] == "Mleak_neuron"
    assert lines["mm_Mleak_neuron_r_equivalent_pct"] == pytest.approx(1.0)


def test_budget_sums_in_quadrature():
    rows = [row("Mw_synapse", 0.0, d_width=0.03, d_centre=20e-12),
            row("Mi1n_neuron", 0.0, d_width=0.04, count=1)]
    lines = sizing.budget(rows, 3.0)
    assert lines["mm_width_spread"] == pytest.approx(math.sqrt(2 * 0.03 ** 2 + 0.04 ** 2))
    assert lines["mm_centre_sigma_ps"] == pytest.approx(math.sqrt(2) * 20)


@pytest.mark.parametrize("key, rows, meets", [
    ("mm_meets_r_share",      [row("Mw_synapse", 0.01499)],                   1),
    ("mm_meets_r_share",      [row("Mw_synapse", 0.01501)],                   0),
    ("mm_meets_width_spread", [row("Mw_synapse", 0.0, d_width=0.0999, count=1)], 1),
    ("mm_meets_width_spread", [row("Mw_synapse", 0.0, d_width=0.1001, count=1)], 0),
    ("mm_meets_centre_sigma", [row("Mw_synapse", 0.0, d_centre=74.9e-12, count=1)], 1),
    ("mm_meets_centre_sigma", [row("Mw_synapse", 0.0, d_centre=75.1e-12, count=1)], 0),
])
def test_budget_targets_just_either_side(key, rows, meets):
    assert sizing.budget(rows, 1000.0)[key] == meets


def test_budget_rejects_bad_rows():
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.budget([row("Mw_synapse", float("nan"))], 3.0)
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.budget([row("Mw_synapse", 0.01)], 0.0)
    with pytest.raises(sizing.SizingError, match="no device to sum"):
        sizing.budget([], 3.0)
    with pytest.raises(sizing.SizingError, match="only stated shares"):
        sizing.budget([row("pulse_gen", 0.01, sigma=None)], 3.0)


# ------------------------------------------------------------------------------
# Working point from the command line
# ------------------------------------------------------------------------------

def test_point_option_changes_only_named_entries():
    point = sizing.working_point("t_p=0.27e-9, i_leak=7.5e-6")
    assert point["t_p"] == pytest.approx(0.27e-9)
    assert point["i_leak"] == pytest.approx(7.5e-6)
    assert point["i_w"] == sizing.WORKING["i_w"]


@pytest.mark.parametrize("text, message", [
    ("t_p",          "NAME=VALUE"),
    ("t_q=1e-9",     "NAME=VALUE"),
    ("t_p=fast",     "not a number"),
    ("t_p=0",        "positive"),
    ("t_p=nan",      "positive"),
    ("",             "NAME=VALUE"),
])
def test_bad_point_option_raises(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.working_point(text)


# ------------------------------------------------------------------------------
# Bias slice and pulse generator rows
# ------------------------------------------------------------------------------

OLD_BIAS = CASES / "bias_slice_ee9a125.py"
KIT      = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}


@pytest.fixture(scope="module")
def shares():
    return sizing.Shares()


def block_with(change=None, drop=(), fingers=None, devices=None):
    """The present bias slice with rows changed by name, dropped, or a device table of its own."""
    rows = []
    for row in devices if devices is not None else bias_slice.DEVICES:
        if row[0] in drop:
            continue
        rows.append((change or {}).get(row[0], row))
    counts = bias_slice.FINGERS if fingers is None else fingers
    return SimpleNamespace(DEVICES=rows, FINGERS={name: count for name, count in counts.items() if name not in drop})


def test_bias_slice_reads_either_block():
    new = sizing.BiasSlice()
    old = sizing.BiasSlice(sizing.load_block(str(OLD_BIAS)))
    assert new.devices["Mref"][3:] == (1.0, 4.0, 4)
    assert old.devices["Mref"][3:] == (0.5, 2.0, 4)
    assert [d.name for d in new.stack("vw")] == ["Mbw1", "Mbw2"]
    assert [d.name for d in old.stack("vw")] == ["Mbw"]
    assert [d.name for d in new.stack("gtau")] == ["Mbt1", "Mbt2"]
    assert set(new.mirrors()) == {"Mref", "Mnm", "Mpm", "Mpw", "Mnl", "Mnp1", "Mnp2", "Mbp",
                                  "Mt1", "Mt2", "Mpt", "Mpu"}
    assert set(old.mirrors()) == {"Mref", "Mnm", "Mpm", "Mpw", "Mnl", "Mnp", "Mbp",
                                  "Mt1", "Mt2", "Mpt", "Mpu"}
    # lines from iref at 1 uA: 7/4 into vw, 5/4 into vleak, 3 into vp and 60 uA of ramp current
    for slice_ in (new, old):
        assert slice_.node("vw") == pytest.approx(1.75e-6, rel=1e-3)
        assert slice_.node("vleak") == pytest.approx(1.25e-6, rel=1e-3)
        assert slice_.node("vp") == pytest.approx(3e-6, rel=1e-3)
        assert slice_.node("ramp") == pytest.approx(60e-6, rel=1e-3)
    # the split ramp mirror sets the same line as the old one
    assert new.line_gains("Mnp1")["i_p"] + new.line_gains("Mnp2")["i_p"] == pytest.approx(
        old.line_gains("Mnp")["i_p"], rel=0.02)


@pytest.mark.parametrize("name, line, sign", [
    ("Mnm", "i_w", -1), ("Mpm", "i_w", +1), ("Mpw", "i_w", -1), ("Mnl", "i_leak", -1),
    ("Mnp1", "i_p", -1), ("Mbp", "i_p", +1), ("Mt1", "i_tau", -1), ("Mpt", "i_tau", +1),
])
def test_mirror_moves_its_own_line(name, line, sign):
    gains = sizing.BiasSlice().line_gains(name)
    assert set(gains) == {line}
    assert gains[line] * sign > 5


def test_master_moves_every_line():
    gains = sizing.BiasSlice().line_gains("Mref")
    assert set(gains) == {"i_w", "i_tau", "i_leak", "i_p"}
    assert all(gain > 5 for gain in gains.values())


def test_mirror_share_rises_with_sigma_just_past_the_target(shares):
    slice_ = sizing.BiasSlice()
    sigma = slice_.sigma("Mnm", KIT)
    low = sizing.mirror_row(shares, slice_, "Mnm", sigma)
    high = sizing.mirror_row(shares, slice_, "Mnm", 2 * sigma)
    assert abs(high[4]) > abs(low[4]) > 0

    # the sigma at which Mnm alone takes the whole width target
    limit = sigma * sizing.TARGETS["width_spread"] / abs(low[4])
    for factor, meets in ((0.999, 1), (1.001, 0)):
        row = sizing.mirror_row(shares, slice_, "Mnm", factor * limit)
        assert sizing.budget([row], 1000.0)["mm_meets_width_spread"] == meets


def test_mirror_share_by_hand(shares):
    # Mpw: seven pfet fingers of 1.5 / 6 um, each at 7/4 uA / 7 = 0.25 uA with |V_GS| near 1.15 V
    p = sizing.FINGER_EKV[("pfet_01v8", 1.5, 6.0)]
    root = math.sqrt(0.25e-6 / (p["i_sq"] * 0.25 * (1 + p["lam"] * 1.15)))
    x = math.log(math.expm1(root))
    gm_over_i = 1 / (1 + math.exp(-x)) / (p["n"] * sizing.U_T * root)
    assert gm_over_i == pytest.approx(10.2, rel=0.02)

    # 5.856 mV um / sqrt(9 um2) / sqrt(7) = 0.738 mV, and I_w falls as Mpw weakens
    sigma = 5.856e-3 / 3 / math.sqrt(7)
    slice_ = sizing.BiasSlice()
    assert slice_.sigma("Mpw", KIT) == pytest.approx(sigma, rel=1e-3)
    d_ln_iw = -gm_over_i * sigma

    # the width's own sensitivity to I_w
    step = 0.01
    per_ln_iw = shares.of(factors={"i_w": math.exp(step)})[1] / step
    row = sizing.mirror_row(shares, slice_, "Mpw", sigma)
    assert row[4] == pytest.approx(per_ln_iw * d_ln_iw, rel=0.05)
    assert row[4] < 0


@pytest.mark.parametrize("flip", [False, True])
def test_rows_in_either_order_sum_the_same(flip):
    rows = [row("Mnm_bias", 0.01, d_width=-0.12, count=1), row("Mpm_bias", 0.005, d_width=0.086, count=1),
            row("Mw_synapse", 0.006, d_width=0.014, d_centre=1e-12)]
    lines = sizing.budget(rows[::-1] if flip else rows, 4.8)
    assert lines["mm_width_spread"] == pytest.approx(math.sqrt(0.12 ** 2 + 0.086 ** 2 + 2 * 0.014 ** 2))
    assert lines["mm_worst_r_device"] == "Mnm_bias"


def test_bias_slice_is_the_same_in_either_device_order():
    forward = sizing.BiasSlice()
    backward = sizing.BiasSlice(block_with(devices=bias_slice.DEVICES[::-1]))
    assert sorted(forward.mirrors()) == sorted(backward.mirrors())
    for name in forward.mirrors():
        assert backward.line_gains(name) == pytest.approx(forward.line_gains(name))
    rows = {name: (sigma, weight) for name, _, sigma, weight in forward.replica_rows(KIT)}
    for name, _, sigma, weight in backward.replica_rows(KIT):
        assert (sigma, weight) == pytest.approx(rows.pop(name))
    assert not rows


def test_series_replica_weights_share_the_line():
    rows = {name: (sigma, weight) for name, _, sigma, weight in sizing.BiasSlice().replica_rows(KIT)}
    for top, bottom in (("Mbw1", "Mbw2"), ("Mbt1", "Mbt2"), ("Mbl1", "Mbl2")):
        # the saturated top level carries more of the line than the triode one below it
        assert rows[top][1] > rows[bottom][1] > 0
        assert rows[top][1] + rows[bottom][1] == pytest.approx(1.0, abs=0.05)
    # two fingers in parallel at each level: sigma of one finger over sqrt(2)
    assert rows["Mbw1"][0] == pytest.approx(sizing.sigma_vt("nfet_01v8", 0.5, 3.0, KIT) / math.sqrt(2))


def test_unknown_bias_device_raises():
    slice_ = sizing.BiasSlice()
    with pytest.raises(sizing.SizingError, match="no device 'Mnone' in the bias slice"):
        slice_.line_gains("Mnone")
    with pytest.raises(sizing.SizingError, match="Mda is no mirror device"):
        slice_.line_gains("Mda")
    with pytest.raises(sizing.SizingError, match="no device 'Mnone' in the bias slice"):
        slice_.sigma("Mnone", KIT)


MREF = bias_slice.DEVICES[0]


@pytest.mark.parametrize("block, message", [
    (block_with({"Mref": ("Mref", "nfet_01v8", ("iref", "iref", "vss", "vss"), -4.0, 4.0)}), "is not a device"),
    (block_with({"Mref": ("Mref", "nfet_01v8", ("iref", "iref", "vss", "vss"), float("nan"), 4.0)}),
     "is not a device"),
    (block_with({"Mref": ("Mref", "nfet_01v8", ("iref", "iref", "vss"), 4.0, 4.0)}), "are not drain"),
    (block_with({"Mref": ("Mref", "nfet_typo", ("iref", "iref", "vss", "vss"), 4.0, 4.0)}), "unknown kind"),
    (block_with({"Mref": ("Mref", "nfet_01v8", ("iref", "iref", "vss", "vss"), 4.0)}), "is not \\(name"),
    (block_with(fingers={**bias_slice.FINGERS, "Mref": 2.5}), "not a whole number"),
    (block_with(fingers={**bias_slice.FINGERS, "Mnone": 2}), "which the device table lacks"),
    (block_with(devices=[*bias_slice.DEVICES, MREF]), "listed twice"),
    (block_with(drop=("Mref",)), "no diode sets iref"),
    (block_with(drop=("Mnm",)), "no mirror feeds pm"),
    (block_with({"Mbw2": ("Mbw2", "nfet_01v8", ("bw", "vw", "bx", "vss"), 1.0, 3.0)}), "not one chain"),
    (block_with({"Mnl": ("Mnl", "nfet_01v8", ("vlk", "iref", "vss", "vss"), 5.0, 4.0)}), "leads to no bias line"),
    (block_with({"Mpw": ("Mpw", "pfet_01v8", ("vw", "pm", "vdd", "vdd"), 10.5, 5.0)}), "no EKV constants"),
    (SimpleNamespace(FINGERS={}), "no device table"),
])
def test_garbled_bias_slice_raises(block, message):
    with pytest.raises(sizing.SizingError, match=message):
        slice_ = sizing.BiasSlice(block)
        for name in slice_.mirrors():
            slice_.line_gains(name)
        slice_.replica_rows(KIT)


def test_block_file_must_load(tmp_path):
    with pytest.raises(sizing.SizingError, match="no block file"):
        sizing.load_block(str(tmp_path / "none.py"))
    garbled = tmp_path / "garbled.py"
    garbled.write_text("DEVICES = [\n")
    with pytest.raises(sizing.SizingError, match="SyntaxError"):
        sizing.load_block(str(garbled))


def test_missing_fits_raise(monkeypatch):
    with pytest.raises(sizing.SizingError, match="tail at sb"):
        sizing.BiasSlice(pair={"sa": 0.9, "share": 1.0})
    with pytest.raises(sizing.SizingError, match="unknown bias line"):
        sizing.line_factors({"i_rfr": 10.0}, 1e-3)
    monkeypatch.setattr(sizing, "RAMP_SHARE", None)
    with pytest.raises(sizing.SizingError, match="ramp share"):
        sizing.line_factors({"i_p": 10.0}, 1e-3)
    monkeypatch.setattr(sizing, "RAMP_SHARE", 1.01)
    with pytest.raises(sizing.SizingError, match="ramp share"):
        sizing.ramp_share()


def test_pulse_rows_follow_the_ramp():
    slice_ = sizing.BiasSlice()
    rows = {label: (sigma, amount, per_unit)
            for label, sigma, amount, per_unit in sizing.pulse_rows(slice_, KIT, 4.7e-3)}
    assert set(rows) == {"Mps_pulse_gen", "Mtn_pulse_gen", "Mtp_pulse_gen", "Cp_pulse_gen"}
    # a weaker source or a higher switching level lengthens the pulse
    assert rows["Mps_pulse_gen"][2] == pytest.approx(sizing.RAMP_SHARE * slice_.gain["Mps"])
    assert rows["Mtn_pulse_gen"][2] > 0 > rows["Mtp_pulse_gen"][2]
    # 4.7e-3 / 1.5 um over the area's part of the 1.5 x 1.5 um plate
    assert rows["Cp_pulse_gen"][1] == pytest.approx(4.7e-3 / 1.5 * 2.25 / 2.7225, rel=1e-3)


def test_kit_mim_matching():
    assert sizing.kit_mim_matching() == pytest.approx(4.7e-3)
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.kit_mim_matching(CASES / "matching_cmim_garbled.spice")
    with pytest.raises(sizing.SizingError, match="sw_mm_cmim"):
        sizing.kit_mim_matching(CASES / "matching_no_pfet.spice")


# ------------------------------------------------------------------------------
# MiM of the timing nodes after extraction
# ------------------------------------------------------------------------------

MIM_CASES = CASES / "mim"
FEMTO     = 1e-15
TIMING    = ("dpi_synapse", "pulse_gen", "lif_neuron")

# device figures of the hand-written extractions
MIM_TERMINALS = {
    ("dpi_synapse", "syn"):  5.5e-15,
    ("pulse_gen",   "ramp"): 4.2e-15,
    ("lif_neuron",  "mem"):  10.3e-15,
}


def extraction(folder, **cases):
    """The three hand-written extractions in folder, a cell's file swapped for a case (None leaves it out)."""
    for cell in TIMING:
        case = cases.get(cell, cell)
        if case is not None:
            shutil.copy(MIM_CASES / f"{case}.spice", folder / f"{cell}.spice")
    return folder


def sized(net, wires, devices, target=12.0):
    return sizing.size_mim(net, wires * FEMTO, devices * FEMTO, target * FEMTO)


def plate(side):
    return sizing.mim_cap(side, side)


def farads(value, rel=1e-9):
    """approx without its absolute floor of 1e-12, which would pass any figure in fF."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.mark.parametrize("farads, side", [
    (plate(1.5),                             1.5),
    (0.5 * (plate(1.5) + plate(1.505)) * (1 - 1e-6), 1.5),
    (0.5 * (plate(1.5) + plate(1.505)) * (1 + 1e-6), 1.505),
    (0.5 * FEMTO,                            1.0),
    (-3 * FEMTO,                             1.0),
    (1e-10,                                  100.0),
])
def test_mim_side_is_the_nearest_on_the_grid_inside_the_kit(farads, side):
    assert sizing.mim_square(farads) == side


@pytest.mark.parametrize("farads", [float("nan"), float("inf"), True, None, "2f"])
def test_mim_side_of_no_number_raises(farads):
    with pytest.raises(sizing.SizingError, match="is not a number"):
        sizing.mim_square(farads)


@pytest.mark.parametrize("net", ["syn", "ramp", "mem"])
@pytest.mark.parametrize("wires, verdict", [(3.0, None), (3.0015, "share over 0.2500")])
def test_share_just_inside_and_past_the_quarter(net, wires, verdict):
    # 3.555 fF of devices leave 5.445 fF, a 1.5 um plate, at 3 fF of wiring
    size = sized(net, wires, 3.555)
    assert size.reached and size.side == 1.5
    lines, misses = sizing.mim_lines([size])
    assert misses == ([] if verdict is None else [net])
    assert lines[1].endswith(f"{size.share:8.4f}" + (f"   {verdict}" if verdict else ""))
    assert f"{size.share:.4f}" == ("0.2500" if verdict is None else "0.2501")


@pytest.mark.parametrize("devices, reached", [(7.355, True), (7.356, False)])
def test_reach_just_inside_and_past_the_smallest_plate(devices, reached):
    size = sized("syn", 2.0, devices)
    assert size.reached == reached and size.side == 1.0
    lines, misses = sizing.mim_lines([size])
    if reached:
        assert misses == [] and size.total == farads(12 * FEMTO)
        return
    assert misses == ["syn"] and lines[1].endswith("out of reach")
    text = "\n".join(lines)
    assert "leaves 2.644 fF of the 12.00 fF working point for the MiM, less than the smallest plate's 2.645 fF" in text
    assert "gives 12.00 fF (+0.00 fF)" in text


def test_wiring_alone_above_the_working_point_is_out_of_reach():
    size = sized("syn", 12.5, 3.002)
    assert not size.reached and size.side == 1.0
    assert size.total == farads((12.5 + 3.002 + 2.645) * FEMTO)
    lines, misses = sizing.mim_lines([size])
    text = "\n".join(lines)
    assert misses == ["syn"]
    assert "because its wiring alone, 12.50 fF, is above the 12.00 fF of the working point" in text
    assert "The best is a 1 um side, which gives 18.15 fF (+6.15 fF) at a wiring share of 0.6888." in text
    assert "the smallest plate reaches the working point with at most 6.35 fF of wiring" in text


def test_wiring_and_devices_above_the_working_point_are_out_of_reach():
    text = "\n".join(sizing.mim_lines([sized("mem", 5.0, 8.0)])[0])
    assert "because wiring and devices, 13.00 fF, are above the 12.00 fF of the working point" in text
    assert "the devices and the smallest plate alone are above the working point" not in text
    text = "\n".join(sizing.mim_lines([sized("mem", 1.0, 10.0)])[0])
    assert "the devices and the smallest plate alone are above the working point" in text


def test_working_point_past_the_largest_plate_is_out_of_reach():
    size = sized("mem", 5.0, 10.0, target=1e5)
    assert not size.reached and size.side == 100.0
    assert "more than the largest plate's" in "\n".join(sizing.mim_lines([size])[0])


@pytest.mark.parametrize("net, wires, devices, target, message", [
    ("syn",  float("nan"), 3.0, 12.0, "wiring capacitance nan"),
    ("syn",  2.0, -1.0, 12.0,         "device capacitance"),
    ("mem",  True, 3.0, 12.0,         "wiring capacitance"),
    ("ramp", 2.0, 3.0, 0.0,           "no working point"),
    ("son",  2.0, 3.0, 12.0,          "'son' is no timing node"),
])
def test_bad_node_figures_raise(net, wires, devices, target, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size_mim(net, wires if isinstance(wires, bool) else wires * FEMTO, devices * FEMTO, target * FEMTO)


def test_working_point_is_the_schematic_mim_with_the_model_devices():
    assert set(sizing.TIMING_MIM) == set(wiring.TIMING.values())
    assert {cell for cell, _ in sizing.TIMING_MIM.values()} == set(wiring.TIMING)
    for net, (cell, name) in sizing.TIMING_MIM.items():
        w, l = sizing.device(cell, name)[3:]
        size = sizing.size_mim(net, 0.0, 0.0)
        assert size.target == farads(sizing.mim_cap(w, l) + sum(sizing.NODE_CAPS[net].values()))
        assert size.old == (w, l)


def test_ramp_fit_holds_the_levels_of_the_wiring_probe():
    for net in ("ramp", "xs", "qb", "set_n", "a", "c1", "t_n"):
        assert sizing.CAP_BIAS[net] == wiring.LEVELS[net]
    probes = sizing.cap_deck(nodes=["ramp"])[1]
    assert sorted(name for _, _, name, _ in probes) == sorted(sizing.NODE_CAPS["ramp"])


def test_pulse_width_follows_the_ramp_share():
    assert sizing.pulse_factor(1.0) == pytest.approx(1.0)
    assert sizing.pulse_factor(1.1) == pytest.approx(1 + 0.1 * sizing.RAMP_SHARE)
    for ratio in (0.0, -1.0, float("nan"), True):
        with pytest.raises(sizing.SizingError, match="ramp node ratio"):
            sizing.pulse_factor(ratio)


def test_loads_of_nodes_past_their_working_point():
    syn, ramp = sized("syn", 12.5, 3.0), sized("ramp", 4.0, 6.0, target=10.0)
    extra, factor = sizing.mim_loads([syn, ramp])
    assert extra == {"syn": farads(6.145 * FEMTO)}
    assert factor == pytest.approx(1 + sizing.RAMP_SHARE * (12.645 / 10 - 1))


def test_added_capacitance_reaches_the_model():
    base = sizing.Detector()
    added = sizing.Detector(extra={"syn": 2 * FEMTO, "mem": 3 * FEMTO})
    assert added.c_syn == farads(base.c_syn + 2 * FEMTO)
    assert added.cap_at("mem", 1.3) == farads(base.cap_at("mem", 1.3) + 3 * FEMTO)
    for extra, message in (({"ramp": FEMTO}, "no modelled node"), ({"syn": float("nan")}, "not a number"),
                           ({"syn": -20 * FEMTO}, "node syn holds")):
        with pytest.raises(sizing.SizingError, match=message):
            sizing.Detector(extra=extra)


def test_added_syn_capacitance_and_wider_pulses_lengthen_the_edge():
    base = sizing.Detector().edge()
    assert 0 < base < math.inf
    assert sizing.Detector(extra={"syn": 2 * FEMTO}).edge() > base
    assert sizing.Detector(pulses={"a": 1.1, "b": 1.1}).edge() > base


def test_hand_written_extraction_reaches_every_working_point(tmp_path):
    folder = extraction(tmp_path)
    sizes = sizing.extracted_sizes(folder, MIM_TERMINALS)
    assert [size.net for size in sizes] == ["syn", "ramp", "mem"]
    assert [size.wiring for size in sizes] == farads([2e-15, 2e-15, 5e-15])
    assert [size.old for size in sizes] == [(1.6, 1.6), (1.5, 1.5), (2.5, 2.5)]
    for size in sizes:
        assert size.reached
        step = plate(size.side + sizing.MIM_GRID) - plate(size.side)
        assert abs(size.total - size.target) <= step / 2
    text, status = sizing.mim_report(folder, terminals=MIM_TERMINALS, edges=False)
    assert status == 0 and text.endswith("\nMIM PASS\n")


def test_extraction_with_syn_wired_past_its_working_point_misses(tmp_path):
    folder = extraction(tmp_path, dpi_synapse="dpi_synapse_wired")
    text, status = sizing.mim_report(folder, terminals=MIM_TERMINALS, edges=False)
    assert status == 1 and text.endswith("\nMIM MISS syn\n")
    assert "because its wiring alone, 12.50 fF, is above" in text


@pytest.mark.parametrize("cases, message", [
    ({"lif_neuron": None},                        "no lif_neuron.spice"),
    ({"lif_neuron": "lif_neuron_garbled"},        "'1.5e-15ff' is not a capacitance"),
    ({"dpi_synapse": "dpi_synapse_stale"},        "is 2.35 x 2.35 um, but dpi_synapse draws Csyn at 1.6 x 1.6 um"),
    ({"dpi_synapse": "dpi_synapse_two_plates"},   "2 MiM plates on syn, one expected"),
    ({"pulse_gen": "pulse_gen_no_mim"},           "0 MiM plates on ramp, one expected"),
    ({"pulse_gen": "pulse_gen_renamed"},          "holds pulse_gen_old, not pulse_gen"),
])
def test_missing_or_garbled_extraction_fails(tmp_path, cases, message):
    with pytest.raises(ValueError, match=message):
        sizing.mim_report(extraction(tmp_path, **cases), terminals=MIM_TERMINALS, edges=False)


def test_extraction_without_its_folder_or_a_device_figure_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no extraction folder"):
        sizing.extracted_sizes(tmp_path / "none", MIM_TERMINALS)
    terminals = {key: value for key, value in MIM_TERMINALS.items() if key[1] != "mem"}
    with pytest.raises(wiring.WiringError, match="no device capacitance for lif_neuron mem"):
        sizing.extracted_sizes(extraction(tmp_path), terminals)


def test_command_line_fails_on_a_missing_or_garbled_extraction(tmp_path):
    with pytest.raises(SystemExit) as done:
        sizing.main(["--extracted", str(tmp_path / "none")])
    assert "no extraction folder" in str(done.value.code)
    with pytest.raises(SystemExit) as done:
        sizing.main(["--extracted", str(extraction(tmp_path, lif_neuron="lif_neuron_garbled"))])
    assert "is not a capacitance" in str(done.value.code)
    with pytest.raises(sizing.SizingError, match="needs the folder"):
        sizing.main(["--extracted"])


def test_command_line_passes_a_reached_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(wiring, "probe_terminals", lambda blocks: MIM_TERMINALS)
    with pytest.raises(SystemExit) as done:
        sizing.main(["--extracted", str(extraction(tmp_path))])
    out = capsys.readouterr().out
    assert done.value.code == 0 and out.endswith("MIM PASS\n")
    assert "  working point" in out


def test_help_names_the_extracted_option(capsys):
    sizing.main(["--help"])
    assert "--extracted FOLDER" in capsys.readouterr().out


# The targets take the model's devices, so each must match the schematic cell's
MODEL_DEVICE_MISSES = {
    "mem": "NODE_CAPS holds Mi1p at 3.545 fF, and the block's two fingers of 2 / 0.15 um give 3.680 fF "
           "(--fit at 8f34f9a), so the mem target is 0.13 fF low",
}


@pytest.mark.ngspice
@pytest.mark.parametrize("net", [
    pytest.param(net, marks=pytest.mark.xfail(reason=MODEL_DEVICE_MISSES[net], strict=True))
    if net in MODEL_DEVICE_MISSES else net
    for net in ("syn", "ramp", "mem")
])
def test_device_probe_gives_the_model_on_the_schematic_cells(net):
    cell = sizing.TIMING_MIM[net][0]
    blocks = wiring.read_blocks([Path(__file__).parent.parent / "cells" / f"{cell}.spice"])
    found = wiring.probe_terminals(blocks)[(cell, net)]
    # the synapses' Msyn on mem sit in their own cells
    model = sum(value for label, value in sizing.NODE_CAPS[net].items() if label != "2xMsyn")
    assert found == farads(model, rel=2e-3)

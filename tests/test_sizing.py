# ==============================================================================
# tests/test_sizing.py   sizing model against ngspice at tt
# ==============================================================================

import math
import os
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from inilay import sizing, waves
from inilay.blocks import dpi_synapse, lif_neuron

BENCH       = Path(__file__).parent / "cases" / "sizing_pair.sp"
T_START     = 30e-9
T_SLEW      = 30e-12
T_TAIL      = 15e-9
TOLERANCE   = 0.25
EDGE_STEP   = 5e-12
SPIKE_LEVEL = 0.9
SPIKE_WIDTH = 100e-12
WORKERS     = 4

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def open_loop_neuron():
    """The neuron without Mfb and Mrst, so a crossing membrane does not regenerate."""
    kept, dropped = [], []
    for line in lif_neuron.schematic().splitlines():
        (dropped if line.split()[0] in ("XMfb", "XMrst") else kept).append(line)
    assert len(dropped) == 2, "lif_neuron lost its Mfb or Mrst line"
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
    # bias diodes mirror the cell devices one to one
    _, w_w, l_w = sizing.geometry("dpi_synapse", "Mw")
    _, w_dif, l_dif = sizing.geometry("dpi_synapse", "Mdif")
    _, w_leak, l_leak = sizing.geometry("lif_neuron", "Mleak")
    return string.Template(BENCH.read_text()).substitute(
        PDK_ROOT=os.environ["PDK_ROOT"],
        cells=cells,
        w_w=w_w, l_w=l_w, w_dif=w_dif, l_dif=l_dif, w_leak=w_leak, l_leak=l_leak,
        i_w=point["i_w"], i_thr=point["i_thr"], i_rest=point["i_rest"],
        i_tau=point["i_tau"], i_leak=point["i_leak"],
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
    return waves.spikes(run["t"][after], run["out"][after], SPIKE_LEVEL, SPIKE_WIDTH) > 0


def peak(run):
    return (run["v_rest"] - run["v_min"]) / (run["v_rest"] - run["v_trip"])


def spice_figures(single, c_mem):
    """Charge, decay and leak of the open-loop single spike, in the model's units."""
    q_th = c_mem * (single["v_rest"] - single["v_trip"])
    t, i_a = single["t"], single["i_a"]
    window = t[-1] - (T_START - 0.5e-9)
    q1 = -(single["q_a"] - single["i_rest"] * window)
    excess = -(i_a - single["i_rest"])
    k_peak = int(np.argmax(excess))
    below = np.nonzero(excess[k_peak:] < excess[k_peak] / math.e)[0]
    assert below.size, "ngspice synaptic current does not decay"
    return {
        "r":               q1 / q_th,
        "decay_ns":        (t[k_peak + below[0]] - t[k_peak]) * 1e9,
        "leak_qth_per_ns": single["i_net"] * 1e-9 / q_th,
    }


# ------------------------------------------------------------------------------
# Model against ngspice
# ------------------------------------------------------------------------------


def test_model_matches_ngspice_at_tt():
    detector = sizing.Detector()
    q1, decay = detector.single_spike()
    model = {
        "pair_peak":       detector.peak(0.0),
        "single_peak":     detector.peak(single=True),
        "edge_ns":         detector.edge() * 1e9,
        "r":               q1 / detector.q_th,
        "decay_ns":        decay * 1e9,
        "leak_qth_per_ns": detector.leak_rate(),
    }
    assert 0 < model["edge_ns"] < math.inf, f"model edge {model['edge_ns']} ns is not a kernel edge"
    lo = (1 - TOLERANCE) * model["edge_ns"] * 1e-9
    hi = (1 + TOLERANCE) * model["edge_ns"] * 1e-9

    with ThreadPoolExecutor(WORKERS) as pool:
        pair   = pool.submit(simulate, 0.0, False, False)
        single = pool.submit(simulate, 0.0, True, False)
        at_lo  = pool.submit(fires, lo)
        at_hi  = pool.submit(fires, hi)
        pair, single = pair.result(), single.result()
        assert at_lo.result(), f"no spike at {lo * 1e9:.3f} ns: edge more than 25 % below the model"
        assert not at_hi.result(), f"spike at {hi * 1e9:.3f} ns: edge more than 25 % above the model"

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
        "pair_peak":   peak(pair),
        "single_peak": peak(single),
        "edge_ns":     hi * 1e9,
        **spice_figures(single, detector.c_mem),
    }
    for name in model:
        print(f"{name:<16} model {model[name]:8.4f}   ngspice {spice[name]:8.4f}")
    print(f"ngspice fires at {lo * 1e9:.4f} ns and is silent at {hi * 1e9:.4f} ns")

    assert spice["pair_peak"] > spice["single_peak"]
    assert model["pair_peak"] > model["single_peak"]
    for name in model:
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
    ({"t_p": "0.25n"},        "t_p"),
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
    caps = {"syn": dict(sizing.NODE_CAPS["syn"], Mdif=-1e-15), "mem": sizing.NODE_CAPS["mem"]}
    with pytest.raises(sizing.SizingError, match="Mdif"):
        sizing.Detector(caps=caps)
    with pytest.raises(sizing.SizingError, match="no fitted"):
        sizing.Detector(caps={"syn": sizing.NODE_CAPS["syn"]})
    params = {k: v for k, v in sizing.EKV.items() if k != "Mtau"}
    with pytest.raises(sizing.SizingError, match="Mtau"):
        sizing.Detector(params=params)
    for w, l in ((-1.0, 1.0), (float("nan"), 1.0), (1.0, float("inf")), (True, 1.0), (1.0, None)):
        with pytest.raises(sizing.SizingError, match="not a plate"):
            sizing.mim_cap(w, l)
    caps = {"syn": dict(sizing.NODE_CAPS["syn"], Mtau=True), "mem": sizing.NODE_CAPS["mem"],
            "a": sizing.NODE_CAPS["a"]}
    with pytest.raises(sizing.SizingError, match="Mtau"):
        sizing.Detector(caps=caps)


def test_garbled_ngspice_output_raises():
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.measures("v_min = 1.2\n", ["v_min", "v_trip"])
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.measures("v_min = failed\n", ["v_min"])
    with pytest.raises(sizing.SizingError, match="printed twice"):
        sizing.measures("v_min = 1.2\nv_min = 1.3\n", ["v_min"])
    assert sizing.measures("v_min = 1.2\nv_max = 1.3\n", ["v_min"]) == {"v_min": 1.2}

# ==============================================================================
# tests/test_static.py   window averages and record of the static bench
# ==============================================================================

import numpy as np
import pytest

from inilay import supply
from inilay.waves import WaveError
from support import bench_module
from test_far import VDD, input_pulse, output_spike, write_wave

static = bench_module("static")

STEP = 0.97e-9


def drifting(t, first, second):
    """Current that steps from first to second half way through the window."""
    return np.where(t < (static.T_START + static.T_END) / 2, first, second)


def static_folder(folder, currents=None, ring=0.0, decks=None, windows=None, pulse=False, spike=False,
                  rst=None, states=None):
    """A static run folder; ring alternates the current from point to point as trapezoidal steps do.

    currents, decks, windows and rst go by state; rst gives the time rst falls in that run.
    """
    currents = {"rst": 13.8e-6, "idle": 13.8e-6, **(currents or {})}
    decks, windows = decks or {}, windows or {}
    rst = {"rst": 1.0, "idle": 1e-9, **(rst or {})}
    t = np.arange(0.0, static.T_END + STEP / 2, STEP)
    lines = []
    for state in states or ["rst", "idle"]:
        current = currents[state]
        flow = np.broadcast_to(current if np.ndim(current) else np.full_like(t, current), t.shape).copy()
        flow += ring * (-1.0) ** np.arange(t.size)
        columns = {
            "i(vdd)": -flow,
            "v(out)": output_spike(t, 100e-9, 5e-9) if spike == state else np.zeros_like(t),
            "v(ina)": input_pulse(t, 100e-9, 5e-9) if pulse == state else np.zeros_like(t),
            "v(inb)": np.zeros_like(t),
            "v(rst)": np.interp(t, [0.0, rst[state], rst[state] + 30e-12], [VDD, VDD, 0.0], right=0.0),
        }
        write_wave(folder / f"wave_{state}.txt", t, columns)
        start, end = windows.get(state, (static.T_START, static.T_END))
        charge = decks.get(state, -supply.charge(t, flow, start, end))
        lines.append(f"{state} {start:.6g} {end:.6g} {charge:.6g}")
    (folder / "charge.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n100.33\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    static.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------------------
# Window average
# ------------------------------------------------------------------------------

def test_average_of_a_step_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = np.array([10e-6, 10e-6, 10e-6, 12e-6, 12e-6])
    assert supply.average(t, current, 1e-9, 3e-9) == pytest.approx(10.5e-6, rel=1e-12)
    assert supply.charge(t, current, 0.5e-9, 1e-9) == pytest.approx(5e-15, rel=1e-12)


def test_ringing_current_averages_out():
    t = np.arange(0.0, 200e-9 + STEP / 2, STEP)
    current = 13.8e-6 + 4e-6 * (-1.0) ** np.arange(t.size)
    assert supply.average(t, current, 50e-9, 150e-9) == pytest.approx(13.8e-6, rel=1e-3)


@pytest.mark.parametrize("second, settled", [
    (13.86e-6, True), (13.87e-6, False), (13.74e-6, True), (13.73e-6, False),
])
def test_drift_across_the_window_just_past_the_limit(second, settled):
    t = np.arange(0.0, 260e-9, 0.1e-9)
    current = drifting(t, 13.8e-6, second)
    if settled:
        assert supply.settled(t, current, static.T_START, static.T_END, 0.005) == pytest.approx(
            (13.8e-6 + second) / 2, rel=1e-3)
    else:
        with pytest.raises(WaveError, match="current moves from"):
            supply.settled(t, current, static.T_START, static.T_END, 0.005)


@pytest.mark.parametrize("start, end", [(-1e-9, 100e-9), (50e-9, 300e-9), (100e-9, 100e-9)])
def test_window_outside_the_trace_fails(start, end):
    t = np.arange(0.0, 250e-9, 1e-9)
    with pytest.raises(WaveError, match="is not inside the trace"):
        supply.charge(t, np.full_like(t, 1e-6), start, end)


def test_current_into_the_supply_fails():
    t = np.arange(0.0, 260e-9, 1e-9)
    with pytest.raises(WaveError, match="is not positive"):
        supply.settled(t, np.full_like(t, -1e-6), static.T_START, static.T_END, 0.005)


def test_unequal_trace_fails():
    with pytest.raises(WaveError, match="same length"):
        supply.charge([0.0, 1e-9, 2e-9], [1e-6, 1e-6], 0.0, 1e-9)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_static_current(tmp_path, monkeypatch, capsys):
    printed = run_post(static_folder(tmp_path, ring=3e-6), monkeypatch, capsys)
    assert printed["current_rst_ua"] == "13.8000"
    assert printed["current_idle_ua"] == "13.8000"
    assert printed["current_ua"] == "13.8000"
    assert printed["sim_s"] == "0.33"


@pytest.mark.parametrize("rst, idle", [(21.5e-6, 13.8e-6), (13.8e-6, 13.9e-6)])
def test_worse_state_is_the_figure(tmp_path, monkeypatch, capsys, rst, idle):
    printed = run_post(static_folder(tmp_path, currents={"rst": rst, "idle": idle}), monkeypatch, capsys)
    assert printed["current_rst_ua"] == f"{rst * 1e6:.4f}"
    assert printed["current_idle_ua"] == f"{idle * 1e6:.4f}"
    assert printed["current_ua"] == f"{max(rst, idle) * 1e6:.4f}"


@pytest.mark.parametrize("state", ["rst", "idle"])
@pytest.mark.parametrize("scale, passes", [(1.00009, True), (1.00011, False)])
def test_deck_charge_just_past_the_recount(tmp_path, monkeypatch, capsys, state, scale, passes):
    t = np.arange(0.0, static.T_END + STEP / 2, STEP)
    deck = -supply.charge(t, np.full_like(t, 13.8e-6), static.T_START, static.T_END) * scale
    folder = static_folder(tmp_path, decks={state: deck})
    if passes:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match=f"wave_{state}.txt: .* the deck's charge gives"):
            run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("state", ["rst", "idle"])
@pytest.mark.parametrize("second, settled", [(13.8695e-6, True), (13.8696e-6, False)])
def test_drift_in_either_window_just_past_the_limit(tmp_path, monkeypatch, capsys, state, second, settled):
    t = np.arange(0.0, static.T_END + STEP / 2, STEP)
    folder = static_folder(tmp_path, currents={state: drifting(t, 13.8e-6, second)})
    if settled:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match="current moves from 13.80.. to 13.86.. uA"):
            run_post(folder, monkeypatch, capsys)


def test_unsettled_window_fails(tmp_path, monkeypatch, capsys):
    t = np.arange(0.0, static.T_END + STEP / 2, STEP)
    with pytest.raises(WaveError, match="current moves from 13.80.. to 13.99.. uA"):
        run_post(static_folder(tmp_path, currents={"idle": drifting(t, 13.8e-6, 14.0e-6)}), monkeypatch, capsys)


@pytest.mark.parametrize("keywords, message", [
    ({"pulse": "idle"},                          "wave_idle.txt: 1 pulses on A, 0 expected"),
    ({"pulse": "rst"},                           "wave_rst.txt: 1 pulses on A, 0 expected"),
    ({"spike": "idle"},                          "wave_idle.txt: 1 output spikes with the inputs idle"),
    ({"spike": "rst"},                           "wave_rst.txt: 1 output spikes with the inputs idle"),
    ({"windows": {"idle": (40e-9, 250e-9)}},     "idle t_start is 4e-08, not 5e-08"),
    ({"windows": {"rst": (50e-9, 200e-9)}},      "rst t_end is 2e-07, not 2.5e-07"),
    ({"rst": {"rst": 200e-9}},                   "wave_rst.txt: rst is low inside the window"),
    ({"rst": {"idle": 1.0}},                     "wave_idle.txt: rst is high inside the window"),
    ({"rst": {"idle": 60e-9}},                   "wave_idle.txt: rst is high inside the window"),
])
def test_run_off_the_deck_fails(tmp_path, monkeypatch, capsys, keywords, message):
    with pytest.raises(WaveError, match=message):
        run_post(static_folder(tmp_path, **keywords), monkeypatch, capsys)


@pytest.mark.parametrize("state, falls, passes", [
    ("idle", 49.9e-9,  True), ("idle", 50.5e-9,  False),
    ("rst",  249.5e-9, True), ("rst",  249.2e-9, False),
])
def test_rst_edge_just_past_the_window(tmp_path, monkeypatch, capsys, state, falls, passes):
    folder = static_folder(tmp_path, rst={state: falls})
    if passes:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match=f"wave_{state}.txt: rst is"):
            run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("states, message", [
    (["idle"],           "cases idle, not rst idle"),
    (["rst"],            "cases rst, not rst idle"),
    (["idle", "rst"],    "cases idle rst, not rst idle"),
])
def test_missing_or_reordered_window_fails(tmp_path, monkeypatch, capsys, states, message):
    with pytest.raises(WaveError, match=message):
        run_post(static_folder(tmp_path, states=states), monkeypatch, capsys)


@pytest.mark.parametrize("text, message", [
    ("",                                                    "empty record"),
    ("rst 5e-08 2.5e-07 -2.76e-12\nidle 5e-08 2.5e-07\n",   "unparsed line"),
    ("rst 5e-08 2.5e-07 nan\nidle 5e-08 2.5e-07 -2.76e-12\n", "not a finite number"),
    ("rst 5e-08 2.5e-07 -2.76e-12\nrst 5e-08 2.5e-07 -2.76e-12\n", "rst written twice"),
    ("burst 5e-08 2.5e-07 -2.76e-12\nidle 5e-08 2.5e-07 -2.76e-12\n", "cases burst idle, not rst idle"),
])
def test_garbled_charge_record_fails(tmp_path, monkeypatch, capsys, text, message):
    folder = static_folder(tmp_path)
    (folder / "charge.txt").write_text(text)
    with pytest.raises(WaveError, match=message):
        run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("state", ["rst", "idle"])
def test_missing_wave_fails(tmp_path, monkeypatch, capsys, state):
    folder = static_folder(tmp_path)
    (folder / f"wave_{state}.txt").unlink()
    with pytest.raises(WaveError, match=f"wave_{state}.txt: no such wave file"):
        run_post(folder, monkeypatch, capsys)


def test_wave_without_rst_fails(tmp_path, monkeypatch, capsys):
    folder = static_folder(tmp_path)
    path = folder / "wave_rst.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(rst)", "v(rsx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match=r"no column v\(rst\)"):
        run_post(folder, monkeypatch, capsys)


def test_garbled_wave_fails(tmp_path, monkeypatch, capsys):
    folder = static_folder(tmp_path)
    path = folder / "wave_idle.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="wave_idle.txt:6: unparsed line"):
        run_post(folder, monkeypatch, capsys)


def test_wave_that_ends_before_the_window_fails(tmp_path, monkeypatch, capsys):
    folder = static_folder(tmp_path)
    path = folder / "wave_rst.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:41]) + "\n")
    with pytest.raises(WaveError, match="wave_rst.txt: no sample inside the window"):
        run_post(folder, monkeypatch, capsys)

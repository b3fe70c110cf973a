# ==============================================================================
# tests/test_energy.py   charge arithmetic and record of the energy bench
# ==============================================================================

import numpy as np
import pytest

from inilay import supply
from inilay.waves import WaveError
from support import bench_module
from test_far import VDD, input_pulse, output_spike, write_wave

energy = bench_module("energy")

STEP    = 10e-12
STATIC  = 13.8e-6
CHARGE  = 0.4e-12
LATENCY = 0.8e-9
BUMP    = 200e-12


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# A tt run of the schematic wrote -1.46534e-11 C for the burst and
# -5.80876e-12 C idle over 6.5 to 427 ns. Static is 5.80876 pC / 420.5 ns = 13.8139 uA, the
# charge above it 14.6534 - 5.80876 = 8.84464 pC, and 8.84464 pC x 1.8 V / 20
# spikes = 0.796018 pJ.
def test_energy_by_hand():
    duration = 427e-9 - 6.5e-9
    static = 5.80876e-12 / duration
    assert static == pytest.approx(13.8139e-6, rel=1e-5)
    assert supply.energy_per_spike(14.6534e-12, static, duration, 1.8, 20) == pytest.approx(0.796018e-12, rel=1e-6)


@pytest.mark.parametrize("spikes, duration, message", [(0, 420.5e-9, "0 output spikes"),
                                                       (20, 0.0, "window of 0 ns")])
def test_energy_without_spikes_or_window_fails(spikes, duration, message):
    with pytest.raises(WaveError, match=message):
        supply.energy_per_spike(14.6534e-12, 13.8e-6, duration, 1.8, spikes)


def test_charge_of_a_triangle_between_samples():
    t = np.arange(0.0, 2e-9 + STEP / 2, STEP)
    current = np.interp(t, [0.5e-9, 0.6e-9, 0.7e-9], [0.0, 2e-3, 0.0], left=0.0, right=0.0)
    assert supply.charge(t, current, 0.1e-9, 1.9e-9) == pytest.approx(0.1e-12, rel=1e-9)
    assert supply.charge(t, current, 0.6e-9, 1.9e-9) == pytest.approx(0.05e-12, rel=1e-9)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def burst_trace(missing=(), late=None, tail=0.0):
    """Inputs, spikes and supply current of the 50 MHz burst: static plus a charge bump up to each spike."""
    t = np.arange(0.0, energy.T_END + 1e-9 + STEP / 2, STEP)
    starts = [energy.T_FIRST + k * energy.T_PERIOD for k in range(energy.PAIRS)]
    inputs = sum(input_pulse(t, start, energy.T_WIDTH) for start in starts)
    out = np.zeros_like(t)
    current = np.full_like(t, STATIC) + tail * STATIC * (t > energy.T_END - 3e-9)
    for k, start in enumerate(starts):
        if k in missing:
            continue
        spike = late if late is not None and k == energy.PAIRS - 1 else start + LATENCY
        out = np.maximum(out, output_spike(t, spike, 300e-12))
        current += np.interp(t, [spike - BUMP, spike - BUMP / 2, spike], [0.0, 2 * CHARGE / BUMP, 0.0],
                             left=0.0, right=0.0)
    return t, {"i(vdd)": -current, "v(out)": out, "v(ina)": inputs, "v(inb)": inputs}


def energy_folder(folder, deck_scale=1.0, idle_pulse=False, **burst):
    t, columns = burst_trace(**burst)
    write_wave(folder / "wave_burst.txt", t, columns)
    idle = np.full_like(t, STATIC)
    write_wave(folder / "wave_idle.txt", t, {
        "i(vdd)": -idle,
        "v(out)": np.zeros_like(t),
        "v(ina)": input_pulse(t, 100e-9, 1e-9) if idle_pulse else np.zeros_like(t),
        "v(inb)": np.zeros_like(t),
    })
    lines = []
    for name, current in (("idle", idle), ("burst", -columns["i(vdd)"])):
        charge = -supply.charge(t, current, energy.T_START, energy.T_END) * (deck_scale if name == "burst" else 1)
        lines.append(f"{name} {energy.T_START:.6g} {energy.T_END:.6g} {charge:.6g}")
    (folder / "charge.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n127.75\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    energy.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_energy_of_the_bumps(tmp_path, monkeypatch, capsys):
    printed = run_post(energy_folder(tmp_path), monkeypatch, capsys)
    assert printed["per_spike_pj"] == f"{CHARGE * VDD * 1e12:.5f}"
    assert printed["static_ua"] == "13.8000" and printed["spikes"] == "20"
    assert printed["burst_charge_pc"] == f"{(STATIC * 420.5e-9 + 20 * CHARGE) * 1e12:.5f}"


@pytest.mark.parametrize("missing, message", [((4,), "pairs 5 without exactly one spike"),
                                              ((0, 19), "pairs 1, 20 without exactly one spike")])
def test_burst_missing_spikes_fails(tmp_path, monkeypatch, capsys, missing, message):
    with pytest.raises(WaveError, match=message):
        run_post(energy_folder(tmp_path, missing=missing), monkeypatch, capsys)


# out passes 0.9 VDD 18 ps after a spike of the support traces starts.
@pytest.mark.parametrize("late, passes", [(energy.T_END - 2.001e-9 - 18e-12, True),
                                          (energy.T_END - 1.999e-9 - 18e-12, False)])
def test_spike_near_the_end_of_the_window(tmp_path, monkeypatch, capsys, late, passes):
    folder = energy_folder(tmp_path, late=late)
    if passes:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match="a spike rises in the last 2 ns of the window"):
            run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("tail, passes", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_current_back_at_rest_just_past_the_limit(tmp_path, monkeypatch, capsys, tail, passes):
    folder = energy_folder(tmp_path, tail=tail)
    if passes:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match="not back at the static 13.800 uA"):
            run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("scale, passes", [(1.00009, True), (1.00011, False)])
def test_deck_charge_just_past_the_recount(tmp_path, monkeypatch, capsys, scale, passes):
    folder = energy_folder(tmp_path, deck_scale=scale)
    if passes:
        run_post(folder, monkeypatch, capsys)
    else:
        with pytest.raises(WaveError, match="wave_burst.txt: .* pC over the window, the deck measured"):
            run_post(folder, monkeypatch, capsys)


def test_idle_run_with_inputs_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="wave_idle.txt: 1 pulses on A, 0 expected"):
        run_post(energy_folder(tmp_path, idle_pulse=True), monkeypatch, capsys)


@pytest.mark.parametrize("old, new, message", [
    ("idle 6.5e-09", "idle 7e-09",       "idle t_start is 7e-09, not 6.5e-09"),
    ("burst ",       "idle ",            "idle written twice"),
    ("burst 6.5e-09 4.27e-07 ", "burst 6.5e-09 4.27e-07 -1.4x", "not a number"),
])
def test_charge_record_off_the_deck_fails(tmp_path, monkeypatch, capsys, old, new, message):
    folder = energy_folder(tmp_path)
    path = folder / "charge.txt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(WaveError, match=message):
        run_post(folder, monkeypatch, capsys)


def test_missing_burst_wave_fails(tmp_path, monkeypatch, capsys):
    folder = energy_folder(tmp_path)
    (folder / "wave_burst.txt").unlink()
    with pytest.raises(WaveError, match="wave_burst.txt: no such wave file"):
        run_post(folder, monkeypatch, capsys)

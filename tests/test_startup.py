# ==============================================================================
# tests/test_startup.py   supplies, rst and spikes of the start-up bench
# ==============================================================================

import numpy as np
import pytest

from inilay.waves import WaveError
from support import bench_module
from test_far import VDD, input_pulse, output_spike, write_wave

startup = bench_module("startup")

FINE = 2e-12


def time_grid(case):
    """1 ns steps while rst is held, 2 ps steps from 2 ns before it falls, as the deck's pacer gives."""
    coarse = np.arange(9.7e-12, case["t_rst"] - 2e-9, 1e-9)
    fine = np.arange(case["t_rst"] - 2e-9, case["t_stop"] + FINE / 2, FINE)
    return np.concatenate([coarse, fine])


def startup_folder(folder, spikes=None, ramp=None, release=None, lows=None, table=None):
    """A start-up run folder: spikes (start, width, peak) by case, and optionally another ramp, rst
    release or membrane low. Each near pair fires once unless spikes names it."""
    spikes = FIRED | (spikes or {})
    lows = lows or {}
    table = table or startup.expected()
    lines = []
    for name, case in table.items():
        t = time_grid(case)
        t_ramp = ramp or case["t_ramp"]
        t_rst = release or case["t_rst"]
        supply = VDD * np.minimum(t / t_ramp, 1.0)
        rst = np.where(t < t_rst, supply, np.interp(t, [t_rst, t_rst + 30e-12], [VDD, 0.0]))
        out = np.zeros_like(t)
        for start, width, *peak in spikes.get(name, []):
            out = np.maximum(out, output_spike(t, start, width, *peak))
        ina = sum(input_pulse(t, start, case["t_w"]) for start in (case["t_a"], case["t_a2"]))
        write_wave(folder / f"wave_{name}.txt", t, {
            "v(out)":      out,
            "v(ina)":      ina,
            "v(inb)":      input_pulse(t, case["t_b"], case["t_w"]),
            "v(rst)":      rst,
            "v(vdd)":      supply,
            "v(xdut.mem)": np.where(t < t_rst, supply, lows.get(name, 1.5)),
        })
        lines.append(f"{name} " + " ".join(f"{case[field]:.6g}" for field in startup.FIELDS))
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n108.00\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    startup.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


NEAR  = ["near_0", "near_pos", "near_neg"]
FIRED = {name: [(2108e-9, 300e-12)] for name in NEAR}


def test_cases_of_the_deck():
    table = startup.expected()
    assert list(table) == ["quiet", *NEAR]
    assert table["quiet"]["t_rst"] == pytest.approx(2.1e-6)
    assert table["quiet"]["t_a"] == pytest.approx(2106e-9)
    assert (table["quiet"]["t_a2"], table["quiet"]["t_b"]) == pytest.approx((2126e-9, 2130e-9))
    assert table["quiet"]["t_stop"] == pytest.approx(2139e-9)
    assert (table["near_0"]["t_a"], table["near_0"]["t_b"], table["near_0"]["t_stop"]) == \
        pytest.approx((2106e-9, 2106e-9, 2115e-9))
    assert (table["near_pos"]["t_a"], table["near_pos"]["t_b"]) == pytest.approx((2106e-9, 2106.5e-9))
    assert (table["near_neg"]["t_a"], table["near_neg"]["t_b"]) == pytest.approx((2106.5e-9, 2106e-9))
    assert table["near_neg"]["t_stop"] == table["near_pos"]["t_stop"] == pytest.approx(2115.5e-9)
    assert all(case["t_a2"] > 1 for name, case in table.items() if name != "quiet")


def test_silent_start_and_one_spike_for_each_near_pair(tmp_path, monkeypatch, capsys):
    printed = run_post(startup_folder(tmp_path), monkeypatch, capsys)
    assert (printed["spikes"], printed["quiet_spikes"], printed["near_misses"]) == ("0", "0", "0")
    assert [printed[f"full_spikes_{name}"] for name in NEAR] == ["1", "1", "1"]
    assert (printed["rst_excursions"], printed["t_rst_min_ns"]) == ("0", "2000")


# A detector that cannot fire after power-up must fail the silent row.
@pytest.mark.parametrize("silent, count", [(["near_0"], "1"), (["near_neg"], "1"), (NEAR, "3")])
def test_near_pair_that_does_not_fire_counts(tmp_path, monkeypatch, capsys, silent, count):
    printed = run_post(startup_folder(tmp_path, {name: [] for name in silent}), monkeypatch, capsys)
    assert printed[f"full_spikes_{silent[0]}"] == "0"
    assert (printed["spikes"], printed["near_misses"], printed["quiet_spikes"]) == (count, count, "0")


@pytest.mark.parametrize("width, count", [(99e-12, "1"), (101e-12, "0")])
def test_near_spike_just_past_the_width(tmp_path, monkeypatch, capsys, width, count):
    folder = startup_folder(tmp_path, {"near_pos": [(2108e-9, width)]})
    assert run_post(folder, monkeypatch, capsys)["spikes"] == count


@pytest.mark.parametrize("peak, count", [(1.619, "1"), (1.621, "0")])
def test_near_spike_just_past_the_level(tmp_path, monkeypatch, capsys, peak, count):
    folder = startup_folder(tmp_path, {"near_0": [(2108e-9, 300e-12, peak)]})
    assert run_post(folder, monkeypatch, capsys)["spikes"] == count


@pytest.mark.parametrize("extra", [(2110e-9, 300e-12), (2110e-9, 20e-12, 0.5)])
def test_near_pair_with_a_second_pulse_counts(tmp_path, monkeypatch, capsys, extra):
    folder = startup_folder(tmp_path, {"near_0": [(2108e-9, 300e-12), extra]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["spikes"], printed["near_misses"]) == ("1", "1")


@pytest.mark.parametrize("width, peak, count", [
    (99e-12,  1.8,   "1"),
    (1e-9,    0.89,  "1"),
    (1e-9,    0.361, "1"),
    (1e-9,    0.359, "0"),
])
def test_any_quiet_excursion_counts(tmp_path, monkeypatch, capsys, width, peak, count):
    folder = startup_folder(tmp_path, {"quiet": [(2131e-9, width, peak)]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["spikes"], printed["quiet_spikes"]) == (count, count)


# The supply reaches its level at 100 ns. An excursion while it ramps is only
# printed, and one while rst is held after the ramp counts.
@pytest.mark.parametrize("start, count", [(40e-9, "0"), (150e-9, "1")])
def test_excursion_while_rst_is_held(tmp_path, monkeypatch, capsys, start, count):
    folder = startup_folder(tmp_path, {"quiet": [(start, 3e-9, 0.74)]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["spikes"], printed["rst_excursions"]) == (count, "1")


@pytest.mark.parametrize("lows", [(1.1, 1.3), (1.3, 1.1)])
def test_membrane_low_of_the_quiet_case(tmp_path, monkeypatch, capsys, lows):
    folder = startup_folder(tmp_path, lows=dict(zip(("quiet", "near_0"), lows)))
    assert run_post(folder, monkeypatch, capsys)["mem_min_quiet_v"] == f"{lows[0]:.4f}"


def test_early_release_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, release=2099.99e-9)
    with pytest.raises(WaveError, match=r"quiet: rst high from 50.0000 to 2100.0050 ns, not 50.0000 to 2100.0150 ns"):
        run_post(folder, monkeypatch, capsys)


def test_slower_ramp_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="quiet: vdd does not ramp from 0 to 1.8 V by 100 ns"):
        run_post(startup_folder(tmp_path, ramp=101e-9), monkeypatch, capsys)


def test_record_of_a_shorter_rst_fails(tmp_path, monkeypatch, capsys):
    table = startup.expected()
    for case in table.values():
        for field in ("t_rst", "t_a", "t_b", "t_stop"):
            case[field] -= 100e-9
        case["t_a2"] -= 100e-9 * (case["t_a2"] < 1)
    folder = startup_folder(tmp_path, table=table)
    with pytest.raises(WaveError, match="quiet t_rst is 2e-06, not 2.1e-06"):
        run_post(folder, monkeypatch, capsys)


def test_second_pulse_on_a_missing_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path)
    path = folder / "wave_quiet.txt"
    data = np.loadtxt(path, skiprows=1)
    data[data[:, 0] > 2120e-9, 2] = 0.0
    np.savetxt(path, data, fmt="%.10e", header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(WaveError, match="quiet: 1 pulses on A, 2 expected"):
        run_post(folder, monkeypatch, capsys)


def test_wave_without_rst_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path)
    path = folder / "wave_near_pos.txt"
    path.write_text(path.read_text().replace("v(rst)", "v(rst_n)", 1))
    with pytest.raises(WaveError, match=r"no column v\(rst\)"):
        run_post(folder, monkeypatch, capsys)


def test_wave_cut_before_its_stop_time_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path)
    path = folder / "wave_quiet.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[data[:, 0] <= 2128e-9], fmt="%.10e", header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(WaveError, match="quiet: the wave runs from .* to 2128.0000 ns, not from 0 to 2139.0000 ns"):
        run_post(folder, monkeypatch, capsys)


def test_near_pair_of_an_input_that_never_pulses_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path)
    path = folder / "wave_near_neg.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = 0.0
    np.savetxt(path, data, fmt="%.10e", header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(WaveError, match="near_neg: 0 pulses on A, 1 expected"):
        run_post(folder, monkeypatch, capsys)

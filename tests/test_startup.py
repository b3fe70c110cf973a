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
    coarse = np.arange(1e-11, case["t_rst"] - 2e-9, 1e-9)
    fine = np.arange(case["t_rst"] - 2e-9, case["t_stop"] + FINE / 2, FINE)
    return np.concatenate([coarse, fine])


def startup_folder(folder, spikes=None, ramp=None, release=None, lows=None, table=None):
    """A start-up run folder: spikes by case, and optionally another ramp, rst release or membrane low."""
    spikes, lows = spikes or {}, lows or {}
    table = table or startup.expected()
    lines = []
    for name, case in table.items():
        t = time_grid(case)
        t_ramp = ramp or case["t_ramp"]
        t_rst = release or case["t_rst"]
        supply = VDD * np.minimum(t / t_ramp, 1.0)
        rst = np.where(t < t_rst, supply, np.interp(t, [t_rst, t_rst + 30e-12], [VDD, 0.0]))
        out = np.zeros_like(t)
        for start, width in spikes.get(name, []):
            out = np.maximum(out, output_spike(t, start, width))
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


NEAR = {"near": [(607.5e-9, 300e-12)]}


def test_cases_of_the_deck():
    table = startup.expected()
    assert table["quiet"]["t_rst"] == pytest.approx(600e-9)
    assert table["quiet"]["t_a"] == pytest.approx(606e-9)
    assert (table["quiet"]["t_a2"], table["quiet"]["t_b"]) == pytest.approx((626e-9, 630e-9))
    assert table["quiet"]["t_stop"] == pytest.approx(639e-9)
    assert table["near"]["t_stop"] == pytest.approx(615e-9)


def test_silent_start_and_one_near_spike(tmp_path, monkeypatch, capsys):
    printed = run_post(startup_folder(tmp_path, NEAR), monkeypatch, capsys)
    assert (printed["spikes"], printed["near_spikes"], printed["rst_excursions"]) == ("0", "1", "0")
    assert printed["t_rst_min_ns"] == "500"


@pytest.mark.parametrize("width, count", [(99e-12, "0"), (101e-12, "1")])
def test_near_spike_just_past_the_width(tmp_path, monkeypatch, capsys, width, count):
    folder = startup_folder(tmp_path, {"near": [(607.5e-9, width)]})
    assert run_post(folder, monkeypatch, capsys)["near_spikes"] == count


@pytest.mark.parametrize("width, count", [(99e-12, "0"), (101e-12, "1")])
def test_quiet_spike_just_past_the_width(tmp_path, monkeypatch, capsys, width, count):
    folder = startup_folder(tmp_path, NEAR | {"quiet": [(631e-9, width)]})
    assert run_post(folder, monkeypatch, capsys)["spikes"] == count


def test_spike_while_rst_is_held_counts(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, NEAR | {"quiet": [(300e-9, 3e-9)]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["spikes"], printed["rst_excursions"]) == ("1", "1")


def test_two_near_spikes_are_printed(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, {"near": [(607.5e-9, 300e-12), (610e-9, 300e-12)]})
    assert run_post(folder, monkeypatch, capsys)["near_spikes"] == "2"


@pytest.mark.parametrize("lows", [(1.1, 1.3), (1.3, 1.1)])
def test_membrane_low_of_the_quiet_case(tmp_path, monkeypatch, capsys, lows):
    folder = startup_folder(tmp_path, NEAR, lows=dict(zip(("quiet", "near"), lows)))
    assert run_post(folder, monkeypatch, capsys)["mem_min_quiet_v"] == f"{lows[0]:.4f}"


def test_early_release_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, NEAR, release=599.99e-9)
    with pytest.raises(WaveError, match=r"quiet: rst high from 50.0000 to 600.0050 ns, not 50.0000 to 600.0150 ns"):
        run_post(folder, monkeypatch, capsys)


def test_slower_ramp_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="quiet: vdd does not ramp from 0 to 1.8 V by 100 ns"):
        run_post(startup_folder(tmp_path, NEAR, ramp=101e-9), monkeypatch, capsys)


def test_record_of_a_shorter_rst_fails(tmp_path, monkeypatch, capsys):
    table = startup.expected()
    for case in table.values():
        for field in ("t_rst", "t_a", "t_b", "t_stop"):
            case[field] -= 100e-9
        case["t_a2"] -= 100e-9 * (case["t_a2"] < 1)
    folder = startup_folder(tmp_path, table=table)
    with pytest.raises(WaveError, match="quiet t_rst is 5e-07, not 6e-07"):
        run_post(folder, monkeypatch, capsys)


def test_second_pulse_on_a_missing_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, NEAR)
    path = folder / "wave_quiet.txt"
    data = np.loadtxt(path, skiprows=1)
    data[data[:, 0] > 620e-9, 2] = 0.0
    np.savetxt(path, data, fmt="%.10e", header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(WaveError, match="quiet: 1 pulses on A, 2 expected"):
        run_post(folder, monkeypatch, capsys)


def test_wave_without_rst_fails(tmp_path, monkeypatch, capsys):
    folder = startup_folder(tmp_path, NEAR)
    path = folder / "wave_near.txt"
    path.write_text(path.read_text().replace("v(rst)", "v(rst_n)", 1))
    with pytest.raises(WaveError, match=r"no column v\(rst\)"):
        run_post(folder, monkeypatch, capsys)

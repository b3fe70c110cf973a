# ==============================================================================
# tests/test_single.py   lone spikes and runts of the single bench
# ==============================================================================

import numpy as np
import pytest

from inilay.waves import WaveError
from support import bench_module
from test_far import STEP, VDD, input_pulse, output_spike, write_wave

single = bench_module("single")


def single_folder(folder, spikes=None, fired=(), widths=None, park=True):
    """A single run folder: spikes by case, generators that fired by port, applied widths by case."""
    spikes, widths = spikes or {}, widths or {}
    lines = []
    for name, case in single.expected().items():
        t = np.arange(0.0, case["t_stop"] + STEP / 2, STEP)
        width_a, width_b = widths.get(name, (case["t_wa"], case["t_wb"]))
        start_b = case["t_b"] if park else min(case["t_b"], case["t_a"])
        out = np.zeros_like(t)
        for start, width, *peak in spikes.get(name, []):
            out = np.maximum(out, output_spike(t, start, width, *peak))
        pulse = input_pulse(t, case["t_a"] + 0.1e-9, 0.25e-9)
        write_wave(folder / f"wave_{name}.txt", t, {
            "v(out)":      out,
            "v(ina)":      input_pulse(t, case["t_a"], width_a),
            "v(inb)":      input_pulse(t, start_b, width_b),
            "v(xdut.mem)": np.full_like(t, 1.6),
            "v(xdut.pa)":  VDD - pulse * ((name, "pa") in fired),
            "v(xdut.pb)":  VDD - pulse * ((name, "pb") in fired),
        })
        lines.append(f"{name} {case['t_a']:.6g} {case['t_b']:.6g} {case['t_wa']:.6g} {case['t_wb']:.6g} "
                     f"{case['t_stop']:.6g}")
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n107.25\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    single.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_cases_of_the_deck():
    table = single.expected()
    assert list(table) == ["a", "b", "runt_a", "runt_b"]
    assert (table["runt_a"]["t_wa"], table["runt_a"]["t_wb"]) == (50e-12, 1e-9)
    assert table["a"]["t_b"] == 1.0 + 0.5e-9


def test_silent_cases(tmp_path, monkeypatch, capsys):
    printed = run_post(single_folder(tmp_path), monkeypatch, capsys)
    assert (printed["spikes"], printed["runt_pulses"]) == ("0", "0")
    assert printed["mem_min_v"] == "1.6000"


# A runt beside a valid spike on the other input is the runt's own case, so
# whatever the output does there counts, full spike or not.
@pytest.mark.parametrize("case", ["runt_a", "runt_b"])
@pytest.mark.parametrize("width, peak, full", [(99e-12, 1.8, "0"), (101e-12, 1.8, "1"), (1e-9, 0.361, "0")])
def test_output_beside_a_runt_counts(tmp_path, monkeypatch, capsys, case, width, peak, full):
    folder = single_folder(tmp_path, spikes={case: [(1.5e-9, width, peak)]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed[f"spikes_{case}"], printed["spikes"], printed["full_spikes"]) == ("1", "1", full)


@pytest.mark.parametrize("case", ["a", "b"])
def test_output_below_a_fifth_of_the_supply_is_silent(tmp_path, monkeypatch, capsys, case):
    folder = single_folder(tmp_path, spikes={case: [(1.5e-9, 1e-9, 0.359)]})
    assert run_post(folder, monkeypatch, capsys)["spikes"] == "0"


def test_pulses_of_the_valid_input_are_not_runt_pulses(tmp_path, monkeypatch, capsys):
    folder = single_folder(tmp_path, fired=[("runt_a", "pb"), ("runt_b", "pa"), ("a", "pa")])
    assert run_post(folder, monkeypatch, capsys)["runt_pulses"] == "0"


@pytest.mark.parametrize("fired", [[("runt_a", "pa")], [("runt_b", "pb")]])
def test_runt_pulse_of_either_input_counts(tmp_path, monkeypatch, capsys, fired):
    assert run_post(single_folder(tmp_path, fired=fired), monkeypatch, capsys)["runt_pulses"] == "1"


def test_runt_applied_full_width_fails(tmp_path, monkeypatch, capsys):
    folder = single_folder(tmp_path, widths={"runt_a": (1e-9, 1e-9)})
    with pytest.raises(WaveError, match="runt_a: A pulse 1 1000.0 ps wide, not 50.0 ps"):
        run_post(folder, monkeypatch, capsys)


def test_idle_input_that_pulses_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="a: 1 pulses on B, 0 expected"):
        run_post(single_folder(tmp_path, park=False), monkeypatch, capsys)


def test_wave_without_generator_output_fails(tmp_path, monkeypatch, capsys):
    folder = single_folder(tmp_path)
    path = folder / "wave_runt_b.txt"
    path.write_text(path.read_text().replace("v(xdut.pb)", "v(pb)", 1))
    with pytest.raises(WaveError, match=r"no column v\(xdut.pb\)"):
        run_post(folder, monkeypatch, capsys)


def test_garbled_wave_fails(tmp_path, monkeypatch, capsys):
    folder = single_folder(tmp_path)
    path = folder / "wave_b.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="wave_b.txt:41: unparsed line"):
        run_post(folder, monkeypatch, capsys)

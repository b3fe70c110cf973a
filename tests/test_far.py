# ==============================================================================
# tests/test_far.py   spikes, inputs and records of the far bench
# ==============================================================================

import numpy as np
import pytest

from inilay import cases
from inilay.waves import WaveError
from support import CASES, bench_module

far = bench_module("far")

VDD  = 1.8
STEP = 2e-12
RAMP = 30e-12
RISE = 20e-12


def input_pulse(t, start, width):
    """Active-high input as the decks' pwl gives it, its ramp starting at start."""
    return np.interp(t, [start, start + RAMP, start + width, start + width + RAMP], [0.0, VDD, VDD, 0.0],
                     left=0.0, right=0.0)


def output_spike(t, start, width, peak=VDD):
    """Output spike whose stretch above 0.9 VDD lasts width, back to 0 after it."""
    plateau = max(0.0, width - 2 * RISE * (1 - 0.9 * VDD / peak))
    return np.interp(t, [start, start + RISE, start + RISE + plateau, start + 2 * RISE + plateau],
                     [0.0, peak, peak, 0.0], left=0.0, right=0.0)


def write_wave(path, t, columns):
    names = list(columns)
    rows = np.column_stack([t, *(columns[name] for name in names)])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(["time", *names]), comments="")


def pair_folder(folder, spikes=None, mem=None, shift_b=0.0, table=None):
    """A far run folder as the deck leaves it: spikes and membrane lows by case, B optionally late."""
    table = table or far.expected()
    spikes, mem = spikes or {}, mem or {}
    lines = []
    for name, case in table.items():
        t = np.arange(0.0, case["t_stop"] + STEP / 2, STEP)
        out = np.zeros_like(t)
        for start, width, *peak in spikes.get(name, []):
            out = np.maximum(out, output_spike(t, start, width, *peak))
        write_wave(folder / f"wave_{name}.txt", t, {
            "v(out)":      out,
            "v(ina)":      input_pulse(t, case["t_a"], case["t_wa"]),
            "v(inb)":      input_pulse(t, case["t_b"] + shift_b, case["t_wb"]),
            "v(xdut.mem)": np.full_like(t, mem.get(name, 1.6)),
        })
        lines.append(f"{name} {case['t_a']:.6g} {case['t_b']:.6g} {case['t_wa']:.6g} {case['t_wb']:.6g} "
                     f"{case['t_stop']:.6g}")
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n121.50\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    far.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------------------
# Spike counting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(99e-12, 0), (101e-12, 1)])
def test_spike_width_limit(width, count):
    t = np.arange(0.0, 2e-9, STEP)
    assert len(cases.spike_times(t, output_spike(t, 0.5e-9, width), VDD)) == count


@pytest.mark.parametrize("peak, count", [(1.619, 0), (1.621, 1)])
def test_spike_level_limit(peak, count):
    t = np.arange(0.0, 2e-9, STEP)
    out = output_spike(t, 0.5e-9, 300e-12, peak)
    assert len(cases.spike_times(t, out, VDD)) == count


@pytest.mark.parametrize("vdd, peak", [(1.6, 1.439), (1.8, 1.619), (1.95, 1.754)])
def test_half_swing_is_no_spike_at_any_supply(vdd, peak):
    t = np.arange(0.0, 2e-9, STEP)
    assert cases.spike_times(t, output_spike(t, 0.5e-9, 300e-12, peak), vdd) == []
    assert len(cases.spike_times(t, output_spike(t, 0.5e-9, 300e-12, peak + 0.002), vdd)) == 1


def test_spike_rises_where_out_passes_the_level():
    t = np.arange(0.0, 2e-9, STEP)
    out = np.maximum(output_spike(t, 0.3e-9, 200e-12), output_spike(t, 1.2e-9, 200e-12))
    assert cases.spike_times(t, out, VDD) == pytest.approx([0.318e-9, 1.218e-9], abs=1e-15)


def test_spike_cut_by_the_end_of_the_run_counts_only_as_an_excursion():
    t = np.arange(0.0, 2e-9, STEP)
    out = output_spike(t, 1.8e-9, 500e-12)
    assert cases.spike_times(t, out, VDD) == []
    assert cases.excursions(t, out, VDD) == 1


@pytest.mark.parametrize("peak, count", [(0.359, 0), (0.361, 1)])
def test_excursion_of_any_length_counts(peak, count):
    t = np.arange(0.0, 2e-9, STEP)
    assert cases.excursions(t, output_spike(t, 0.5e-9, 10e-12, peak), VDD) == count


# ------------------------------------------------------------------------------
# Inputs as applied
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, passes", [(0.9e-12, True), (1.1e-12, False)])
def test_input_edge_just_past_the_tolerance(shift, passes):
    t = np.arange(0.0, 13.5e-9, STEP)
    wave = {"time": t, "v(ina)": input_pulse(t, 0.5e-9, 1e-9), "v(inb)": input_pulse(t, 4.5e-9 + shift, 50e-12)}
    if passes:
        cases.check_inputs("p4", wave, [(0.5e-9, 1e-9)], [(4.5e-9, 50e-12)], VDD)
    else:
        with pytest.raises(WaveError, match="B pulse 1 rose at 4.5161 ns, not 4.5150 ns"):
            cases.check_inputs("p4", wave, [(0.5e-9, 1e-9)], [(4.5e-9, 50e-12)], VDD)


@pytest.mark.parametrize("start_b, width_b, asked_b, message", [
    (4.502e-9, 1e-9,      [(4.5e-9, 1e-9)],                  "B pulse 1 rose at 4.5170 ns, not 4.5150 ns"),
    (4.5e-9,   1.002e-9,  [(4.5e-9, 1e-9)],                  "B pulse 1 1002.0 ps wide, not 1000.0 ps"),
    (4.5e-9,   1e-9,      [],                                "1 pulses on B, 0 expected"),
    (4.5e-9,   1e-9,      [(4.5e-9, 1e-9), (8.5e-9, 1e-9)],  "1 pulses on B, 2 expected"),
])
def test_inputs_off_the_case_fail(start_b, width_b, asked_b, message):
    t = np.arange(0.0, 13.5e-9, STEP)
    wave = {"time": t, "v(ina)": input_pulse(t, 0.5e-9, 1e-9), "v(inb)": input_pulse(t, start_b, width_b)}
    with pytest.raises(WaveError, match=message):
        cases.check_inputs("p4", wave, [(0.5e-9, 1e-9)], asked_b, VDD)


def test_input_cut_by_the_end_of_the_run_fails():
    t = np.arange(0.0, 5e-9, STEP)
    wave = {"time": t, "v(ina)": input_pulse(t, 0.5e-9, 1e-9), "v(inb)": input_pulse(t, 4.5e-9, 1e-9)}
    with pytest.raises(WaveError, match="B pulse 1 .* wide"):
        cases.check_inputs("p4", wave, [(0.5e-9, 1e-9)], [(4.5e-9, 1e-9)], VDD)


# ------------------------------------------------------------------------------
# Deck records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("far_cases_garbled.txt", r"far_cases_garbled.txt:2: 'failed' is not a number"),
    ("far_cases_short.txt",   r"far_cases_short.txt:3: unparsed line"),
    ("far_cases_twice.txt",   r"far_cases_twice.txt:2: p4 written twice"),
    ("far_cases_none.txt",    "not written by the deck"),
])
def test_bad_record_fails(name, message):
    with pytest.raises(WaveError, match=message):
        cases.read_record(CASES / name, far.FIELDS)


def test_empty_record_fails(tmp_path):
    (tmp_path / "cases.txt").write_text("")
    with pytest.raises(WaveError, match="empty record"):
        cases.read_record(tmp_path / "cases.txt", far.FIELDS)


def test_record_of_the_deck_is_read():
    record = cases.read_record(CASES / "far_cases.txt", far.FIELDS)
    cases.check_record("far_cases.txt", record, far.expected())
    assert record["m20"]["t_a"] == 2.05e-8


@pytest.mark.parametrize("old, new, message", [
    ("p10 5E-10 1.05E-08", "p10 5E-10 1.0501E-08", "p10 t_b is 1.0501e-08, not 1.05e-08"),
    ("p10 ",               "p12 ",                 "cases p4 p6 p12"),
])
def test_record_off_the_table_fails(tmp_path, old, new, message):
    path = tmp_path / "cases.txt"
    path.write_text((CASES / "far_cases.txt").read_text().replace(old, new))
    with pytest.raises(WaveError, match=message):
        cases.check_record(path, cases.read_record(path, far.FIELDS), far.expected())


def test_record_within_echo_precision_passes(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text((CASES / "far_cases.txt").read_text().replace("p10 5E-10 1.05E-08", "p10 5E-10 1.050001E-08"))
    cases.check_record(path, cases.read_record(path, far.FIELDS), far.expected())


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_silent_pairs(tmp_path, monkeypatch, capsys):
    printed = run_post(pair_folder(tmp_path), monkeypatch, capsys)
    assert printed["spikes"] == "0" and printed["full_spikes"] == "0"
    assert printed["sim_s"] == "21.50"


# A silent row counts a pulse of out whatever its width or height, once it
# passes 0.2 VDD; full_spikes keeps the firing rule beside it.
@pytest.mark.parametrize("width, peak, count, full", [
    (99e-12,  VDD,   "1", "0"),
    (101e-12, VDD,   "1", "1"),
    (1e-9,    0.89,  "1", "0"),
    (1e-9,    0.359, "0", "0"),
    (1e-9,    0.361, "1", "0"),
    (2e-12,   VDD,   "1", "0"),
])
def test_any_excursion_of_a_far_pair_counts(tmp_path, monkeypatch, capsys, width, peak, count, full):
    folder = pair_folder(tmp_path, spikes={"m6": [(9.5e-9, width, peak)]})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["spikes_m6"], printed["spikes"], printed["full_spikes"]) == (count, count, full)


def test_spikes_add_up_over_pairs(tmp_path, monkeypatch, capsys):
    spikes = {"p4": [(5.5e-9, 300e-12)], "p20": [(21.5e-9, 300e-12), (24.5e-9, 300e-12)]}
    printed = run_post(pair_folder(tmp_path, spikes=spikes), monkeypatch, capsys)
    assert (printed["spikes_p4"], printed["spikes_p20"], printed["spikes"]) == ("1", "2", "3")


@pytest.mark.parametrize("lows", [{"p4": 1.2, "m4": 1.4}, {"p4": 1.4, "m4": 1.2}])
def test_least_membrane_in_either_order(tmp_path, monkeypatch, capsys, lows):
    printed = run_post(pair_folder(tmp_path, mem=lows), monkeypatch, capsys)
    assert printed["mem_min_v"] == "1.2000"


@pytest.mark.parametrize("peaks", [("p6", "m10"), ("m10", "p6")])
def test_greatest_peak_in_either_order(tmp_path, monkeypatch, capsys, peaks):
    folder = pair_folder(tmp_path)
    for name, peak in zip(peaks, (0.7, 0.3)):
        path = folder / f"wave_{name}.txt"
        data = np.loadtxt(path, skiprows=1)
        data[len(data) // 2, 1] = peak
        np.savetxt(path, data, fmt="%.10e", header=path.read_text().splitlines()[0], comments="")
    printed = run_post(folder, monkeypatch, capsys)
    assert printed["peak_out_v"] == "0.7000"
    assert printed["spikes"] == "1" and printed["full_spikes"] == "0"


def test_late_input_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="p4: B pulse 1 rose at 4.5170 ns"):
        run_post(pair_folder(tmp_path, shift_b=2e-12), monkeypatch, capsys)


def test_missing_wave_fails(tmp_path, monkeypatch, capsys):
    folder = pair_folder(tmp_path)
    (folder / "wave_m20.txt").unlink()
    with pytest.raises(WaveError, match="wave_m20.txt: no such wave file"):
        run_post(folder, monkeypatch, capsys)


def test_wave_without_membrane_fails(tmp_path, monkeypatch, capsys):
    folder = pair_folder(tmp_path)
    path = folder / "wave_p6.txt"
    path.write_text(path.read_text().replace("v(xdut.mem)", "v(mem)", 1))
    with pytest.raises(WaveError, match=r"no column v\(xdut.mem\)"):
        run_post(folder, monkeypatch, capsys)


def test_record_that_lacks_a_case_fails(tmp_path, monkeypatch, capsys):
    folder = pair_folder(tmp_path)
    lines = (folder / "cases.txt").read_text().splitlines()
    (folder / "cases.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveError, match="not p4 p6 p10 p20 m4 m6 m10 m20"):
        run_post(folder, monkeypatch, capsys)


def test_missing_clock_fails(tmp_path, monkeypatch, capsys):
    folder = pair_folder(tmp_path)
    (folder / "clock.txt").write_text("100.00\n")
    with pytest.raises(WaveError, match="1 stamps, 2 expected"):
        run_post(folder, monkeypatch, capsys)


def truncate(path, end):
    """A wave file cut at end, as a run that stopped early leaves it."""
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[data[:, 0] <= end], fmt="%.10e", header=path.read_text().splitlines()[0], comments="")


# B of p20 is due at 20.5 ns and the run stops at 28.5 ns; cut at 13.5 ns,
# the wave holds no B pulse, which parking by the wave's own end would accept.
@pytest.mark.parametrize("end", [13.5e-9, 28.49e-9])
def test_wave_cut_before_its_stop_time_fails(tmp_path, monkeypatch, capsys, end):
    folder = pair_folder(tmp_path)
    truncate(folder / "wave_p20.txt", end)
    with pytest.raises(WaveError, match="p20: the wave runs from 0.0000 to .* ns, not from 0 to 28.5000 ns"):
        run_post(folder, monkeypatch, capsys)

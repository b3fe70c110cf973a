# ==============================================================================
# tests/test_rate.py   slots, bursts and highest rate of the rate bench
# ==============================================================================

import numpy as np
import pytest

from inilay import cases, waves
from inilay.waves import WaveError
from support import bench_module
from test_far import VDD, input_pulse, output_spike, write_wave

rate = bench_module("rate")

STEP    = 5e-12
LATENCY = 0.8e-9


def burst_wave(case, missing=(), doubled=(), extra=()):
    """Inputs of a burst and one spike a pair, less the missing pairs, twice for the doubled ones."""
    t = np.append(np.arange(0.0, case["t_stop"] - STEP / 2, STEP), case["t_stop"])
    starts = [rate.T_FIRST + k * case["t_period"] for k in range(rate.PAIRS)]
    inputs = sum(input_pulse(t, start, case["t_w"]) for start in starts)
    out = np.zeros_like(t)
    for k, start in enumerate(starts):
        if k not in missing:
            out = np.maximum(out, output_spike(t, start + LATENCY, 300e-12))
        if k in doubled:
            out = np.maximum(out, output_spike(t, start + LATENCY + 0.5e-9, 300e-12))
    for start, width in extra:
        out = np.maximum(out, output_spike(t, start, width))
    return t, {"v(out)": out, "v(ina)": inputs, "v(inb)": inputs}


def rate_folder(folder, count=len(rate.RATES), faults=None, crossings=None):
    """A rate run folder with count bursts; faults maps a rate to burst_wave's keywords."""
    faults, crossings = faults or {}, crossings or {}
    lines = []
    for name, case in rate.expected(count).items():
        t, columns = burst_wave(case, **faults.get(name, {}))
        write_wave(folder / f"wave_{name[1:]}.txt", t, columns)
        found = crossings.get(name, len(waves.spans(t, columns["v(out)"], waves.SPIKE_HIGH * VDD)))
        lines.append(f"{name} {case['t_period']:.6g} {case['t_w']:.6g} {case['t_stop']:.6g} {found}")
    (folder / "bursts.txt").write_text("\n".join(lines) + "\n")
    (folder / "clock.txt").write_text("100.00\n156.00\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rate.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------------------
# Highest rate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("passed, best", [
    ([(50, True), (100, True), (200, False)],  100),
    ([(50, True), (100, False), (200, True)],  50),
    ([(50, False), (100, True), (200, True)],  0),
    ([(50, True), (100, True), (200, True)],   200),
    ([(50, True)],                             50),
    ([],                                       0),
])
def test_highest_rate_below_the_first_failure(passed, best):
    assert rate.max_rate(passed) == best


# ------------------------------------------------------------------------------
# Pair slots
# ------------------------------------------------------------------------------

def test_one_spike_in_each_slot():
    counts, early = cases.per_pair([7.8e-9, 27.8e-9, 47.8e-9], [7e-9, 27e-9, 47e-9])
    assert (counts, early) == ([1, 1, 1], 0)


@pytest.mark.parametrize("spikes, counts, early", [
    ([7.8e-9, 47.8e-9],                   [1, 0, 1], 0),
    ([7.8e-9, 27.8e-9, 28.3e-9, 47.8e-9], [1, 2, 1], 0),
    ([6.9e-9, 7.8e-9, 27.8e-9, 47.8e-9],  [1, 1, 1], 1),
    ([7.8e-9, 26.999e-9, 47.8e-9],        [2, 0, 1], 0),
    ([7.8e-9, 27e-9, 47.8e-9],            [1, 1, 1], 0),
    ([7.8e-9, 27.8e-9, 60e-9],            [1, 1, 1], 0),
])
def test_spikes_fall_into_their_slots(spikes, counts, early):
    assert cases.per_pair(spikes, [7e-9, 27e-9, 47e-9]) == (counts, early)


@pytest.mark.parametrize("starts", [[], [7e-9, 7e-9], [27e-9, 7e-9]])
def test_slots_need_rising_starts(starts):
    with pytest.raises(WaveError, match="pair starts"):
        cases.per_pair([8e-9], starts)


@pytest.mark.parametrize("missing, good", [((), 20), ((13,), 19)])
def test_burst_with_a_missing_spike(missing, good):
    case = rate.expected(1)["r50"]
    t, columns = burst_wave(case, missing=missing)
    wave = {"time": t, **columns}
    spikes, counts, early = cases.burst_figures("r50", wave, rate.T_FIRST, case["t_period"], case["t_w"],
                                                rate.PAIRS, VDD, case["t_stop"])
    assert (len(spikes), sum(count == 1 for count in counts), early) == (good, good, 0)


def test_burst_with_a_pulse_too_few_fails():
    case = rate.expected(1)["r50"]
    t, columns = burst_wave(case)
    columns["v(inb)"] = columns["v(inb)"] * (t < rate.T_FIRST + 19 * case["t_period"])
    with pytest.raises(WaveError, match="r50: 19 pulses on B, 20 expected"):
        cases.burst_figures("r50", {"time": t, **columns}, rate.T_FIRST, case["t_period"], case["t_w"],
                            rate.PAIRS, VDD, case["t_stop"])


# ------------------------------------------------------------------------------
# Burst record
# ------------------------------------------------------------------------------

def record_text(count, crossings):
    return "".join(f"{name} {case['t_period']:.6g} {case['t_w']:.6g} {case['t_stop']:.6g} {found}\n"
                   for (name, case), found in zip(rate.expected(count).items(), crossings))


@pytest.mark.parametrize("count, crossings", [(7, [20] * 7), (3, [20, 20, 19]), (1, [21])])
def test_burst_record_that_stops_at_a_short_count(tmp_path, count, crossings):
    path = tmp_path / "bursts.txt"
    path.write_text(record_text(count, crossings))
    assert list(rate.check_bursts(path, cases.read_record(path, rate.FIELDS))) == list(rate.expected(count))


@pytest.mark.parametrize("text, message", [
    (record_text(3, [20, 19, 20]),                          "found 19 crossings at r100 and went on"),
    (record_text(3, [20, 20, 20]),                          "stopped after r200 with 20 crossings"),
    (record_text(2, [20, 19.5]),                            "r100 crossing count 19.5 is no count"),
    (record_text(2, [20, 19]).replace("r100", "r150"),      "cases r50 r150, not r50 r100"),
    (record_text(2, [20, 19]).replace("1e-08", "9.9e-09"),  "r100 t_period is 9.9e-09, not 1e-08"),
    (record_text(7, [20] * 7) + "r700 1.42857e-09 1e-09 4.75714e-08 20\n", "8 bursts, at most 7 expected"),
])
def test_burst_record_off_the_search_fails(tmp_path, text, message):
    path = tmp_path / "bursts.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        rate.check_bursts(path, cases.read_record(path, rate.FIELDS))


@pytest.mark.parametrize("width, passes", [(1.16e-9, True), (1.17e-9, False)])
def test_low_time_of_the_inputs_just_past_the_limit(tmp_path, monkeypatch, width, passes):
    monkeypatch.setattr(rate, "T_WIDTH", width)
    path = tmp_path / "bursts.txt"
    path.write_text(record_text(7, [20] * 7))
    if passes:
        rate.check_bursts(path, cases.read_record(path, rate.FIELDS))
    else:
        with pytest.raises(WaveError, match="r600: inputs low for 0.497 ns, less than 0.5 ns"):
            rate.check_bursts(path, cases.read_record(path, rate.FIELDS))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_every_rate_passes(tmp_path, monkeypatch, capsys):
    printed = run_post(rate_folder(tmp_path), monkeypatch, capsys)
    assert printed["max_rate_mhz"] == "600"
    assert printed["good_pairs_600mhz"] == "20" and printed["sim_s"] == "56.00"


@pytest.mark.parametrize("fault, best", [({"missing": (7,)}, "400"), ({"doubled": (0,)}, "400"),
                                         ({"extra": [(6.5e-9, 300e-12)]}, "400")])
def test_search_stops_at_the_first_burst_that_fails(tmp_path, monkeypatch, capsys, fault, best):
    printed = run_post(rate_folder(tmp_path, count=6, faults={"r500": fault}), monkeypatch, capsys)
    assert printed["max_rate_mhz"] == best
    assert "good_pairs_600mhz" not in printed


def test_lowest_rate_failing_gives_zero(tmp_path, monkeypatch, capsys):
    printed = run_post(rate_folder(tmp_path, count=1, faults={"r50": {"missing": (19,)}}), monkeypatch, capsys)
    assert (printed["good_pairs_50mhz"], printed["max_rate_mhz"]) == ("19", "0")


def test_narrow_glitch_stops_the_search_but_passes_the_burst(tmp_path, monkeypatch, capsys):
    folder = rate_folder(tmp_path, count=3, faults={"r200": {"extra": [(20e-9, 50e-12)]}})
    printed = run_post(folder, monkeypatch, capsys)
    assert (printed["good_pairs_200mhz"], printed["max_rate_mhz"]) == ("20", "200")


def test_recount_of_crossings_off_the_deck_fails(tmp_path, monkeypatch, capsys):
    folder = rate_folder(tmp_path, count=2, faults={"r100": {"missing": (3,)}}, crossings={"r100": 18})
    with pytest.raises(WaveError, match="r100: the deck counted 18 crossings of 1.6200 V, the wave holds 19"):
        run_post(folder, monkeypatch, capsys)


def test_missing_burst_wave_fails(tmp_path, monkeypatch, capsys):
    folder = rate_folder(tmp_path, count=2, faults={"r100": {"missing": (3,)}})
    (folder / "wave_100.txt").unlink()
    with pytest.raises(WaveError, match="wave_100.txt: no such wave file"):
        run_post(folder, monkeypatch, capsys)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    folder = rate_folder(tmp_path, count=2, faults={"r100": {"missing": (3,)}})
    (folder / "bursts.txt").unlink()
    with pytest.raises(WaveError, match="bursts.txt: not written by the deck"):
        run_post(folder, monkeypatch, capsys)


def test_burst_wave_cut_before_its_stop_time_fails():
    case = rate.expected(1)["r50"]
    t, columns = burst_wave(case)
    cut = t <= case["t_stop"] - 1e-9
    wave = {"time": t[cut], **{name: values[cut] for name, values in columns.items()}}
    with pytest.raises(WaveError, match="r50: the wave runs from 0.0000 to .* ns, not from 0 to 413.0000 ns"):
        cases.burst_figures("r50", wave, rate.T_FIRST, case["t_period"], case["t_w"], rate.PAIRS, VDD,
                            case["t_stop"])

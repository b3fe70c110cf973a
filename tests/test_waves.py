# ==============================================================================
# tests/test_waves.py   wave file reading and spike counting
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from inilay import waves
from inilay.waves import WaveError
from support import SLEW, STEP, trace

CASES = Path(__file__).parent / "cases"
VDD   = 1.8
HIGH  = 0.9 * VDD
WIDTH = 100e-12


def with_floor(t, v, start, floor):
    """v held at floor from start on, so that a spike that falls there never returns low."""
    return np.where(t >= start, np.maximum(v, floor), v)


# ------------------------------------------------------------------------------
# Spikes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plateau, count", [(95e-12, 0), (97e-12, 1)])
def test_spike_width_limit(plateau, count):
    t, v = trace((0.5e-9, plateau, VDD))
    assert waves.widest(t, v, HIGH) == pytest.approx(plateau + 0.2 * SLEW, abs=1e-15)
    assert waves.spikes(t, v, VDD) == count


@pytest.mark.parametrize("peak, count", [(1.619, 0), (1.621, 1)])
def test_spike_level_limit(peak, count):
    t, v = trace((0.5e-9, 500e-12, peak))
    assert waves.spikes(t, v, VDD) == count


@pytest.mark.parametrize("vdd, count", [(1.6, 1), (1.95, 0)])
def test_spike_level_follows_the_supply(vdd, count):
    t, v = trace((0.5e-9, 500e-12, 1.7))
    assert waves.spikes(t, v, vdd) == count


@pytest.mark.parametrize("floor, count", [(0.181, 0), (0.179, 1)])
def test_spike_must_return_below_a_tenth(floor, count):
    t, v = trace((0.5e-9, 300e-12, VDD))
    v = with_floor(t, v, 0.6e-9, floor)
    assert waves.spikes(t, v, VDD) == count
    assert waves.excursions(t, v, VDD) == 1


def test_stretches_without_a_return_between_are_one_spike():
    t, v = trace((0.3e-9, 200e-12, VDD), (0.8e-9, 200e-12, VDD), (1.5e-9, 200e-12, VDD))
    v = np.where((t > 0.4e-9) & (t < 0.9e-9), np.maximum(v, 0.5), v)
    assert waves.spikes(t, v, VDD) == 2
    assert [round(start * 1e12) for start, _ in waves.spike_spans(t, v, VDD)] == [318, 1518]


def test_two_spikes_in_one_trace():
    t, v = trace((0.3e-9, 200e-12, VDD), (1.2e-9, 200e-12, VDD))
    assert waves.spikes(t, v, VDD) == 2
    assert len(waves.spans(t, v, HIGH)) == 2


@pytest.mark.parametrize("start, count", [(1.5e-9, 1), (1.85e-9, 0), (1.95e-9, 0)])
def test_spike_cut_by_the_end_of_the_trace_does_not_count(start, count):
    t, v = trace((start, 400e-12, VDD))
    assert waves.spikes(t, v, VDD) == count
    assert waves.excursions(t, v, VDD) == 1


@pytest.mark.parametrize("peak, count", [(0.359, 0), (0.361, 1)])
def test_excursion_of_any_length(peak, count):
    t, v = trace((0.5e-9, 1e-12, peak))
    assert waves.excursions(t, v, VDD) == count
    assert waves.spikes(t, v, VDD) == 0


def test_flat_trace_has_no_spike():
    t, v = trace()
    assert waves.spans(t, v, HIGH) == []
    assert waves.widest(t, v, HIGH) == 0.0
    assert waves.spikes(t, v, VDD) == waves.excursions(t, v, VDD) == 0


def test_unequal_trace_raises():
    with pytest.raises(WaveError, match="same length"):
        waves.spikes([0.0, 1.0, 2.0], [0.0, 1.0], VDD)


def test_wave_of_a_uic_run_may_start_one_step_late():
    t, _ = trace()
    waves.check_span("w", t[1:] + 0.099e-9 - t[1], 2.099e-9)
    with pytest.raises(WaveError, match="runs from 0.1010 to"):
        waves.check_span("w", t[1:] + 0.101e-9 - t[1], 2.101e-9)


@pytest.mark.parametrize("stop, message", [
    (2e-9,       None),
    (2.002e-9,   "runs from 0.0000 to 2.0000 ns, not from 0 to 2.0020 ns"),
    (1.998e-9,   "not from 0 to 1.9980 ns"),
])
def test_wave_must_reach_its_stop_time(stop, message):
    t, _ = trace()
    if message is None:
        waves.check_span("w", t, stop)
    else:
        with pytest.raises(WaveError, match=message):
            waves.check_span("w", t, stop)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_two_spikes():
    wave = waves.read(CASES / "wave_two_spikes.txt", ["v(out)"])
    assert list(wave) == ["time", "v(out)"]
    assert len(wave["time"]) == 10
    assert waves.spikes(wave["time"], wave["v(out)"], VDD) == 2


@pytest.mark.parametrize("name, message", [
    ("wave_missing.txt",     "no such wave file"),
    ("wave_header_only.txt", "at least 2"),
    ("wave_truncated.txt",   "2 values under 3 names"),
    ("wave_garbled.txt",     "unparsed line"),
])
def test_bad_wave_file_raises(name, message):
    with pytest.raises(WaveError, match=message):
        waves.read(CASES / name, ["v(out)"])


def test_empty_wave_file_raises(tmp_path):
    path = tmp_path / "wave_empty.txt"
    path.write_text("")
    with pytest.raises(WaveError, match="empty"):
        waves.read(path, ["v(out)"])


def test_missing_column_raises():
    with pytest.raises(WaveError, match=r"no column v\(pa\)"):
        waves.read(CASES / "wave_two_spikes.txt", ["v(out)", "v(pa)"])


def test_stamps(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text("100.25\n112.75\n")
    assert waves.stamps(path, 2) == [100.25, 112.75]
    path.write_text("100.25\n")
    with pytest.raises(WaveError, match="1 stamps, 2 expected"):
        waves.stamps(path, 2)
    path.write_text("100.25\nsh: date: not found\n")
    with pytest.raises(WaveError):
        waves.stamps(path, 2)
    with pytest.raises(WaveError, match="no such stamp file"):
        waves.stamps(tmp_path / "none.txt", 2)

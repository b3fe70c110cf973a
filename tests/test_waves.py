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
LEVEL = 0.9
WIDTH = 100e-12


# ------------------------------------------------------------------------------
# Spikes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plateau, count", [(79e-12, 0), (81e-12, 1)])
def test_spike_width_limit(plateau, count):
    t, v = trace((0.5e-9, plateau, 1.8))
    assert waves.widest(t, v, LEVEL) == pytest.approx(plateau + SLEW, abs=1e-15)
    assert waves.spikes(t, v, LEVEL, WIDTH) == count


@pytest.mark.parametrize("peak, count", [(0.899, 0), (0.901, 1)])
def test_spike_level_limit(peak, count):
    t, v = trace((0.5e-9, 500e-12, peak))
    assert waves.spikes(t, v, LEVEL, WIDTH) == count


def test_two_spikes_in_one_trace():
    t, v = trace((0.3e-9, 200e-12, 1.8), (1.2e-9, 200e-12, 1.8))
    assert waves.spikes(t, v, LEVEL, WIDTH) == 2
    assert len(waves.spans(t, v, LEVEL)) == 2


@pytest.mark.parametrize("start, count", [(1.85e-9, 1), (1.95e-9, 0)])
def test_trace_that_ends_high(start, count):
    t, v = trace((start, 1e-9, 1.8))
    (rise, fall), = waves.spans(t, v, LEVEL)
    assert fall == t[-1]
    assert waves.spikes(t, v, LEVEL, WIDTH) == count


def test_flat_trace_has_no_spike():
    t, v = trace()
    assert waves.spans(t, v, LEVEL) == []
    assert waves.widest(t, v, LEVEL) == 0.0


def test_unequal_trace_raises():
    with pytest.raises(WaveError, match="same length"):
        waves.spikes([0.0, 1.0, 2.0], [0.0, 1.0], LEVEL, WIDTH)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_two_spikes():
    wave = waves.read(CASES / "wave_two_spikes.txt", ["v(out)"])
    assert list(wave) == ["time", "v(out)"]
    assert len(wave["time"]) == 10
    assert waves.spikes(wave["time"], wave["v(out)"], LEVEL, WIDTH) == 2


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

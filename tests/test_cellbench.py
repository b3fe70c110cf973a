# ==============================================================================
# tests/test_cellbench.py   input check and run records of the cell bench
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from inilay.waves import WaveError

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("cellbench", ROOT / "benches" / "cellbench.py")
cellbench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cellbench)

VDD  = 1.8
STEP = 1e-12
SLEW = 30e-12


def input_pulse(t, start, width=0.25e-9):
    """Active-low pulse whose half-supply width is `width`."""
    corners = [start - SLEW / 2, start + SLEW / 2, start + width - SLEW / 2, start + width + SLEW / 2]
    return np.interp(t, corners, [VDD, 0.0, 0.0, VDD])


def wave(a_start, b_start, width=0.25e-9):
    t = np.arange(0.0, 40e-9, STEP)
    b = np.full_like(t, VDD) if b_start is None else input_pulse(t, b_start)
    return {"time": t, "v(pa)": input_pulse(t, a_start, width), "v(pb)": b}


# ------------------------------------------------------------------------------
# Inputs as applied
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("probe, a_start, b_start", [
    ("p0p5",   30e-9, 30.5e-9),
    ("p0p5",   30e-9, 30.5005e-9),
    ("m4",     34e-9, 30e-9),
    ("single", 30e-9, None),
])
def test_inputs_as_asked_pass(probe, a_start, b_start):
    cellbench.check_inputs(probe, wave(a_start, b_start), VDD)


@pytest.mark.parametrize("probe, a_start, b_start, width, message", [
    ("p0p5",   30e-9, 30.502e-9, 0.25e-9,  "B fell"),
    ("m4",     30e-9, 34e-9,     0.25e-9,  "B fell"),
    ("p0p5",   30e-9, None,      0.25e-9,  "0 on B"),
    ("single", 30e-9, 31e-9,     0.25e-9,  "1 on B"),
    ("p0",     30e-9, 30e-9,     0.252e-9, "A pulse"),
])
def test_inputs_off_the_probe_fail(probe, a_start, b_start, width, message):
    with pytest.raises(WaveError, match=message):
        cellbench.check_inputs(probe, wave(a_start, b_start, width), VDD)


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

RECORD = """cellbench tt: probes=9, spikes_p0=1, width_p0_ps=651.3
Not a sign-off. Extracted netlists
wall_s = 18.00
"""


def test_run_record_is_read(tmp_path):
    path = tmp_path / "extracted.tt.txt"
    path.write_text(RECORD)
    figures = cellbench.run_figures(path)
    assert figures["spikes_p0"] == 1
    assert figures["wall_s_per_probe"] == pytest.approx(2.0)


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("wall_s = 18.00\n", ""),  "no figures or no wall time"),
    (RECORD.replace("cellbench tt: ", ""),    "no figures or no wall time"),
    (RECORD.replace("=651.3", "=failed"),     "unparsed figure"),
])
def test_bad_run_record_fails(tmp_path, text, message):
    path = tmp_path / "extracted.tt.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        cellbench.run_figures(path)


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(WaveError, match="no such run record"):
        cellbench.run_figures(tmp_path / "none.txt")
    with pytest.raises(WaveError, match="no run records"):
        cellbench.table([])

# ==============================================================================
# tests/test_delaytap.py   figures and bounds of the delay tap bench
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from inilay.waves import WaveError
from support import ROOT, bench_module
from test_far import write_wave

delaytap = bench_module("delaytap")

VDD     = 1.8
STEP    = 1e-12
START   = 0.5e-9
WIDTH   = 1e-9
SLEW    = 50e-12
STOP    = 4e-9
IN_RISE = START + SLEW / 2 + 60e-12
SOURCE  = f"source {START:g} {WIDTH:g} {SLEW:g} {STOP:g}\n"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def pulse(t, rise, fall, rise_time, fall_time, peak=VDD):
    """Trapezoid crossing half supply at rise and fall, with the given 10 to 90 % edges at full swing."""
    up, down = rise_time / 0.8, fall_time / 0.8
    return np.interp(t, [rise - up / 2, rise + up / 2, fall - down / 2, fall + down / 2],
                     [0.0, peak, peak, 0.0], left=0.0, right=0.0)


def tap_folder(folder, delay=62e-12, delay_fall=65e-12, rise_time=34e-12, fall_time=27e-12,
               stop=STOP, out=None, pre_o=None):
    """A run folder as the deck leaves it; the tap's input is a 1 ns pulse with 30 ps edges."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    in_fall = IN_RISE + WIDTH
    out_rise, out_fall = IN_RISE + delay, in_fall + delay_fall
    columns = {
        "v(src)":   np.interp(t, [START, START + SLEW, START + WIDTH, START + WIDTH + SLEW],
                              [0.0, VDD, VDD, 0.0], left=0.0, right=0.0),
        "v(in)":    pulse(t, IN_RISE, in_fall, 30e-12, 30e-12),
        "v(out)":   pulse(t, out_rise, out_fall, rise_time, fall_time) if out is None else out(t),
        "v(next)":  pulse(t, out_rise + 60e-12, out_fall + 60e-12, 30e-12, 30e-12),
        "v(pre_o)": VDD - pulse(t, out_rise + 0.2e-9, out_rise + 0.35e-9, 20e-12, 20e-12)
                    if pre_o is None else pre_o(t),
    }
    write_wave(folder / "wave.txt", t, columns)
    (folder / "source.txt").write_text(SOURCE)
    (folder / "clock.txt").write_text("100.00\n105.12\n")
    return folder


def run_post(folder, monkeypatch, capsys):
    """Figures that the post script prints, and its error or None."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    error = None
    try:
        delaytap.main()
    except WaveError as raised:
        error = str(raised)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()), error


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_clean_run(tmp_path, monkeypatch, capsys):
    found, error = run_post(tap_folder(tmp_path), monkeypatch, capsys)
    assert error is None
    assert found == {"tap_delay_ps": "62.0000", "tap_delay_fall_ps": "65.0000", "tap_width_ns": "1.0030",
                     "tap_rise_ps": "34.0000", "tap_fall_ps": "27.0000", "sim_s": "5.12"}


# ------------------------------------------------------------------------------
# Bounds, each passed at its limit and failed just past it
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, name, value, passes", [
    ({"delay": 249.5e-12},                          "tap_delay_ps",      "249.5000", True),
    ({"delay": 250.5e-12},                          "tap_delay_ps",      "250.5000", False),
    ({"delay": 0.5e-12},                            "tap_delay_ps",      "0.5000",   True),
    ({"delay": -0.5e-12},                           "tap_delay_ps",      "-0.5000",  False),
    ({"delay_fall": 249.5e-12},                     "tap_delay_fall_ps", "249.5000", True),
    ({"delay_fall": 250.5e-12},                     "tap_delay_fall_ps", "250.5000", False),
    ({"delay_fall": -0.5e-12},                      "tap_delay_fall_ps", "-0.5000",  False),
    ({"delay": 200.0e-12, "delay_fall": 0.5e-12},   "tap_width_ns",      "0.8005",   True),
    ({"delay": 210.0e-12, "delay_fall": 9.5e-12},   "tap_width_ns",      "0.7995",   False),
    ({"delay": 10.0e-12, "delay_fall": 209.5e-12},  "tap_width_ns",      "1.1995",   True),
    ({"delay": 10.0e-12, "delay_fall": 210.5e-12},  "tap_width_ns",      "1.2005",   False),
    ({"rise_time": 149.5e-12},                      "tap_rise_ps",       "149.5000", True),
    ({"rise_time": 150.5e-12},                      "tap_rise_ps",       "150.5000", False),
    ({"fall_time": 149.5e-12},                      "tap_fall_ps",       "149.5000", True),
    ({"fall_time": 150.5e-12},                      "tap_fall_ps",       "150.5000", False),
])
def test_bound_just_past_its_limit(tmp_path, monkeypatch, capsys, changes, name, value, passes):
    found, error = run_post(tap_folder(tmp_path, **changes), monkeypatch, capsys)
    assert found[name] == value
    if passes:
        assert error is None
    else:
        assert error == f"{name} = {value} is outside " + {
            "tap_delay_ps": "0 to 250", "tap_delay_fall_ps": "0 to 250", "tap_width_ns": "0.8 to 1.2",
            "tap_rise_ps": "0 to 150", "tap_fall_ps": "0 to 150"}[name]


CLEAN = {"tap_delay_ps": 62.0, "tap_delay_fall_ps": 65.0, "tap_width_ns": 1.003,
         "tap_rise_ps": 34.0, "tap_fall_ps": 27.0}


# No wave gives an edge time of 0, since its 10 and 90 % crossings are
# interpolated at distinct times, so the lower bound is tried directly.
@pytest.mark.parametrize("name", ["tap_rise_ps", "tap_fall_ps"])
def test_edge_at_zero_fails(name):
    delaytap.check_bounds(CLEAN | {name: 0.5})
    with pytest.raises(WaveError, match=f"{name} = 0.0000 is outside 0 to 150"):
        delaytap.check_bounds(CLEAN | {name: 0.0})


# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

def two_pulses(t):
    return pulse(t, IN_RISE + 62e-12, IN_RISE + 0.4e-9, 30e-12, 30e-12) + \
        pulse(t, IN_RISE + 0.6e-9, IN_RISE + 1.06e-9, 30e-12, 30e-12)


@pytest.mark.parametrize("changes, message", [
    ({"out": two_pulses},                                                      "out: 2 pulses above 0.9 V"),
    ({"out": lambda t: pulse(t, 0.65e-9, 1.65e-9, 34e-12, 27e-12, peak=1.5)},  "out: 0 stretches above 1.6200 V"),
    ({"out": lambda t: 0.2 + pulse(t, 0.65e-9, 1.65e-9, 34e-12, 27e-12, peak=1.6)},
     "out: starts at 0.2000 V"),
    ({"pre_o": lambda t: np.full_like(t, VDD)},                                "pre_o: starts at 1.8000 V with 0 pulses"),
    ({"pre_o": lambda t: np.zeros_like(t)},                                    "pre_o: starts at 0.0000 V"),
    ({"stop": 3e-9},                                                           "wave.txt: the wave runs from 0.0000 to 3.0000 ns"),
])
def test_broken_run_fails(tmp_path, monkeypatch, capsys, changes, message):
    found, error = run_post(tap_folder(tmp_path, **changes), monkeypatch, capsys)
    assert found == {}
    assert error is not None and message in error


def garble(folder, name, text):
    path = folder / name
    if text is None:
        path.unlink()
    elif text.startswith("sed "):
        _, old, new = text.split(" ", 2)
        path.write_text(path.read_text().replace(old, new, 1))
    else:
        path.write_text(text)


@pytest.mark.parametrize("name, text, message", [
    ("wave.txt",   None,                                      "no such wave file"),
    ("wave.txt",   "",                                        "empty wave file"),
    ("wave.txt",   "sed 1.0000000000e-12 1.0000000000e-1x",   "unparsed line"),
    ("wave.txt",   "sed v(pre_o) v(pre_i)",                   "no column v(pre_o)"),
    ("source.txt", None,                                      "not written by the deck"),
    ("source.txt", "source 5E-10 1E-09 5E-11\n",              "a name and 4 values expected"),
    ("source.txt", "source 5E-10 x 5E-11 4E-09\n",            "'x' is not a number"),
    ("source.txt", SOURCE + "again 0 0 0 0\n",                "source alone expected"),
    ("source.txt", "source 6E-10 1E-09 5E-11 4E-09\n",        "src: pulse from 0.5250 to 1.5250 ns"),
    ("clock.txt",  None,                                      "no such stamp file"),
    ("clock.txt",  "100.00\n",                                "1 stamps, 2 expected"),
])
def test_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys, name, text, message):
    folder = tap_folder(tmp_path)
    garble(folder, name, text)
    _, error = run_post(folder, monkeypatch, capsys)
    assert error is not None and message in error


def test_script_exits_non_zero_on_a_garbled_wave(tmp_path):
    folder = tap_folder(tmp_path)
    garble(folder, "wave.txt", "sed 1.0000000000e-12 1.0000000000e-1x")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "delaytap.py")], capture_output=True,
                          text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "delaytap:" in done.stderr and "unparsed line" in done.stderr


def test_script_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveError, match="SIGNOFF_DIR is not set"):
        delaytap.main()

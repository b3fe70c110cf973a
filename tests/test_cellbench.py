# ==============================================================================
# tests/test_cellbench.py   input check and run records of the cell bench
# ==============================================================================


import numpy as np
import pytest

from inilay.waves import WaveError
from support import bench_module

cellbench = bench_module("cellbench")

VDD   = 1.8
STEP  = 1e-12
SLEW  = 30e-12
WIDTH = 0.15e-9


def input_pulse(t, start, width=0.15e-9):
    """Active-low pulse whose half-supply width is `width`."""
    corners = [start - SLEW / 2, start + SLEW / 2, start + width - SLEW / 2, start + width + SLEW / 2]
    return np.interp(t, corners, [VDD, 0.0, 0.0, VDD])


def wave(a_start, b_start, width=0.15e-9, step=STEP):
    t = np.arange(0.0, 40e-9, step)
    b = np.full_like(t, VDD) if b_start is None else input_pulse(t, b_start, width)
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
    cellbench.check_inputs(probe, wave(a_start, b_start), VDD, WIDTH)


@pytest.mark.parametrize("applied", [0.2495e-9, 0.2505e-9])
def test_width_of_the_pair_file_passes(applied):
    cellbench.check_inputs("p0", wave(30e-9, 30e-9, applied), VDD, 0.25e-9)


@pytest.mark.parametrize("applied, width", [(0.2515e-9, 0.25e-9), (0.25e-9, 0.15e-9)])
def test_width_off_the_pair_file_fails(applied, width):
    with pytest.raises(WaveError, match=f"A pulse .* not {width * 1e12:g} ps"):
        cellbench.check_inputs("p0", wave(30e-9, 30e-9, applied), VDD, width)


@pytest.mark.parametrize("probe, a_start, b_start, width, message", [
    ("p0p5",   30e-9, 30.502e-9, 0.15e-9,  "B fell"),
    ("m4",     30e-9, 34e-9,     0.15e-9,  "B fell"),
    ("p0p5",   30e-9, None,      0.15e-9,  "0 on B"),
    ("single", 30e-9, 31e-9,     0.15e-9,  "1 on B"),
    ("p0",     30e-9, 30e-9,     0.152e-9, "A pulse"),
])
def test_inputs_off_the_probe_fail(probe, a_start, b_start, width, message):
    with pytest.raises(WaveError, match=message):
        cellbench.check_inputs(probe, wave(a_start, b_start, width), VDD, WIDTH)


@pytest.mark.parametrize("b_width, fails", [(0.1505e-9, False), (0.1515e-9, True)])
def test_width_of_b_is_held_too(b_width, fails):
    applied = wave(30e-9, 30.5e-9)
    applied["v(pb)"] = input_pulse(applied["time"], 30.5e-9, b_width)
    if fails:
        with pytest.raises(WaveError, match="B pulse .* not 150 ps"):
            cellbench.check_inputs("p0p5", applied, VDD, WIDTH)
    else:
        cellbench.check_inputs("p0p5", applied, VDD, WIDTH)


# ------------------------------------------------------------------------------
# Refractory release
# ------------------------------------------------------------------------------

# The spike rises through 0.9 VDD at 12.09 ns. The rf trace falls through 1.3 V
# at 12.0478 ns and climbs back from 13 ns at 0.18 V/ns, through 1.3 V at 20.2222 ns.
LEVEL   = 1.3
RISE    = 12.09e-9
RELEASE = 20.2222e-9 - RISE
LOW     = 20.2222e-9 - 12.0478e-9


def spike_and_rf(peak=VDD, floor=0.0, top=VDD, risen=5e-9, back=0.0, end=30e-9, step=STEP):
    """Output spike at 12 ns and the rf trace around it, rf having risen through LEVEL after rst at risen."""
    t = np.arange(0.0, end, step)
    out = np.interp(t, [0, 12e-9, 12.1e-9, 12.5e-9, 12.6e-9], [0, 0, peak, peak, back])
    climb = (top - floor) / VDD * 10e-9
    after_rst = np.interp(t, [0, 2e-9, 2e-9 + (risen - 2e-9) * VDD / LEVEL], [0, 0, VDD])
    spiked = np.interp(t, [0, 12.02e-9, 12.12e-9, 13e-9, 13e-9 + climb], [VDD, VDD, floor, floor, top])
    return t, out, np.minimum(after_rst, spiked)


def test_refractory_figures():
    release, low = cellbench.refractory(*spike_and_rf(), LEVEL, VDD)
    assert release == pytest.approx(RELEASE, abs=1e-13)
    assert low == pytest.approx(LOW, abs=1e-13)


@pytest.mark.parametrize("shape", [
    {"peak": 0.901 * VDD},
    {"back": 0.099 * VDD},
    {"floor": LEVEL - 0.001},
    {"top": LEVEL + 0.001},
    {"risen": 12.04e-9},
])
def test_refractory_just_inside_passes(shape):
    cellbench.refractory(*spike_and_rf(**shape), LEVEL, VDD)


@pytest.mark.parametrize("shape, message", [
    ({"peak": 0.899 * VDD},     "no firing output spike"),
    ({"back": 0.101 * VDD},     "no firing output spike"),
    ({"floor": LEVEL + 0.001},  "rf stays above 1.3000 V"),
    ({"top": LEVEL - 0.001},    "still below 1.3000 V at the end"),
    ({"risen": 12.055e-9},      "not risen past 1.3000 V after rst"),
])
def test_refractory_off_the_trace_fails(shape, message):
    with pytest.raises(WaveError, match=message):
        cellbench.refractory(*spike_and_rf(**shape), LEVEL, VDD)


# The release counts from the first firing spike, so a stretch above 0.9 VDD
# that is too short to fire, ahead of it, does not move it.
def test_refractory_counts_from_the_firing_spike():
    t, out, rf = spike_and_rf()
    early = np.interp(t, [11e-9, 11.01e-9, 11.09e-9, 11.1e-9], [0, VDD, VDD, 0], left=0, right=0)
    release, _ = cellbench.refractory(t, np.maximum(out, early), rf, LEVEL, VDD)
    assert release == pytest.approx(RELEASE, abs=1e-13)


def probe_folder(folder, vtp, top=VDD, columns=cellbench.COLUMNS):
    """A run folder as the deck leaves it, with the spike and rf trace on p0 alone."""
    (folder / "pulse.txt").write_text("1.500000e-10\n")
    (folder / "vtp.txt").write_text(f"{vtp:.6e}\n")
    (folder / "clock.txt").write_text("100.00\n109.00\n")
    for probe, separation in cellbench.PROBES.items():
        lead = separation or 0.0
        a_start, b_start = 10e-9 + max(0.0, -lead) * 1e-9, 10e-9 + max(0.0, lead) * 1e-9
        probe_wave = wave(a_start, None if separation is None else b_start, step=5e-12)
        t, out, rf = spike_and_rf(top=top, end=40e-9, step=5e-12)
        if probe != "p0":
            out, rf = np.zeros_like(t), np.interp(t, [0, 2e-9, 5e-9], [0, 0, VDD])
        probe_wave |= {"v(out)": out, "v(mem)": np.zeros_like(t), "v(xn.rf)": rf}
        rows = np.column_stack([probe_wave[name] for name in ["time", *columns]])
        np.savetxt(folder / f"wave_{probe}.txt", rows, fmt="%.9e", header=" ".join(["time", *columns]),
                   comments="")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    cellbench.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_post_script_figures(tmp_path, monkeypatch, capsys):
    printed = run_post(probe_folder(tmp_path, 0.5), monkeypatch, capsys)
    assert printed["spikes_p0"] == "1" and printed["spikes_single"] == "0"
    assert printed["excursions_p0"] == "1" and printed["excursions_single"] == "0"
    assert printed["width_p0_ps"] == "420.0"
    assert (printed["rf_release_ns"], printed["rf_low_ns"]) == ("8.132", "8.174")
    assert printed["sim_s_per_probe"] == "1.000"


# The rf trace climbs back to 1.3 V, so it reaches VDD - |V_Tp| only while |V_Tp| > 0.5 V.
def test_post_script_level_just_reached(tmp_path, monkeypatch, capsys):
    printed = run_post(probe_folder(tmp_path, 0.501, top=1.3), monkeypatch, capsys)
    assert printed["rf_release_ns"] == "8.127"


def test_post_script_level_missed_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="still below 1.3010 V"):
        run_post(probe_folder(tmp_path, 0.499, top=1.3), monkeypatch, capsys)


def test_post_script_without_rf_fails(tmp_path, monkeypatch, capsys):
    folder = probe_folder(tmp_path, 0.5, columns=["v(out)", "v(mem)", "v(pa)", "v(pb)"])
    with pytest.raises(WaveError, match=r"no column v\(xn.rf\)"):
        run_post(folder, monkeypatch, capsys)


@pytest.mark.parametrize("name, text, message", [
    ("vtp.txt",   None,          "vtp.txt: not written by the deck"),
    ("vtp.txt",   "failed\n",    "'failed' is not a number"),
    ("vtp.txt",   "inf\n",       "not a finite number"),
    ("pulse.txt", "",            "pulse.txt: 0 values, 1 expected"),
    ("pulse.txt", "1.5e-10 2\n", "pulse.txt: 2 values, 1 expected"),
])
def test_post_script_bad_deck_record_fails(tmp_path, monkeypatch, capsys, name, text, message):
    folder = probe_folder(tmp_path, 0.5)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(WaveError, match=message):
        run_post(folder, monkeypatch, capsys)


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


def test_run_record_with_parameters_is_read(tmp_path):
    path = tmp_path / "extracted.ktau_low.txt"
    path.write_text(RECORD.replace("cellbench tt: ", "cellbench tt k_tau=0.62: "))
    assert cellbench.run_figures(path)["spikes_p0"] == 1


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

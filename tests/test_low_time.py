# ==============================================================================
# tests/test_low_time.py   low-time search of the pulsegen bench
# ==============================================================================

import re
import string
import subprocess
import tomllib

import pytest

from support import CASES, ROOT

# Marks the tests that run ngspice on a small deck, under a second each.
ngspice = pytest.mark.ngspice

STAND_IN   = CASES / "low_time_stand_in.sp"
FRAGMENTS  = ("low_time.ctl", "low_probe.ctl")
T_P        = 0.15
LOW_END    = 0.06
HIGH_END   = 1.0
RESOLUTION = 0.005
FIGURES    = ("low_min_ns", "low_bracketed", "probes")

# Only the second pulse's measures may fail, as in the bench's may_fail.
EXPECTED_ERROR = re.compile(r"^(Error: measure  (f2|r2)  when\(WHEN\) : out of interval"
                            r"| meas tran (f2|r2) when .* failed!)$")


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------

def search(tmp_path, least, above=T_P, below=0.0, t_p_ns=T_P, edits=()):
    """Figures and unexpected error lines of the bench's search over the stand-in.

    The stand-in's second pulse is above ns wide from a gap of least ns on and
    below ns wide under it, none for 0.
    """
    for name in FRAGMENTS:
        (tmp_path / name).write_text((ROOT / "benches" / name).read_text())
    deck = string.Template(STAND_IN.read_text()).substitute(
        least=f"{least}n", above=f"{above}n", below=f"{below}n", t_p_ns=t_p_ns)
    for old, new in edits:
        assert old in deck
        deck = deck.replace(old, new)
    (tmp_path / "stand_in.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], capture_output=True, text=True, cwd=tmp_path,
                          timeout=30)
    found = {name: float(value) for name, value in
             re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)$", done.stdout)}
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|Warning|meas .* failed)", line) and not EXPECTED_ERROR.match(line)]
    return found, errors, done.returncode


def clean_search(tmp_path, least, **options):
    found, errors, code = search(tmp_path, least, **options)
    assert code == 0 and not errors and set(found) == set(FIGURES), (found, errors)
    return found


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# below = 0 fails every second-pulse measure under the least gap, the case
# in which stale measures passed every probe down to the bisection's floor.
@ngspice
@pytest.mark.parametrize("least", [0.0605, 0.2345, 0.5, 0.9995])
@pytest.mark.parametrize("below", [0.0, 0.5 * T_P, 2 * T_P])
def test_search_finds_the_least_gap(tmp_path, least, below):
    found = clean_search(tmp_path, least, below=below)
    assert found["low_bracketed"] == 1
    assert least <= found["low_min_ns"] < least + RESOLUTION


@ngspice
@pytest.mark.parametrize("least", [1.0005, 5.0])
def test_no_full_pulse_at_the_high_end_is_invalid(tmp_path, least):
    found = clean_search(tmp_path, least)
    assert found == {"low_min_ns": -1, "low_bracketed": -1, "probes": 2}


@ngspice
@pytest.mark.parametrize("least", [0.0, 0.0595])
def test_full_pulse_at_the_low_end_is_a_flagged_bound(tmp_path, least):
    found = clean_search(tmp_path, least)
    assert found == {"low_min_ns": pytest.approx(LOW_END), "low_bracketed": 0, "probes": 2}


@ngspice
@pytest.mark.parametrize("ratio, full", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_full_means_within_10_percent(tmp_path, ratio, full):
    found = clean_search(tmp_path, 0.3, above=ratio * T_P)
    if full:
        assert found["low_bracketed"] == 1 and 0.3 <= found["low_min_ns"] < 0.3 + RESOLUTION
    else:
        assert found["low_bracketed"] == -1 and found["low_min_ns"] == -1


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

@ngspice
@pytest.mark.parametrize("t_p_ns", [0, -0.15])
def test_no_reference_width_runs_no_probe(tmp_path, t_p_ns):
    found = clean_search(tmp_path, 0.3, t_p_ns=t_p_ns)
    assert found == {"low_min_ns": -1, "low_bracketed": -1, "probes": 0}


@ngspice
def test_slew_above_half_the_high_end_runs_no_probe(tmp_path):
    found = clean_search(tmp_path, 0.3, edits=[("t_s=30p", "t_s=0.5n")])
    assert found == {"low_min_ns": -1, "low_bracketed": -1, "probes": 0}


@ngspice
def test_missing_reference_width_is_an_error(tmp_path):
    found, errors, _ = search(tmp_path, 0.3, edits=[("let t_p_ns", "let t_q_ns")])
    assert any("t_p_ns" in line for line in errors)
    assert found == {"low_min_ns": -1, "low_bracketed": -1, "probes": 0}


@ngspice
def test_missing_input_node_is_an_error(tmp_path):
    found, errors, _ = search(tmp_path, 0.3, edits=[("vin   in ", "vin   inx")])
    assert any("e2" in line for line in errors)
    assert found == {"low_min_ns": -1, "low_bracketed": -1, "probes": 2}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def source(text, name):
    """The lines of one element, with its continuations."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:1] == [name])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return lines[start:end]


def test_stand_in_drives_the_bench_input():
    bench = (ROOT / "benches" / "pulsegen.sp").read_text()
    stand_in = STAND_IN.read_text()
    assert source(bench, "vin") == source(stand_in, "vin")
    for deck in (bench, stand_in):
        assert ".csparam t_slew = {t_s}" in deck
        assert re.search(r"(?m)^\.param .*\bt_s=30p\b", deck)


def test_bench_includes_the_search_and_lists_its_measures():
    bench = (ROOT / "benches" / "pulsegen.sp").read_text()
    assert re.findall(r"(?m)^\.include (\S+)$", bench) == ["low_time.ctl", "low_probe.ctl"]
    assert re.search(r"(?m)^\.include low_probe\.ctl$", (ROOT / "benches" / "low_time.ctl").read_text())
    config = tomllib.loads((ROOT / "signoff" / "coincidence.toml").read_text())
    pulsegen = next(bench for bench in config["bench"] if bench["name"] == "pulsegen")
    assert sorted(pulsegen["may_fail"]) == ["f2", "r2"]


def test_probe_resets_its_measures_before_the_run():
    lines = [line.strip() for line in (ROOT / "benches" / "low_probe.ctl").read_text().splitlines()]
    run = lines.index("reset")
    for name in ("e2", "f2", "r2"):
        assert lines.index(f"let {name} = -1") < run
        assert any(line.startswith(f"meas tran {name} ") for line in lines[run:])

# ==============================================================================
# tests/test_shares.py   device patches, share search and records
# ==============================================================================

import math
import shutil

import pytest

from inilay import shares, sizing
from inilay.shares import ShareError
from support import CASES, ROOT

ngspice = pytest.mark.ngspice

FOLDER = CASES / "shares"
SMALL  = (FOLDER / "cells.spice").read_text()
CELLS  = "\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                   for name in ("pulse_gen", "dpi_synapse", "lif_neuron", "bias_slice", "coincidence"))


def body(text, cell):
    return shares.parse_netlist(text)[cell].lines


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def test_patch_shifts_every_finger_of_one_instance_only():
    patched = shares.patch(CELLS, "XPA", "Mps", 2.5e-3)
    before, after = shares.parse_netlist(CELLS), shares.parse_netlist(patched)

    assert set(after) == set(before) | {"pulse_gen_xpa_shift"}
    for cell in before:
        if cell != "coincidence":
            assert after[cell].lines == before[cell].lines
    top = dict(zip(before["coincidence"].lines, after["coincidence"].lines))
    changed = {old: new for old, new in top.items() if old != new}
    assert changed == {"XPA ina pa rst vp vdd vss pulse_gen": "XPA ina pa rst vp vdd vss pulse_gen_xpa_shift"}

    copy = after["pulse_gen_xpa_shift"].lines
    sources = [line for line in copy if line.startswith("V")]
    moved = [line for line in copy if line not in before["pulse_gen"].lines and not line.startswith("V")]
    assert len(sources) == 20 and len(moved) == 20
    assert all(line.startswith("XMps_") and line.split()[2] == f"vp_{line.split()[0]}_shift" for line in moved)
    assert [line for line in copy if line not in sources + moved] == \
        [line for line in before["pulse_gen"].lines if not line.startswith("XMps_")]


@pytest.mark.parametrize("instance, device, kind, sign", [
    ("XSB", "Mw", "nfet", -1),
    ("XN", "Mleak", "pfet", +1),
    ("XBS", "Mbt2", "nfet", -1),
])
def test_gate_source_raises_the_threshold_magnitude_of_either_kind(instance, device, kind, sign):
    for amount in (3e-3, -3e-3):
        lines = shares.patch(CELLS, instance, device, amount).splitlines()
        sources = [line.split() for line in lines if line.startswith(f"VX{device}")]
        assert sources
        for label, shifted, gate, value in sources:
            assert shifted.startswith(gate + "_") and float(value) == pytest.approx(sign * amount)


def test_mim_patch_adds_its_share_of_the_plate():
    lines = shares.patch(SMALL, "XL2", "Cc", 4e-3).splitlines()
    added = [line.split() for line in lines if line.startswith("CXCc_shift")]
    assert len(added) == 1
    assert added[0][1:3] == ["out", "vss"]
    assert float(added[0][3]) == pytest.approx(4e-3 * sizing.mim_cap(2, 2), rel=1e-5)


def test_small_netlist_devices_and_decoupling():
    parsed = shares.parse_netlist(SMALL)
    found = shares.devices(parsed, "leaf")
    assert list(found) == ["Ma", "Mb", "Mab", "Cc", "Cd"]
    assert found["Ma"].fingers == ["XMa_1", "XMa_2", "XMa_3"]
    assert [name for name, device in found.items() if device.decoupling] == ["Cd"]
    assert shares.instances(parsed) == {"XL1": "leaf", "XL2": "leaf", "XO": "other"}


def test_patch_of_one_leaf_leaves_the_other_and_the_same_name_elsewhere():
    patched = shares.parse_netlist(shares.patch(SMALL, "XL1", "Ma", 1e-3))
    assert patched["leaf"].lines == shares.parse_netlist(SMALL)["leaf"].lines
    assert patched["other"].lines == shares.parse_netlist(SMALL)["other"].lines
    assert [line.split()[-1] for line in patched["coincidence"].lines] == ["leaf_xl1_shift", "leaf", "other"]
    shifted = [line for line in patched["leaf_xl1_shift"].lines if "_shift" in line]
    assert len(shifted) == 6 and not any("XMab" in line for line in shifted)


@pytest.mark.parametrize("instance, device", [("XL3", "Ma"), ("XL1", "Mz"), ("XL1", "Ma_1"), ("XO", "Mb")])
def test_unknown_device_or_instance_fails(instance, device):
    with pytest.raises(ShareError):
        shares.patch(SMALL, instance, device, 1e-3)


def test_unknown_device_in_a_plan_fails():
    with pytest.raises(ShareError, match="no such device"):
        shares.plan(CELLS, only=[("XPA", "Mps"), ("XPA", "Mzz")])


def test_plan_holds_every_device_of_every_block_once():
    jobs, rows, mim = shares.plan(CELLS)
    assert mim is not None
    assert len(jobs) == len(rows) == len({(job.instance, job.device) for job in jobs})
    assert {job.instance for job in jobs} == set(shares.BLOCKS)
    mps = rows["XPA", "Mps"][2]
    assert mps == pytest.approx(sizing.sigma_vt("pfet_01v8", 0.5, 0.5, sizing.kit_matching()) / math.sqrt(20))


GARBLED = {
    "no ends":          SMALL.replace(".ends other", ""),
    "wrong ends":       SMALL.replace(".ends other", ".ends leaf"),
    "finger gap":       SMALL.replace("XMa_2 ", "XMa_4 "),
    "finger sizes":     SMALL.replace("XMa_2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5",
                                      "XMa_2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.6"),
    "no width":         SMALL.replace("XMb out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 ",
                                      "XMb out in vdd vdd sky130_fd_pr__pfet_01v8 "),
    "terminals":        SMALL.replace("XMb out in vdd vdd", "XMb out in vdd"),
    "unknown model":    SMALL.replace("XMab out bias vss vss sky130_fd_pr__nfet_01v8",
                                      "XMab out bias vss vss sky130_fd_pr__nfet_05v0"),
    "outside":          SMALL + "R1 a b 1k\n",
    "not an instance":  SMALL.replace("XO mid out vdd vss other", "R1 mid out 1k"),
    "continuation":     SMALL.replace(" w=1 l=0.15\n.ends other", "\n+ w=1 l=0.15\n.ends other"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_fails(case):
    with pytest.raises(ShareError):
        shares.patch(GARBLED[case], "XO", "Ma", 1e-3)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def brackets(tmp_path, text):
    path = tmp_path / "brackets.txt"
    path.write_text(text)
    return path


def test_brackets_read():
    assert shares.read_brackets(FOLDER / "brackets.txt") == {"pos": (1034, 1035), "neg": (987, 988)}


@pytest.mark.parametrize("text", [
    "shares pos 1034 1035\n",
    "shares pos 1034 1035\nshares pos 1034 1035\nshares neg 987 988\n",
    "mc pos 1034 1035\nshares neg 987 988\n",
    "shares pos 1034 1035 1\nshares neg 987 988\n",
    "shares pos 1034 x\nshares neg 987 988\n",
    "shares pos 1034 1035\nshares neg 987.5 988\n",
    "shares pos 1035 1035\nshares neg 987 988\n",
    "shares pos 1036 1035\nshares neg 987 988\n",
    "shares pos -1 1035\nshares neg 987 988\n",
    "shares pos 1034 -1\nshares neg 987 988\n",
    "",
])
def test_garbled_bracket_record_fails(tmp_path, text):
    with pytest.raises(ShareError):
        shares.read_brackets(brackets(tmp_path, text))


def test_missing_bracket_record_fails(tmp_path):
    with pytest.raises(ShareError, match="no such bracket record"):
        shares.read_brackets(tmp_path / "brackets.txt")


def test_bracket_just_past_its_resolution_fails(tmp_path):
    path = brackets(tmp_path, "shares pos 1034 1035\nshares neg 986 988\n")
    assert shares.read_brackets(path, step=2)["neg"] == (986, 988)
    with pytest.raises(ShareError, match="not closed to 1 ps"):
        shares.read_brackets(path)


def run_folder(tmp_path, probes, record="shares pos 1034 1035\nshares neg 987 988\n"):
    (tmp_path / "brackets.txt").write_text(record)
    (tmp_path / "probes.txt").write_text("".join(f"{k} shares {sep} 1 1 0 {count}\n"
                                                 for k, (sep, count) in enumerate(probes, start=1)))
    return tmp_path


CLOSED = [(1.03, 1), (1.04, 0), (1.034, 1), (1.035, 0), (-0.98, 1), (-0.99, 0), (-0.987, 1), (-0.988, 0)]


def test_probes_that_close_elsewhere_fail(tmp_path):
    folder = run_folder(tmp_path, [*CLOSED[:3], (1.036, 0), *CLOSED[4:]])
    with pytest.raises(ShareError, match="the probes close at 1034 to 1036 ps"):
        shares.read_run(folder, 1.8)


def test_probe_off_the_ps_grid_fails(tmp_path):
    folder = run_folder(tmp_path, [*CLOSED, (1.0345, 1)])
    with pytest.raises(ShareError, match="whole ps"):
        shares.read_run(folder, 1.8)


def test_probes_without_their_waves_fail(tmp_path):
    with pytest.raises(ShareError, match="no such wave file"):
        shares.read_run(run_folder(tmp_path, CLOSED), 1.8)


@pytest.mark.parametrize("text", ["mm_width_spread = 0.1\n", "mm_width_spread = x\nmm_centre_sigma_ps = 1\n",
                                  "no equals sign\n"])
def test_garbled_model_output_fails(text):
    with pytest.raises(ShareError):
        shares.read_model(text)


# ------------------------------------------------------------------------------
# Deck and search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("starts", [{"pos": (1000, 1000), "neg": (900, 1100)},
                                    {"pos": (1000.5, 1010), "neg": (900, 1100)},
                                    {"pos": (-5, 10), "neg": (900, 1100)}])
def test_bad_start_bracket_fails(starts):
    with pytest.raises(ShareError):
        shares.control(starts)


def test_deck_needs_one_control_block_and_the_cells():
    deck = (FOLDER / "standin_run.sp").read_text()
    shares.with_control(deck, ".control\n.endc\n")
    for broken in (deck.replace(".endc", ".endc\n.control\n.endc"), deck.replace(".include cells.spice", "")):
        with pytest.raises(ShareError):
            shares.with_control(broken, ".control\n.endc\n")


def standin(tmp_path, edge_pos, edge_neg, starts):
    """The stand-in detector searched from starts; its edges and probe count."""
    deck = (FOLDER / "standin_run.sp").read_text()
    cells = (FOLDER / "standin_cells.spice").read_text()
    base = {"userinit": tmp_path / "spice", "vdd": 1.8}
    base["userinit"].mkdir()
    deck = deck.replace(".include cells.spice", f".param edge_pos={edge_pos} edge_neg={edge_neg}\n"
                                                ".include cells.spice")
    return shares.simulate(tmp_path / "run", deck, cells, starts, base)


@ngspice
def test_search_closes_on_planted_edges_from_outside_its_start(tmp_path):
    edges, count, _ = standin(tmp_path, "1.0404n", "0.9876n", {"pos": (1000, 1010), "neg": (1000, 1016)})
    assert edges == {"pos": 1041, "neg": 988}
    assert count < 30
    assert shares.read_brackets(tmp_path / "run" / "brackets.txt") == {"pos": (1040, 1041), "neg": (987, 988)}
    assert not list((tmp_path / "run").glob("wave_*.txt"))


@ngspice
def test_search_that_never_fires_fails(tmp_path):
    with pytest.raises(ShareError, match="never fired"):
        standin(tmp_path, "1.0404n", "-1n", {"pos": (1030, 1046), "neg": (5, 20)})


@ngspice
def test_search_that_always_fires_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shares, "BOUND_PS", 1200)
    with pytest.raises(ShareError, match="still fired at the bound"):
        standin(tmp_path, "1.5n", "0.9876n", {"pos": (1000, 1010), "neg": (980, 996)})


@ngspice
def test_threshold_shift_is_a_gate_offset_that_weakens_either_kind(tmp_path):
    """A patched device carries the current of its nominal twin with its gate 10 mV further from on."""
    cells = "\n".join([
        ".subckt pair dn dp g vdd vss",
        "XMn dn g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5",
        "XMp dp g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5",
        ".ends pair",
        ".subckt coincidence an ap bn bp cn cp dn dp g gn gp vdd vss",
        "XA an ap g vdd vss pair",
        "XB bn bp g vdd vss pair",
        "XC cn cp gn vdd vss pair",
        "XD dn dp gp vdd vss pair",
        ".ends coincidence",
    ]) + "\n"
    patched = shares.patch(shares.patch(cells, "XA", "Mn", 10e-3), "XB", "Mp", 10e-3)
    drains = [f"{pair}{kind}" for pair in "abcd" for kind in "np"]
    deck = "\n".join([
        "* threshold shift of either kind", f".lib {sizing.kit_lib()} tt", patched,
        "vdd vdd 0 1.8", "vg g 0 0.9", "vgn gn 0 0.89", "vgp gp 0 0.91",
        *[f"v{drain} {drain} 0 0.9" for drain in drains],
        f"Xt {' '.join(drains)} g gn gp vdd 0 coincidence",
        ".control", "op", *[f"print i(v{drain})" for drain in drains], ".endc", ".end"]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    shares.run_deck(tmp_path, tmp_path / "spice")
    log = (tmp_path / "run.log").read_text()
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].startswith("i(v"):
            found[parts[0][3:-1]] = abs(float(parts[2]))
    assert set(found) == set(drains), log[-2000:]
    assert found["an"] == pytest.approx(found["cn"], rel=1e-4)
    assert found["bp"] == pytest.approx(found["dp"], rel=1e-4)
    assert found["an"] < 0.97 * found["bn"]
    assert found["bp"] < 0.97 * found["ap"]


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

MODEL = {"mm_width_spread": 0.1, "mm_centre_sigma_ps": 10.0,
         **{f"mm_{name}_synapse_{figure}": 0.0
            for name in sizing.SYNAPSE_DEVICES for figure in ("width_pct", "centre_ps")},
         "mm_Mw_synapse_width_pct": 2.0, "mm_Mw_synapse_centre_ps": 2.0}


def test_summary_shares_and_model_per_instance():
    parsed = shares.parse_netlist(CELLS)
    found = shares.devices(parsed, "dpi_synapse")
    rows = {("XSA", "Mw"): ("dpi_synapse", found["Mw"], 1.7e-3),
            ("XSB", "Mw"): ("dpi_synapse", found["Mw"], 1.7e-3)}
    results = {("XSA", "Mw"): {"pos": 1020, "neg": 1026}, ("XSB", "Mw"): {"pos": 1026, "neg": 1020}}
    devices_out, groups_out, totals = shares.summarize(results, rows, {"pos": 1035, "neg": 1035}, MODEL)
    first, second = devices_out
    assert (first["d_pos_ps"], first["d_neg_ps"]) == (-15, -9)
    assert first["d_width_pct"] == pytest.approx(-24 / 2070 * 100)
    assert first["d_centre_ps"] == -3 and second["d_centre_ps"] == 3
    assert first["model"] == pytest.approx((2.0 / math.sqrt(2), 2.0 / math.sqrt(2)))
    assert totals["width_spread"] == pytest.approx(math.sqrt(2) * 24 / 2070)
    assert totals["centre_sigma_ps"] == pytest.approx(math.sqrt(18))


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

CARD = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
+ w=1 l=1
.param wc = {w+sw_cap_mim_dw*1e6}
+ lc = {l+sw_cap_mim_dw*1e6}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0 c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
"""


def kit(tmp_path, card, constant):
    (tmp_path / "models_capacitors.spice").write_text(card)
    (tmp_path / "models_global.spice").write_text(f".param\n+ sw_mm_cmim = {constant} ;  MIM\n")
    return tmp_path


def test_mim_matching_read_from_the_card(tmp_path):
    assert shares.kit_mim_matching(kit(tmp_path, CARD, "4.7e-03")) == pytest.approx(4.7e-3)
    assert shares.mim_sigma(1.5, 1.5, 4.7e-3) == pytest.approx(4.7e-3 / 1.65)


def test_mim_without_mismatch_is_skipped(tmp_path):
    card = CARD.replace("*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))", "")
    assert shares.kit_mim_matching(kit(tmp_path, card, "4.7e-03")) is None


@pytest.mark.parametrize("card, constant", [(CARD, "x"), (CARD, "0"), ("", "4.7e-03")])
def test_garbled_mim_matching_fails(tmp_path, card, constant):
    with pytest.raises(ShareError):
        shares.kit_mim_matching(kit(tmp_path, card, constant))

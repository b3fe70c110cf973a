# ==============================================================================
# tests/test_trip_copies.py   bench copies of block devices against the tables
# ==============================================================================

import re
from collections import namedtuple

import pytest

from inilay.blocks import dpi_synapse, lif_neuron, pulse_gen
from inilay.sizing import SizingError, kit_lib, measures, ngspice
from support import ROOT

BENCHES = ROOT / "benches"
RAILS   = {"vss": {"0", "vss"}, "vdd": {"vdd"}}
TRIP    = ("Mi1n", "Mi1p")

Device = namedtuple("Device", "name device nets w l")


# ------------------------------------------------------------------------------
# Deck devices
# ------------------------------------------------------------------------------

def parameters(text):
    """Plain numbers that the deck's .param lines set."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name] = value
    return found


def size(value, known):
    """A w or l of a deck line, a number or a {name} of a .param."""
    name = re.fullmatch(r"\{(\w+)\}", value)
    text = known.get(name[1], value) if name else value
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"size {value!r} is no number") from None


def kit_fets(text):
    """Every kit transistor line of a deck, named without its X."""
    known = parameters(text)
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_01v8)\s+(.*)",
                             line.strip())
        if match:
            values = dict(re.findall(r"(\w+)=(\S+)", match[7]))
            if set(values) != {"w", "l"}:
                raise ValueError(f"{line.strip()!r}: w and l expected, not {', '.join(values) or 'none'}")
            w, l = size(values["w"], known), size(values["l"], known)
            found.append(Device(match[1], match[6], match.groups()[1:5], w, l))
    return found


def inverters(text):
    """The nfets and pfets on each drain and gate that both kinds share, each with its source on its bulk."""
    groups = {}
    for fet in kit_fets(text):
        if fet.nets[2] == fet.nets[3]:
            groups.setdefault(fet.nets[:2], []).append(fet)
    found = []
    for fets in groups.values():
        nfets = [fet for fet in fets if fet.device == "nfet_01v8"]
        pfets = [fet for fet in fets if fet.device == "pfet_01v8"]
        if nfets and pfets:
            found.append((nfets, pfets))
    return found


def trip_copy(text):
    """The deck's one inverter as its nfets and its pfets."""
    found = inverters(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} inverters in the deck, 1 expected")
    return found[0]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def table(block, *names):
    rows = {row[0]: Device(*row) for row in block.DEVICES}
    return tuple(rows[name] for name in names)


def differences(copy, reference, scale=1.0):
    """How a pair of devices departs from the reference pair, with widths scaled by scale."""
    found = []
    for mine, theirs in zip(copy, reference):
        if mine.device != theirs.device:
            found.append(f"{mine.name} is a {mine.device}, {theirs.name} a {theirs.device}")
        if abs(mine.w - theirs.w * scale) > 1e-9 or abs(mine.l - theirs.l) > 1e-9:
            found.append(f"{mine.name} is {mine.w:g} / {mine.l:g}, "
                         f"{theirs.name} at {scale:g} of its width {theirs.w * scale:g} / {theirs.l:g}")
    return found + net_differences(zip(copy, reference))


def finger_differences(copy, reference):
    """How an inverter's fingers depart from those of the reference, role by role."""
    found = []
    for mine, theirs in zip(copy, reference):
        if sorted((fet.w, fet.l) for fet in mine) != sorted((fet.w, fet.l) for fet in theirs):
            found.append(f"{fingers(mine)}, the neuron's {fingers(theirs)}")
    return found + net_differences((fet, theirs[0]) for mine, theirs in zip(copy, reference) for fet in mine)


def net_differences(pairs):
    """Terminals of each device against those of its reference device, and the rails they stand for."""
    found = []
    mapping = {}
    for mine, theirs in pairs:
        for net, role in zip(mine.nets, theirs.nets):
            if mapping.setdefault(role, net) != net:
                found.append(f"{mine.name} has {net} where {theirs.name} has {role}, which is {mapping[role]}")
    if len(set(mapping.values())) != len(mapping):
        found.append(f"nets {mapping} join terminals that the reference keeps apart")
    for rail, names in RAILS.items():
        if rail in mapping and mapping[rail] not in names:
            found.append(f"{mapping[rail]} stands in for the rail {rail}")
    return found


def fingers(fets):
    sizes = " + ".join(f"{w:g} / {l:g}" for w, l in sorted((fet.w, fet.l) for fet in fets))
    return f"{', '.join(fet.name for fet in fets)} {'is' if len(fets) == 1 else 'are'} {sizes}"


def mi1n_at(text, width):
    """The deck with the first nfet of its copy of Mi1n at another width."""
    (n, *_), _ = trip_copy(text)
    line = next(line for line in text.splitlines() if line.startswith(f"X{n.name} "))
    return text.replace(line, re.sub(r"w=\S+", f"w={width:g}", line))


# ------------------------------------------------------------------------------
# Trip inverter in the latency and ratio benches
# ------------------------------------------------------------------------------

NETLIST  = ROOT / "cells" / "lif_neuron.spice"
LEVEL_MV = 2.0


def neuron_trip(netlist=NETLIST):
    """Mi1n and Mi1p of the neuron's netlist, each as the list of its fingers."""
    fets = kit_fets(netlist.read_text())
    found = tuple([fet for fet in fets if re.fullmatch(rf"{name}(_\d+)?", fet.name)] for name in TRIP)
    if not all(found):
        raise ValueError(f"{netlist.name} holds no {' or '.join(TRIP)}")
    return found


DECKS = ["latency.sp", "ratio.sp"]

# The ratio bench keeps one nfet of w=2 and one pfet of w=4, which switch
# 19 mV below the neuron's two fingers at tt; only the latency copy was split.
SPLIT_DECKS = ["latency.sp",
               pytest.param("ratio.sp", marks=pytest.mark.xfail(
                   strict=True, reason="listed miss: the ratio bench's copy has no finger split"))]


@pytest.mark.parametrize("deck", SPLIT_DECKS)
def test_trip_copy_matches_the_neuron(deck):
    copy = trip_copy((BENCHES / deck).read_text())
    assert finger_differences(copy, neuron_trip()) == []


@pytest.mark.parametrize("deck", SPLIT_DECKS)
def test_wider_mi1n_in_a_copy_fails(tmp_path, deck):
    changed = tmp_path / deck
    changed.write_text(mi1n_at((BENCHES / deck).read_text(), 3.0))
    copy = trip_copy(changed.read_text())
    found = finger_differences(copy, neuron_trip())
    names = ", ".join(fet.name for fet in copy[0])
    assert found == [f"{names} are 1 / 0.15 + 3 / 0.15, the neuron's Mi1n_1, Mi1n_2 are 1 / 0.15 + 1 / 0.15"]


def test_missing_finger_in_a_copy_fails():
    text = (BENCHES / "latency.sp").read_text()
    changed = "".join(line for line in text.splitlines(True) if not line.startswith("XMi1p_2 "))
    found = finger_differences(trip_copy(changed), neuron_trip())
    assert found == ["Mi1p_1 is 2 / 0.15, the neuron's Mi1p_1, Mi1p_2 are 2 / 0.15 + 2 / 0.15"]


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_deck_without_the_inverter_fails(tmp_path, deck, kind):
    text = (BENCHES / deck).read_text()
    kept = [line for line in text.splitlines() if f"sky130_fd_pr__{kind}_01v8 " not in line]
    (tmp_path / deck).write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="0 inverters in the deck, 1 expected"):
        trip_copy((tmp_path / deck).read_text())


@pytest.mark.parametrize("old, new, message", [
    ("XTn   vo    vi    0     0 ",   "XTn   vo    vi    vdd   vdd ", "vdd stands in for the rail vss"),
    ("XTp   vo    vi    vdd   vdd ", "XTp   vo    vi    vp    vp  ",  "vp stands in for the rail vdd"),
    ("w=4 l=0.15",                   "w=4 l=0.18",                     "Tp is 4 / 0.18"),
    ("nfet_01v8  w=2",               "pfet_01v8  w=2",                 "0 inverters"),
])
def test_other_changes_to_a_copy_fail(old, new, message):
    text = (BENCHES / "ratio.sp").read_text()
    assert old in text
    changed = text.replace(old, new)
    try:
        found = finger_differences(trip_copy(changed), neuron_trip())
    except ValueError as error:
        found = [str(error)]
    assert any(message in line for line in found), found


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="size '2u' is no number"):
        kit_fets("XTn vo vi 0 0 sky130_fd_pr__nfet_01v8 w=2u l=0.15\n")
    with pytest.raises(ValueError, match="w and l expected, not w"):
        kit_fets("XTn vo vi 0 0 sky130_fd_pr__nfet_01v8 w=2\n")


# ------------------------------------------------------------------------------
# Switching level of each copy against the neuron's netlist
# ------------------------------------------------------------------------------

def switching_levels(inverters, corner="tt", vdd=1.8, temp=27):
    """Input level at which each inverter's output equals its input, in V.

    inverters maps a tag to (nfets, pfets); every device is redrawn with its
    source and bulk on the rail of its type.
    """
    lines = ["* switching level of trip inverters", f".lib {kit_lib()} {corner}", f".temp {temp:g}",
             f"vdd vdd 0 {vdd:g}", f"vin in 0 {vdd / 2:g}"]
    for tag, (nfets, pfets) in inverters.items():
        for fet in nfets:
            lines.append(f"X{tag}_{fet.name} o{tag} in 0 0 sky130_fd_pr__nfet_01v8 w={fet.w:g} l={fet.l:g}")
        for fet in pfets:
            lines.append(f"X{tag}_{fet.name} o{tag} in vdd vdd sky130_fd_pr__pfet_01v8 w={fet.w:g} l={fet.l:g}")
    lines += [".control", "set num_threads=1", f"dc vin 0 {vdd:g} 1m"]
    lines += [f"meas dc level_{tag} when v(o{tag})=v(in)" for tag in inverters]
    lines += [".endc", ".end"]
    stdout, _ = ngspice("\n".join(lines) + "\n")
    found = measures(stdout, [f"level_{tag}" for tag in inverters])
    return {tag: found[f"level_{tag}"] for tag in inverters}


@pytest.mark.parametrize("deck", SPLIT_DECKS)
def test_copy_switches_at_the_neuron_level(deck):
    copy = trip_copy((BENCHES / deck).read_text())
    levels = switching_levels({"copy": copy, "cell": neuron_trip()})
    assert abs(levels["copy"] - levels["cell"]) * 1e3 < LEVEL_MV, levels


def test_nfets_3_percent_wider_switch_past_the_tolerance():
    n, p = neuron_trip()
    wide = ([fet._replace(w=fet.w * 1.03) for fet in n], p)
    levels = switching_levels({"cell": (n, p), "wide": wide})
    assert (levels["cell"] - levels["wide"]) * 1e3 > LEVEL_MV, levels


def test_netlist_without_the_inverter_fails(tmp_path):
    changed = tmp_path / "lif_neuron.spice"
    changed.write_text("".join(line for line in NETLIST.read_text().splitlines(True) if "XMi1p" not in line))
    with pytest.raises(ValueError, match="holds no Mi1n or Mi1p"):
        neuron_trip(changed)


def test_inverter_that_never_switches_fails():
    n, _ = neuron_trip()
    with pytest.raises(SizingError, match="measures missing from ngspice output: level_open"):
        switching_levels({"cell": neuron_trip(), "open": (n, [])})


# ------------------------------------------------------------------------------
# Half-width copies in the pulse generator and the synapse
# ------------------------------------------------------------------------------

HALVES = [(pulse_gen, ("Mtn", "Mtp")), (dpi_synapse, ("Mcn", "Mcp"))]


@pytest.mark.parametrize("block, names", HALVES)
def test_half_width_copy_of_the_trip_inverter(block, names):
    assert differences(table(block, *names), table(lif_neuron, *TRIP), scale=0.5) == []


@pytest.mark.parametrize("block, names", HALVES)
@pytest.mark.parametrize("width", [1.5, 2.0])
def test_half_width_copy_off_by_width_fails(block, names, width):
    n, p = table(block, *names)
    found = differences((n._replace(w=width), p), table(lif_neuron, *TRIP), scale=0.5)
    assert found == [f"{n.name} is {width:g} / 0.15, Mi1n at 0.5 of its width 1 / 0.15"]


# ------------------------------------------------------------------------------
# Other hand copies in the cell bench
# ------------------------------------------------------------------------------

# one finger of the device that each replica biases, and the current it carries
REPLICAS = {
    "Bw": (dpi_synapse, "Mw",    "Iw", "i_w"),
    "Bt": (dpi_synapse, "Mtau",  "It", "i_tau*k_tau"),
    "Bl": (lif_neuron,  "Mleak", "Il", "i_leak"),
    "Bf": (lif_neuron,  "Mrfp",  "If", "i_rfr"),
}


def test_threshold_reference_is_mrst():
    fets = {fet.name: fet for fet in kit_fets((BENCHES / "cellbench.sp").read_text())}
    (mrst,) = table(lif_neuron, "Mrst")
    assert (fets["Pvt"].device, fets["Pvt"].w, fets["Pvt"].l) == (mrst.device, mrst.w, mrst.l)


@pytest.mark.parametrize("replica", REPLICAS)
def test_bias_replica_is_one_finger(replica):
    block, name, source, current = REPLICAS[replica]
    text = (BENCHES / "cellpair.spice").read_text()
    fets = {fet.name: fet for fet in kit_fets(text)}
    (device,) = table(block, name)
    fingers = block.FINGERS.get(name, 1)
    assert (fets[replica].device, fets[replica].l) == (device.device, device.l)
    assert fets[replica].w == pytest.approx(device.w / fingers, abs=1e-9)
    assert re.search(rf"(?m)^{source}\s+\S+\s+\S+\s+\{{{re.escape(current)}/{fingers}\}}\s*$", text)


def test_replica_off_its_finger_fails():
    text = (BENCHES / "cellpair.spice").read_text().replace("w=0.5  l=3", "w=0.6  l=3")
    fets = {fet.name: fet for fet in kit_fets(text)}
    (device,) = table(dpi_synapse, "Mw")
    assert fets["Bw"].w != pytest.approx(device.w / dpi_synapse.FINGERS["Mw"], abs=1e-9)

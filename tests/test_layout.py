# ==============================================================================
# tests/test_layout.py   dense block builder, its guards and views
# ==============================================================================

import re
import subprocess

import gdstk
import pytest

from inilay import tech
from inilay.blocks import CELLS
from inilay.blocks.dense import DUMMY, MIM, Band, Block
from inilay.netlist import subckt

BLOCKS = list(CELLS.values())
PORTS  = ["in", "out", "vdd", "vss"]

# ------------------------------------------------------------------ devices
#  name    device        d      g     s      b      w     l
PAIR = [
    ("Mn",  "nfet_01v8", ("out", "in", "vss", "vss"), 0.42, 0.15),
    ("Mp",  "pfet_01v8", ("out", "in", "vdd", "vdd"), 0.84, 0.15),
]
STACK = [
    ("Mn3", "nfet_01v8", ("x",   "in", "vss", "vss"), 0.42, 0.15),
    ("Mn2", "nfet_01v8", ("out", "in", "x",   "vss"), 0.42, 0.15),
]
CROSSED = [
    ("Mn",  "nfet_01v8", ("out", "in",  "vss", "vss"), 0.42, 0.15),
    ("Mx",  "pfet_01v8", ("in",  "out", "vdd", "vdd"), 0.42, 0.15),
]
WIDE     = ("Mw",  "nfet_01v8", ("out", "in", "vss", "vss"), 1.0,  0.15)
SECOND   = ("Mn4", "nfet_01v8", ("out", "in", "vss", "vss"), 0.42, 0.15)
PAIR_X2  = [
    ("Mn",  "nfet_01v8", ("out", "in", "vss", "vss"), 0.84, 0.15),
    ("Mp",  "pfet_01v8", ("out", "in", "vdd", "vdd"), 1.68, 0.15),
]
PFET_2   = ("Mp2", "pfet_01v8", ("out", "in", "vdd", "vdd"), 0.84, 0.15)
SPLIT_N  = ("Mn",  "nfet_01v8", ("out", "in", "vss", "vss"), 1.68, 0.15)


def mim(name, top, w=2.0, l=2.0):
    return (name, MIM, (top, "vss"), w, l)


def build(devices, bands, ports=PORTS, name="try", **options):
    return Block(name, ports, devices, bands, **options).draw()


def flat_boxes(cell, layer):
    flat = cell.gds.copy(cell.name + "_flat").flatten()
    key = tech.layer(layer)
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == key]


def plate_gaps(cell):
    """Spacings between MiM bottom plates (capm grown by capm.3), from the drawn GDS."""
    plates = [((x0 - 0.14, y0 - 0.14), (x1 + 0.14, y1 + 0.14)) for (x0, y0), (x1, y1) in flat_boxes(cell, "capm")]
    gaps = []
    for index, (low, high) in enumerate(plates):
        for other_low, other_high in plates[index + 1:]:
            gaps.append(round(max(other_low[0] - high[0], low[0] - other_high[0],
                                  other_low[1] - high[1], low[1] - other_high[1]), 4))
    return gaps


# ==============================================================================
# Blocks
# ==============================================================================

@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.NAME)
def test_block_pins_every_port(block):
    cell = block.layout()
    assert sorted(net for net, _, _ in cell.pins) == sorted(block.PORTS)
    edges = getattr(block, "EDGES", {})
    for net, layer, _ in cell.pins:
        if net in ("vdd", "vss"):
            assert layer == "met1", net
        elif edges.get(net) in ("left", "right"):
            assert layer == "met2", net
        else:
            assert layer == "met3", net


def device_table(lines, fingers=None):
    """Instance name to (nets, model, w, l) from SPICE lines; fingers NAME_K summed into NAME."""
    found = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        model = [word for word in words if word.startswith("sky130_fd_pr__")][0]
        nets = tuple(words[1:words.index(model)])
        name = words[0][1:]
        stem = name.rpartition("_")[0]
        if fingers and stem in fingers:
            name = stem
        w = float(values["w"]) + (found[name][2] if name in found else 0.0)
        found[name] = (nets, model, round(w, 6), float(values["l"]))
    return found


def drawn_cells(cell):
    for child in cell.children:
        yield child
        yield from drawn_cells(child)


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.NAME)
def test_drawn_devices_match_the_schematic(block):
    cell = block.layout()
    wanted = device_table(block.schematic().splitlines(), block.FINGERS)
    assert device_table(cell.devices) == wanted

    # each MiM part drawn once, at its table size
    parts = {}
    for child in drawn_cells(cell):
        if child.devices:
            name = child.name.removeprefix(block.NAME + "_")
            assert name not in parts, f"{name} drawn twice"
            parts[name] = device_table([child.devices[0].replace("XC1", "X" + name, 1)])[name]
    mims = {name: entry for name, entry in wanted.items() if entry[1].endswith(MIM)}
    assert set(parts) == set(mims)
    for name, (_, model, w, l) in mims.items():
        assert parts[name][1:] == (model, w, l), name


@pytest.mark.parametrize("block", BLOCKS, ids=lambda block: block.NAME)
def test_bands_place_every_finger(block):
    # gates of each device over all bands, dummies left out
    built = Block(block.NAME, block.PORTS, block.DEVICES, block.ROWS, fingers=block.FINGERS,
                  edges=getattr(block, "EDGES", None))
    gates, mims = {}, []
    for index, spec in enumerate(block.ROWS):
        band = Band(built, index, spec)
        for sequences, column_mims, _ in band.columns:
            mims += column_mims
            for sequence in sequences.values():
                for slot in sequence:
                    if slot[0] == "g" and slot[1] != DUMMY:
                        gates[slot[1]] = gates.get(slot[1], 0) + 1
    transistors = {name: block.FINGERS.get(name, 1) for name, device, *_ in block.DEVICES if device != MIM}
    assert gates == transistors
    assert sorted(mims) == sorted(name for name, device, *_ in block.DEVICES if device == MIM)


# ==============================================================================
# Guards
# ==============================================================================

GUARDS = [
    # device table
    pytest.param(PAIR + PAIR[:1], [[("Mn", "Mp")]], {},
                 "device Mn listed twice in the device table", id="listed-twice"),
    pytest.param(PAIR + [("Rx", "res_generic_po", ("out", "in", "vss", "vss"), 1.0, 1.0)], [[("Mn Rx", "Mp")]], {},
                 "Rx is a 'res_generic_po', which the block builder does not draw", id="unknown-kind"),
    pytest.param(PAIR + [("Mx", "nfet_01v8", ("out", "in", "vss"), 0.42, 0.15)], [[("Mn Mx", "Mp")]], {},
                 r"Mx needs four nets \(d, g, s, b\), got 3", id="three-nets"),
    pytest.param(PAIR + [("Cx", MIM, ("out",), 2.0, 2.0)], [[("Mn Cx", "Mp")]], {},
                 r"Cx needs two nets \(top, bottom\), got 1", id="mim-one-net"),
    pytest.param(PAIR[:1] + [("Mp", "pfet_01v8", ("out", "in", "vdd", "vss"), 0.84, 0.15)], [[("Mn", "Mp")]], {},
                 "Mp has bulk 'vss'; a pfet_01v8 here sits on 'vdd'", id="pfet-bulk-vss"),
    pytest.param([("Mn", "nfet_01v8", ("out", "in", "vss", "vdd"), 0.42, 0.15)] + PAIR[1:], [[("Mn", "Mp")]], {},
                 "Mn has bulk 'vdd'; a nfet_01v8 here sits on 'vss'", id="nfet-bulk-vdd"),
    pytest.param(PAIR[:1] + [("Mp", "pfet_01v8", ("out", "in", "vdd", "nw"), 0.84, 0.15)], [[("Mn", "Mp")]], {},
                 "Mp has bulk 'nw'", id="bulk-own-net"),

    # bands and their names
    pytest.param(PAIR, [], {}, "no band to draw", id="no-band"),
    pytest.param(PAIR, [[("Mn Mq", "Mp")]], {}, "the bands name Mq, which the device table lacks", id="unknown-device"),
    pytest.param(PAIR, [[("Mn", None)]], {}, "device Mp not placed in any band", id="not-placed"),
    pytest.param(PAIR, [["np2", ("Mn", "Mp")]], {}, "rows 'np2' are not one of np, nn, pp", id="row-kinds"),
    pytest.param(PAIR, [[("Mn", "Mp", "loose")]], {}, "a column is \\(nfet run, pfet run\\)", id="column-word"),
    pytest.param(PAIR, [[("Mn Mp",)]], {}, "a column is \\(nfet run, pfet run\\)", id="column-one-run"),
    pytest.param(PAIR, [[("Mn", "Mp"), ("Mn", None)]], {},
                 "Mn is placed more than once; give each place its finger count", id="twice-no-counts"),
    pytest.param(PAIR_X2, [[("Mn:1", "Mp"), ("Mn", None)]], {"fingers": {"Mn": 2}},
                 "Mn is placed more than once", id="twice-one-count"),
    pytest.param([SPLIT_N, PAIR[1]], [[("Mn:1", "Mp"), ("Mn:2", None)]], {"fingers": {"Mn": 4}},
                 "Mn has 4 fingers, but its places hold 3", id="fingers-short"),
    pytest.param([SPLIT_N, PAIR[1]], [[("Mn:3", "Mp"), ("Mn:2", None)]], {"fingers": {"Mn": 4}},
                 "Mn has 4 fingers, but its places hold 5", id="fingers-over"),
    pytest.param([SPLIT_N, PAIR[1]], [[("Mn:2", "Mp")]], {},
                 "Mn has 1 fingers, but its places hold 2", id="count-without-fingers"),

    # garbled NAME:COUNT
    pytest.param(PAIR, [[("Mn:x", "Mp")]], {}, "Mn:x does not give a whole finger count", id="count-word"),
    pytest.param(PAIR, [[("Mn:0", "Mp")]], {}, "Mn:0 does not give a whole finger count", id="count-zero"),
    pytest.param(PAIR, [[("Mn:-1", "Mp")]], {}, "Mn:-1 does not give a whole finger count", id="count-negative"),
    pytest.param(PAIR, [[("Mn:1.5", "Mp")]], {}, r"Mn:1\.5 does not give a whole finger count", id="count-fraction"),
    pytest.param(PAIR, [[("Mn:2:1", "Mp")]], {}, "Mn:2:1 does not give a whole finger count", id="count-twice"),
    pytest.param(PAIR, [[("Mn:", "Mp")]], {}, "Mn: does not give a whole finger count", id="count-empty"),
    pytest.param(PAIR, [[(":2", "Mp")]], {}, "the bands name , which", id="count-no-name"),
    pytest.param(PAIR + [mim("Cx", "out")], [[("Mn Cx:1", "Mp")]], {}, "MiM Cx has no fingers to split", id="mim-count"),

    # rows and kinds
    pytest.param(PAIR + [mim("Cx", "out")], [[("Mn", "Mp Cx")]], {},
                 "MiM Cx must be listed in the bottom run", id="mim-top-run"),
    pytest.param(PAIR + [mim("Cx", "out")], [[("Mn", "Mp")], ["pp", ("Cx", None)]], {},
                 "MiM Cx must be listed in the bottom run, an nfet row", id="mim-pfet-row"),
    pytest.param(PAIR + [mim("Cx", "out")], [["nn", ("Mn", "Cx")], ["nn", (None, None)], [(None, "Mp")]], {},
                 "MiM Cx must be listed in the bottom run", id="mim-upper-nfet-row"),
    pytest.param(PAIR, [[(None, "Mp Mn")]], {}, "Mn is a nfet_01v8 in the pfet run of band 0", id="nfet-in-pfet-run"),
    pytest.param(PAIR, [[("Mn Mp", None)]], {}, "Mp is a pfet_01v8 in the nfet run of band 0", id="pfet-in-nfet-run"),
    pytest.param(PAIR + [PFET_2], [["pp", ("Mn", "Mp")], [(None, "Mp2")]], {},
                 "Mn is a nfet_01v8 in the pfet run of band 0", id="nfet-in-pfet-band"),
    pytest.param(PAIR + [SECOND], [[("Mn", "Mp")], ["nn", ("Mn4", None)]], {},
                 "bands 0 and 1 would share a rail of two kinds", id="np-under-nn"),
    pytest.param(PAIR + [SECOND], [["nn", ("Mn", "Mn4")], [(None, "Mp")]], {},
                 "bands 0 and 1 would share a rail of two kinds", id="nn-under-np"),
    pytest.param(PAIR + [PFET_2], [[("Mn", "Mp")], [(None, None)], ["pp", ("Mp2", None)]], {},
                 "bands 1 and 2 would share a rail of two kinds", id="np-under-pp"),

    # dummies
    pytest.param(PAIR + STACK, [[("Mn Mn3 Mn2 -", "Mp")]], {},
                 "the dummy after Mn2 would sit on out, not on vss; end the array on vss", id="dummy-after-signal"),
    pytest.param(PAIR + STACK, [[("- Mn2 Mn3 Mn", "Mp")]], {},
                 "the dummy before Mn2 would sit on x, not on vss", id="dummy-before-signal"),
    pytest.param(PAIR, [[("- - Mn", "Mp")]], {}, "two dummies side by side", id="dummies-side-by-side"),
    pytest.param(PAIR, [[("Mn - -", "Mp")]], {}, "two dummies side by side", id="dummies-at-the-end"),
    pytest.param(PAIR, [[("Mn", "Mp"), ("-", None)]], {}, "a run holds a dummy and nothing else", id="dummy-alone"),
    pytest.param(PAIR + [mim("Cx", "out")], [[("Mn", "Mp"), ("- Cx", None)]], {},
                 "a run holds a dummy and nothing else", id="dummy-beside-mim"),

    # edges
    pytest.param(PAIR, [[("Mn", "Mp")]], {"edges": {"x": "left"}},
                 "an edge is given for x, which is not a port", id="edge-not-port"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"edges": {"vdd": "left"}},
                 "vdd is pinned on its rail; it takes no edge", id="edge-vdd"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"edges": {"vss": "top"}},
                 "vss is pinned on its rail; it takes no edge", id="edge-vss"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"edges": {"in": "north"}},
                 "edge 'north' of in is not one of top, bottom, left, right", id="edge-unknown"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"edges": {"spare": "left"}, "ports": PORTS + ["spare"]},
                 "port spare has no track for its left pin", id="edge-without-track"),

    # MiMs
    pytest.param(PAIR + [("Cx", MIM, ("out", "in"), 2.0, 2.0)], [[("Mn Cx", "Mp")]], {},
                 "Cx must have its bottom plate on vss", id="mim-bottom-off-vss"),
    pytest.param(PAIR + [mim("Cx", "out"), mim("Cy", "out")], [[("Mn Cx Cy", "Mp")]], {},
                 "the met4 from Cx to its strap crosses Cy", id="mim-tab-crosses"),

    # tracks
    pytest.param(CROSSED, [[("Mn", "Mx")]], {},
                 "band 0: the tracks of in, out wait on each other", id="tracks-wait"),
]


@pytest.mark.parametrize("devices, bands, options, message", GUARDS)
def test_guard_fails_by_name(devices, bands, options, message):
    options = dict(options)
    ports = options.pop("ports", PORTS)
    with pytest.raises(ValueError, match=message):
        build(devices, bands, ports, **options)


@pytest.mark.parametrize("device, bulk, fails", [
    ("pfet_01v8", "x",   True),
    ("pfet_01v8", "vss", True),
    ("pfet_01v8", "vdd", False),
    ("nfet_01v8", "vdd", True),
    ("nfet_01v8", "vss", False),
])
def test_bulk_must_be_the_rail(device, bulk, fails):
    devices = PAIR + [("Mx", device, ("out", "in", "out", bulk), 0.42, 0.15)]
    run = (None, "Mx") if device.startswith("p") else ("Mx", None)
    if fails:
        with pytest.raises(ValueError, match=f"Mx has bulk '{bulk}'"):
            build(devices, [[("Mn", "Mp"), run]])
    else:
        build(devices, [[("Mn", "Mp"), run]])


@pytest.mark.parametrize("bands, fails", [
    ([[("Mn", "Mx")]],               True),
    ([[("Mn", None), (None, "Mx")]], False),
    ([[("Mn", None)], [(None, "Mx")]], False),
])
def test_crossed_tracks(bands, fails):
    # Mn's out under Mx's in at one end, Mx's out gate over Mn's in gate
    if fails:
        with pytest.raises(ValueError, match="wait on each other"):
            build(CROSSED, bands)
    else:
        build(CROSSED, bands)


# ------------------------------------------------------------------ MiM plates
# Plates of two tall MiMs in bands 0 and 1 face each other across the
# shared vdd rail; each 5 nm of length takes 10 nm from the spacing.
@pytest.mark.parametrize("length, fails", [(2.29, False), (2.295, True)])
def test_facing_mims_keep_capm_2b(length, fails):
    devices = PAIR + STACK + [mim("Cx", "x", l=length), mim("Cy", "x", l=length)]
    bands = [[("Mn3 Cx", "Mp")], [("Mn2 Cy", None)], [("Mn", None)]]
    if fails:
        with pytest.raises(ValueError, match=r"the bottom plates of Cx and Cy are 1\.190 um apart, below capm\.2b"):
            build(devices, bands)
    else:
        assert plate_gaps(build(devices, bands)) == [1.2]


@pytest.mark.parametrize("bands", [
    [[("Mn3 Mn2 Cx Cy", "Mp")], [("Mn", None)]],
    [[("Mn3 Cx", "Mp"), ("Mn2 Cy", None)], [("Mn", None)]],
    [[("Mn", "Mp")], [("Mn3 Cx", None)], [("Mn2 Cy", None)]],
], ids=["one-column", "two-columns", "bands-1-and-2"])
def test_mims_on_one_rail_sit_capm_2b_apart(bands):
    # the builder steps the second plate along, so the spacing is the rule exactly
    cell = build(PAIR + STACK + [mim("Cx", "x"), mim("Cy", "x")], bands)
    assert plate_gaps(cell) == [1.2]


# A MiM's top net climbs to a track 1.2 um past its plate, so a tall one asks
# for many rows; the row search must not give up on it as a loop.
@pytest.mark.parametrize("length", [13.0, 14.0, 20.0])
def test_tall_mim_needs_no_loop(length):
    build(PAIR + STACK + [mim("Cx", "x", l=length)], [[("Mn3 Mn2 Cx", "Mp")], [("Mn", None)]])


# ------------------------------------------------------------------ misses
# Input the builder must refuse by name, rather than draw or stop on a Python error.
MISSES = [
    pytest.param(PAIR + [SECOND], [[("Mn", "Mp")], [(None, None)], [("Mn4", None)]], {},
                 "band 1", id="band-without-transistor"),
    pytest.param(PAIR + [mim("Cx", "out")], [[("Mn", "Mp")], [("Cx", None)]], {},
                 "band 1", id="band-of-one-mim"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"ports": PORTS + ["spare"]},
                 "spare", id="port-without-terminal"),
    pytest.param(STACK, [["nn", ("Mn3", "Mn2")]], {},
                 "vdd", id="rail-port-without-rail"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"fingers": {"Mq": 2}},
                 "Mq", id="fingers-of-unknown-device"),
    pytest.param(PAIR, [[("Mn", "Mp")]], {"fingers": {"Mn": 0}},
                 "Mn", id="zero-fingers"),
]


@pytest.mark.parametrize("devices, bands, options, message", MISSES)
def test_bad_input_fails_by_name(devices, bands, options, message):
    options = dict(options)
    ports = options.pop("ports", PORTS)
    with pytest.raises(ValueError, match=message):
        build(devices, bands, ports, **options)


# ==============================================================================
# Small blocks, drawn and extracted
# ==============================================================================

# name: (devices, bands, ports, options)
CASES = {
    "inverter":     (PAIR, [[("Mn", "Mp")]], PORTS, {}),
    "width_step":   (PAIR + [WIDE], [[("Mn Mw", "Mp")]], PORTS, {}),
    "free_column":  (PAIR + STACK, [[("Mn3 Mn2 Mn", "Mp", "free")]], PORTS, {}),
    "gate_stack":   (PAIR + STACK, [[("Mn3 Mn2", "Mp"), ("Mn", None)]], PORTS, {}),
    "nfet_band":    (STACK, [["nn", ("Mn3", "Mn2")]], ["in", "out", "vss"], {}),
    "nfet_bands":   (PAIR + STACK, [["nn", ("Mn3", "Mn2")], ["nn", ("Mn", None)], [(None, "Mp")]], PORTS, {}),
    "pfet_band":    (PAIR + [PFET_2], [[("Mn", "Mp")], ["pp", ("Mp2", None)]], PORTS, {}),
    "split_device": ([SPLIT_N, PAIR[1]], [[("Mn:2", "Mp"), ("Mn:2", None)]], PORTS, {"fingers": {"Mn": 4}}),
    "split_bands":  ([SPLIT_N, PAIR[1]], [[("Mn:3", "Mp")], [("Mn:1", None)]], PORTS, {"fingers": {"Mn": 4}}),
    "side_pins":    (PAIR + [SECOND], [[("Mn", "Mp")], [("Mn4", None)]], PORTS,
                     {"edges": {"in": "left", "out": "right"}}),
    "bottom_pin":   (PAIR, [[("Mn", "Mp")]], PORTS, {"edges": {"in": "bottom"}}),
    "dummy_pair":   (PAIR_X2, [[("- Mn -", "- Mp -")]], PORTS, {"fingers": {"Mn": 2, "Mp": 2}}),
    "mims_one_rail": (PAIR + STACK + [mim("Cx", "x"), mim("Cy", "x")],
                      [[("Mn3 Cx", "Mp"), ("Mn2 Cy", None)], [("Mn", None)]], PORTS, {}),
    "mims_facing":  (PAIR + STACK + [mim("Cx", "x", l=2.29), mim("Cy", "x", l=2.29)],
                     [[("Mn3 Cx", "Mp")], [("Mn2 Cy", None)], [("Mn", None)]], PORTS, {}),
    "mim_on_port":  (PAIR + [SECOND, mim("Cx", "out"), mim("Cy", "in")],
                     [[("Mn Cx", "Mp")], [("Mn4 Cy", None)]], PORTS, {}),
    "mim_far_net":  (PAIR + STACK + [mim("Cx", "x")], [[("Mn3 Mn2", "Mp")], [("Mn Cx", None)]], PORTS, {}),
    "mim_on_vdd":   (PAIR + [mim("Cx", "vdd")], [[("Mn Cx", "Mp")]], PORTS, {}),
    "tall_mim":     (PAIR + STACK + [mim("Cx", "x", l=15.0)], [[("Mn3 Mn2 Cx", "Mp")], [("Mn", None)]], PORTS, {}),
}


def case_cell(name):
    devices, bands, ports, options = CASES[name]
    return build(devices, bands, ports, name=name, **options)


@pytest.mark.parametrize("name", CASES)
def test_case_pins_sit_on_their_edges(name):
    cell = case_cell(name)
    ports = CASES[name][2]
    edges = CASES[name][3].get("edges", {})
    assert sorted(net for net, _, _ in cell.pins) == sorted(ports)
    met2 = flat_boxes(cell, "met2")
    taps = flat_boxes(cell, "tap")
    for net, layer, (x0, y0, x1, y1) in cell.pins:
        edge = edges.get(net, "rail" if net in ("vdd", "vss") else "top")
        if edge == "rail":
            assert layer == "met1"
        elif edge == "left":
            assert (layer, x0) == ("met2", pytest.approx(min(box[0][0] for box in met2)))
        elif edge == "right":
            assert (layer, x1) == ("met2", pytest.approx(max(box[1][0] for box in met2)))
        elif edge == "top":
            assert (layer, y1) == ("met3", pytest.approx(max(box[1][1] for box in taps)))
        else:
            assert (layer, y0) == ("met3", pytest.approx(min(box[0][1] for box in taps)))


def test_width_step_shares_one_strip():
    # both nfets on one diffusion, the pfet on another
    cell = case_cell("width_step")
    diffusion = [gdstk.rectangle(*box) for box in flat_boxes(cell, "diff")]
    assert len(gdstk.boolean(diffusion, [], "or")) == 2


@pytest.mark.parametrize("name", CASES)
def test_pfet_diffusion_alone_sits_in_nwell(name):
    # every diffusion wholly in or out of the well, and in it exactly where p+
    cell = case_cell(name)
    wells = gdstk.boolean([gdstk.rectangle(*box) for box in flat_boxes(cell, "nwell")], [], "or")
    implants = gdstk.boolean([gdstk.rectangle(*box) for box in flat_boxes(cell, "psdm")], [], "or")
    pfets = 0
    for (x0, y0), (x1, y1) in flat_boxes(cell, "diff"):
        corners = [(x0, y0), (x0, y1), (x1, y0), (x1, y1)]
        inside = set(gdstk.inside(corners, wells))
        assert len(inside) == 1
        assert inside == set(gdstk.inside(corners, implants))
        pfets += inside.pop()
    assert bool(pfets) == any(device[1].startswith("pfet") for device in CASES[name][0])


# ------------------------------------------------------------------ extraction
# Every case that builds, and one whose schematic disagrees with its layout,
# extracted in one signoff run of a configuration of their own.
MISMATCH = "inverter_wide"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dense")
    (folder / "gds").mkdir()
    (folder / "cells").mkdir()
    (folder / "signoff").mkdir()
    names, unbuilt = [MISMATCH], {}
    for name in CASES:
        devices, _, ports, options = CASES[name]
        try:
            cell = case_cell(name)
        except ValueError as error:
            unbuilt[name] = str(error)
            continue
        cell.write(str(folder / "gds" / name), netlist=False)
        (folder / "cells" / f"{name}.spice").write_text(subckt(name, ports, devices, options.get("fingers")))
        names.append(name)
    build(PAIR, [[("Mn", "Mp")]], name=MISMATCH).write(str(folder / "gds" / MISMATCH), netlist=False)
    wide = [PAIR[0], ("Mp", "pfet_01v8", ("out", "in", "vdd", "vdd"), 1.0, 0.15)]
    (folder / "cells" / f"{MISMATCH}.spice").write_text(subckt(MISMATCH, PORTS, wide))

    cells = ", ".join(f'"{name}"' for name in names)
    (folder / "signoff" / "cases.toml").write_text(
        'kind = "analog"\n'
        'kit  = "sky130"\n'
        "[library]\n"
        f"cells     = [{cells}]\n"
        'layout    = "gds/{cell}.gds"\n'
        'schematic = "cells/{cell}.spice"\n')
    done = subprocess.run(["signoff", "extract", "signoff/cases.toml", "-j", "1",
                           "--out", "build/log", "--to", "build/extracted"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    return folder / "build" / "extracted", done.stdout + done.stderr, unbuilt


def failures(log, name):
    return re.findall(rf"(?m)^FAIL\s+{name}:.*$", log)


@pytest.mark.parametrize("name", CASES)
def test_case_matches_its_schematic(extracted, name):
    folder, log, unbuilt = extracted
    assert name not in unbuilt, unbuilt.get(name)
    assert not failures(log, name), failures(log, name)
    assert (folder / f"{name}.spice").is_file(), log[-3000:]


def test_extraction_finds_a_mismatch(extracted):
    _, log, _ = extracted
    assert failures(log, MISMATCH), log[-3000:]
    assert "W=1 L=0.15 in the schematic and W=0.84 L=0.15 in the layout" in failures(log, MISMATCH)[0]


def test_dummies_are_shorted_on_their_rails(extracted):
    folder, _, _ = extracted
    shorted = {"vss": 0, "vdd": 0}
    for line in (folder / "dummy_pair.spice").read_text().splitlines():
        words = line.split()
        if line.startswith("X") and len(set(words[1:5])) == 1:
            shorted[words[1]] += 1
    assert shorted == {"vss": 2, "vdd": 2}

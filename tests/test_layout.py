# ==============================================================================
# tests/test_layout.py   block builders, their guards and views
# ==============================================================================

import pytest

from inilay.blocks import bias_slice, dpi_synapse, layout, lif_neuron, pulse_gen, rows
from inilay.blocks.layout import Block
from inilay.blocks.rows import Bands

BLOCKS = [dpi_synapse, lif_neuron, pulse_gen, bias_slice]

PAIR = [
    ("Mn", "nfet_01v8", ("out", "in", "vss", "vss"), 0.42, 0.15),
    ("Mp", "pfet_01v8", ("out", "in", "vdd", "vdd"), 0.84, 0.15),
]


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
def test_block_pins_every_port(block):
    cell = block.layout()
    assert sorted(net for net, _, _ in cell.pins) == sorted(block.PORTS)
    assert all(layer == "met3" for _, layer, _ in cell.pins)


def schematic_devices(text, fingers=None):
    """Instance name to (model, w, l), parsed from a subcircuit's text; fingers summed into one."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            model = [word for word in words if word.startswith("sky130_fd_pr__")][0]
            name = words[0][1:]
            stem = name.rpartition("_")[0]
            if fingers and stem in fingers:
                name = stem
            w = float(values["w"]) + (found[name][1] if name in found else 0.0)
            found[name] = (model, w, float(values["l"]))
    return found


def drawn_cells(cell):
    for child in cell.children:
        yield child
        yield from drawn_cells(child)


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_devices_match_the_schematic(block):
    # each drawn child's own device line, against the schematic's table
    cell = block.layout()
    drawn = {}
    for child in drawn_cells(cell):
        name = child.name.removeprefix(block.NAME + "_")
        if child.devices:
            assert name not in drawn, f"{name} drawn twice"
            drawn[name] = schematic_devices(child.devices[0].replace("XM1", "X" + name, 1)
                                            .replace("XC1", "X" + name, 1))[name]
    wanted = schematic_devices(block.schematic(), block.FINGERS)
    assert set(drawn) == set(wanted)
    for name, (model, w, l) in wanted.items():
        assert drawn[name][0] == model, name
        assert drawn[name][1:] == pytest.approx((w, l), abs=1e-9), name


def test_inverter_builds():
    cell = Block("inv_try", ["in", "out", "vdd", "vss"], PAIR).draw()
    assert {net for net, _, _ in cell.pins} == {"in", "out", "vdd", "vss"}


# ------------------------------------------------------------------------------
# Guards
# ------------------------------------------------------------------------------

def test_port_without_terminal_fails():
    with pytest.raises(ValueError, match="port spare has no terminal"):
        Block("inv_spare", ["in", "out", "vdd", "vss", "spare"], PAIR).draw()


def test_mim_bottom_plate_off_vss_fails():
    devices = PAIR + [("Cx", "cap_mim_m3_1", ("out", "in"), 1.0, 1.0)]
    with pytest.raises(ValueError, match="bottom plate on vss"):
        Block("inv_cap", ["in", "out", "vdd", "vss"], devices).draw()


# neighbouring stubs STUB_PITCH apart; a via2 landing plus m2.2 is 0.51
@pytest.mark.parametrize("pitch, fails", [(0.505, True), (0.51, False)])
def test_stub_spacing(monkeypatch, pitch, fails):
    monkeypatch.setattr(layout, "STUB_PITCH", pitch)
    block = Block("inv_stub", ["in", "out", "vdd", "vss"], PAIR + [
        ("Mn2", "nfet_01v8", ("out", "in", "vss", "vss"), 0.42, 0.15)])
    if fails:
        with pytest.raises(ValueError, match="break m2.2"):
            block.draw()
    else:
        block.draw()


def test_stub_landing_comes_from_the_rules():
    assert layout.STUB == pytest.approx(0.37)
    assert layout.PAD == pytest.approx(0.32)


@pytest.mark.parametrize("device, bulk, fails", [
    ("pfet_01v8", "x",   True),
    ("pfet_01v8", "vss", True),
    ("pfet_01v8", "vdd", False),
    ("nfet_01v8", "vdd", True),
    ("nfet_01v8", "vss", False),
])
def test_bulk_must_be_the_rail(device, bulk, fails):
    devices = PAIR + [("Mx", device, ("out", "in", "out", bulk), 0.42, 0.15)]
    block = lambda: Block("inv_bulk", ["in", "out", "vdd", "vss"], devices).draw()
    if fails:
        with pytest.raises(ValueError, match=f"Mx has bulk '{bulk}'"):
            block()
    else:
        block()


@pytest.mark.parametrize("order, message", [
    (["Mn"],             "Mp missing from ORDER"),
    (["Mn", "Mp", "Mn"], "Mn listed twice in ORDER"),
    (["Mn", "Mp", "Mq"], "ORDER names Mq"),
    (["Mp", "Mn"],       None),
])
def test_order_holds_each_device_once(order, message):
    block = lambda: Block("inv_order", ["in", "out", "vdd", "vss"], PAIR, order=order).draw()
    if message:
        with pytest.raises(ValueError, match=message):
            block()
    else:
        block()


def test_device_named_twice_fails():
    with pytest.raises(ValueError, match="Mn listed twice in the device table"):
        Block("inv_twice", ["in", "out", "vdd", "vss"], PAIR + PAIR[:1])


def test_block_of_mims_only_fails_by_name():
    devices = [("Cx", "cap_mim_m3_1", ("out", "vss"), 2.0, 2.0)]
    with pytest.raises(ValueError, match="no transistor to draw"):
        Block("caps_only", ["out", "vss"], devices).draw()
    Block("cap_and_fet", ["in", "out", "vdd", "vss"], PAIR + devices).draw()


# ------------------------------------------------------------------------------
# MiM placement
# ------------------------------------------------------------------------------

def capm_and_tracks(cell):
    """capm boxes and met3 polygons of a drawn block, flattened."""
    flat = cell.gds.copy(cell.name + "_flat").flatten()
    capm = [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    met3 = [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (70, 20)]
    return capm, met3


@pytest.mark.parametrize("length", [1.0, 1.1, 1.28, 3.0])
def test_mim_sits_on_the_vss_track(length):
    # the capm edge, read back from the drawn GDS, lies capm.3 below the vss track
    devices = PAIR + [("Cx", "cap_mim_m3_1", ("out", "vss"), 2.0, length)]
    cell = Block("inv_mim", ["in", "out", "vdd", "vss"], devices).draw()
    capm, met3 = capm_and_tracks(cell)
    vss_track = [box for net, _, box in cell.pins if net == "vss"][0]
    assert len(capm) == 1
    capm_top = capm[0][1][1]
    assert capm_top == pytest.approx(vss_track[1] - 0.14, abs=1e-6)

    # no other met3 within 1.2 um of the bottom plate above it
    plate_top = capm_top + 0.14
    above = [box for box in met3 if box[0][1] > plate_top + 1e-6]
    assert above
    assert min(box[0][1] for box in above) - plate_top >= 1.2 - 1e-6


@pytest.mark.parametrize("clear, fails", [(1.195, True), (1.2, False)])
def test_mim_clearance_to_tracks(monkeypatch, clear, fails):
    monkeypatch.setattr(layout, "CAP_CLEAR", clear)
    devices = PAIR + [("Cx", "cap_mim_m3_1", ("out", "vss"), 2.0, 1.28)]
    block = Block("inv_clear", ["in", "out", "vdd", "vss"], devices)
    if fails:
        with pytest.raises(ValueError, match=r"capm\.2b_a"):
            block.draw()
    else:
        block.draw()


# ==============================================================================
# Banded builder
# ==============================================================================

PORTS = ["in", "out", "vdd", "vss"]
CAP   = ("Cx", "cap_mim_m3_1", ("out", "vss"), 2.0, 1.28)
STACK = [
    ("Mn3", "nfet_01v8", ("x",   "in", "vss", "vss"), 0.42, 0.15),
    ("Mn2", "nfet_01v8", ("out", "in", "x",   "vss"), 0.42, 0.15),
]


def banded(devices, bands, ports=PORTS, fingers=None):
    return Bands("band_try", ports, devices, bands, fingers=fingers)


def layer_boxes(cell, layer):
    flat = cell.gds.copy(cell.name + "_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]


@pytest.mark.parametrize("block", [pulse_gen, bias_slice])
def test_banded_blocks_stay_compact(block):
    x0, y0, x1, y1 = block.layout().bbox()
    assert x1 - x0 <= 60.0
    assert max(x1 - x0, y1 - y0) <= 2 * min(x1 - x0, y1 - y0)


def test_facing_inverter_builds():
    cell = banded(PAIR, [[("Mn", "Mp")]]).draw()
    assert {net for net, _, _ in cell.pins} == set(PORTS)
    assert all(layer == "met3" for _, layer, _ in cell.pins)


def test_nets_of_two_bands_meet_on_met4():
    devices = PAIR + [("Mn2", "nfet_01v8", ("out", "in", "vss", "vss"), 0.42, 0.15)]
    cell = banded(devices, [[("Mn", None)], [("Mn2", "Mp")]]).draw()
    # in, out and vss; vdd lives in band 1 only
    assert len(layer_boxes(cell, (71, 20))) == 3


# ------------------------------------------------------------------ rules
# a source stub STUB_PITCH after the drain before it; a via2 landing plus m2.2 is 0.51
@pytest.mark.parametrize("pitch, fails", [(0.505, True), (0.51, False)])
def test_banded_stub_spacing(monkeypatch, pitch, fails):
    monkeypatch.setattr(rows, "STUB_PITCH", pitch)
    block = banded(PAIR + STACK, [[("Mn Mn3 Mn2", "Mp")]])
    if fails:
        with pytest.raises(ValueError, match="break m2.2"):
            block.draw()
    else:
        block.draw()


@pytest.mark.parametrize("clear, fails", [(1.195, True), (1.2, False)])
def test_banded_mim_clearance_to_tracks(monkeypatch, clear, fails):
    monkeypatch.setattr(rows, "CAP_CLEAR", clear)
    block = banded(PAIR + [CAP], [[("Mn Cx", "Mp")]])
    if fails:
        with pytest.raises(ValueError, match=r"capm\.2b_a"):
            block.draw()
    else:
        block.draw()


def test_banded_mim_sits_on_the_vss_track():
    cell = banded(PAIR + [CAP], [[("Mn Cx", "Mp")]]).draw()
    capm = layer_boxes(cell, (89, 44))
    vss_track = [box for net, _, box in cell.pins if net == "vss"][0]
    assert len(capm) == 1
    assert capm[0][1][1] == pytest.approx(vss_track[1] - 0.14, abs=1e-6)


@pytest.mark.parametrize("excess, fails", [(0.005, True), (0.0, False)])
def test_mim_plates_keep_apart(monkeypatch, excess, fails):
    devices = PAIR + STACK + [CAP, ("Cy", "cap_mim_m3_1", ("out", "vss"), 2.0, 1.28)]
    bands = [[("Mn Cx", "Mp"), ("Mn3", None), ("Mn2 Cy", None)]]
    probe = banded(devices, bands)
    probe.draw()
    (_, _, first), (_, _, second) = probe.plates
    spacing = round(layout.gap(first, second), 3)
    monkeypatch.setitem(layout.rules.RULES, "capm.2b", layout.rules.Rule(spacing + excess, "test"))
    block = banded(devices, bands)
    if fails:
        with pytest.raises(ValueError, match=r"capm\.2b "):
            block.draw()
    else:
        block.draw()


# a top stub over a bottom stub of another net puts the bottom net's track lower
CROSSED = [
    ("Mn", "nfet_01v8", ("out", "in",  "vss", "vss"), 0.42, 0.15),
    ("Mx", "pfet_01v8", ("in",  "out", "vdd", "vdd"), 0.42, 0.15),
]


@pytest.mark.parametrize("bands, fails", [
    ([[("Mn", "Mx")]],              True),
    ([[("Mn", None), (None, "Mx")]], False),
])
def test_crossed_lanes_fail_by_name(bands, fails):
    block = banded(CROSSED, bands)
    if fails:
        with pytest.raises(ValueError, match="tracks of in, out each need another below them"):
            block.draw()
    else:
        block.draw()


@pytest.mark.parametrize("capacitor, fails", [(True, True), (False, False)])
def test_vss_under_a_mim_is_lowest(capacitor, fails):
    # Mk's vss drain comes down over Mn's out drain
    devices = PAIR + [("Mk", "nfet_01v8", ("vss", "in", "vss", "vss"), 0.42, 0.15)]
    bottom = "Mn Cx" if capacitor else "Mn"
    block = banded(devices + ([CAP] if capacitor else []), [[(bottom, "Mk")], [("Mp", None)]])
    if fails:
        with pytest.raises(ValueError, match="vss track under a MiM must be the lowest"):
            block.draw()
    else:
        block.draw()


# ------------------------------------------------------------------ bad input
@pytest.mark.parametrize("bands, message", [
    ([[("Mn", None)]],                  "Mp missing from ROWS"),
    ([[("Mn Mp", "Mn")]],               "Mn listed twice in ROWS"),
    ([[("Mn Mq", "Mp")]],               "ROWS names Mq"),
    ([[("Mn", "Mp", "Mn")]],            "is not \\(bottom, top\\)"),
    ([[("Mn Mp", None)]],               "bottom row of band 0 mixes nfets and pfets"),
    ([[("Mn", None)], [(None, "Mp")]],  "band 1 has no transistor in its bottom row"),
])
def test_rows_name_each_device_once(bands, message):
    with pytest.raises(ValueError, match=message):
        banded(PAIR, bands)


def test_mim_in_a_top_row_fails():
    with pytest.raises(ValueError, match="MiM in its top row"):
        banded(PAIR + [CAP], [[("Mn", "Mp Cx")]])


def test_unknown_device_kind_fails():
    devices = PAIR + [("Rx", "res_generic_po", ("out", "in", "vss", "vss"), 1.0, 1.0)]
    with pytest.raises(ValueError, match="Rx is a 'res_generic_po'"):
        banded(devices, [[("Mn Rx", "Mp")]])


def test_fingers_of_an_unknown_device_fail():
    with pytest.raises(ValueError, match="FINGERS names Mq"):
        banded(PAIR, [[("Mn", "Mp")]], fingers={"Mq": 2})


def test_banded_port_without_terminal_fails():
    with pytest.raises(ValueError, match="port spare has no terminal"):
        banded(PAIR, [[("Mn", "Mp")]], ports=PORTS + ["spare"])


def test_net_with_one_terminal_fails():
    devices = PAIR + [("Mz", "nfet_01v8", ("out", "float", "vss", "vss"), 0.42, 0.15)]
    with pytest.raises(ValueError, match="net float reaches only Mz.g"):
        banded(devices, [[("Mn Mz", "Mp")]])


def test_banded_mim_bottom_plate_off_vss_fails():
    devices = PAIR + [("Cx", "cap_mim_m3_1", ("out", "in"), 2.0, 2.0)]
    with pytest.raises(ValueError, match="bottom plate on vss"):
        banded(devices, [[("Mn Cx", "Mp")]]).draw()

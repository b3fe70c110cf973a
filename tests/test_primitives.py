# ==============================================================================
# tests/test_primitives.py   primitive views, terminals and grid
# ==============================================================================

import math
import re

import gdstk
import pytest

from inilay.cell import Cell
from inilay.primitives import capmim, mos, ring, tap_strip
from inilay.rules import RuleError

TAP_GAP = {"ptap": 0.4, "ntap": 0.12}


def with_tap(name, **options):
    """A mos with a tap strip above it, flattened, its bulk labelled on the tap."""
    device = mos(name + "_mos", **options)
    kind = "ntap" if options.get("dev", "nfet_01v8").startswith("pfet") else "ptap"
    x0, y0, x1, y1 = device.bbox()
    # The pfet bbox is its nwell, so the strip sits low enough for the wells to merge.
    strip_y = round(y1 + TAP_GAP[kind], 3)
    strip = tap_strip(kind, round(x1 - x0, 3), name=name + "_tap")
    top = Cell(name, ports=device.ports)
    top.place(device)
    top.place(strip, x0, strip_y)
    if "b" in device.terminals:
        bx0, _, bx1, by1 = max((box for _, box in device.terminals["b"]), key=lambda box: box[3])
        top.rect("met1", bx0, by1 - 0.01, bx1, strip_y + 0.01)
    top.gds.flatten()
    top.pins = list(device.pins)
    top.pin("b", "met1", (x0, strip_y, x0 + round(x1 - x0, 3), strip_y + 0.29))
    top.devices = list(device.devices)
    return top


CASES = {
    "n1x1":  lambda: with_tap("n1x1", w=1.0, l=0.15),
    "n2x4":  lambda: with_tap("n2x4", w=2.0, l=0.5, fingers=4, dummies=1),
    "p1x2":  lambda: with_tap("p1x2", dev="pfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1),
    "n3top": lambda: with_tap("n3top", w=3.3, l=0.18, fingers=3, dummies=2, gate_side="top"),
    "ringp": lambda: ring("ringp", "ptap", (0.0, 0.0, 5.0, 5.0)),
    "ringn": lambda: ring("ringn", "ntap", (0.0, 0.0, 5.0, 5.0)),
    "cap5":  lambda: capmim("cap5", 5.0, 5.0),
    "cap1":  lambda: capmim("cap1", 1.0, 1.0),
}

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

LINES = {
    "n1x1": ["XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"],
    "n2x4": ["XM1 d g s b sky130_fd_pr__nfet_01v8 w=8 l=0.5",
             "XD1 b b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5",
             "XD2 s b b b sky130_fd_pr__nfet_01v8 w=2 l=0.5"],
    "p1x2": ["XM1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15",
             "XD1 b b s b sky130_fd_pr__pfet_01v8 w=1 l=0.15",
             "XD2 s b b b sky130_fd_pr__pfet_01v8 w=1 l=0.15"],
    "n3top": ["XM1 d g s b sky130_fd_pr__nfet_01v8 w=9.9 l=0.18",
              "XD1 b b b b sky130_fd_pr__nfet_01v8 w=3.3 l=0.18",
              "XD2 b b s b sky130_fd_pr__nfet_01v8 w=3.3 l=0.18",
              "XD3 d b b b sky130_fd_pr__nfet_01v8 w=3.3 l=0.18",
              "XD4 b b b b sky130_fd_pr__nfet_01v8 w=3.3 l=0.18"],
    "cap5": ["XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5"],
    "cap1": ["XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=1 l=1"],
}

PORTS = {"n": "d g s b", "p": "d g s b", "r": "b", "c": "top bot"}

# gates over diffusion (fingers plus dummies) with their w and l, or the capm plate
GATES = {"n1x1": (1, 1.0, 0.15), "n2x4": (6, 2.0, 0.5), "p1x2": (4, 1.0, 0.15), "n3top": (7, 3.3, 0.18)}
PLATES = {"cap5": (5.0, 5.0), "cap1": (1.0, 1.0)}
LAYERS = {"diff": (65, 20), "poly": (66, 20), "capm": (89, 44), "tap": (65, 44)}


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYERS[layer][0],
                                                                     datatype=LAYERS[layer][1])]


def overlap(a, b):
    return (min(a[1][0], b[1][0]) - max(a[0][0], b[0][0]), min(a[1][1], b[1][1]) - max(a[0][1], b[0][1]))


@pytest.mark.parametrize("name", CASES)
def test_views(tmp_path, name):
    cell = CASES[name]()
    stem = cell.write(str(tmp_path / name))
    spice = open(stem + ".spice").read()
    assert spice.endswith(cell.subckt())
    assert f".subckt {name} {PORTS[name[0]]}\n" in spice
    for line in LINES.get(name, []):
        assert line in spice.splitlines()

    # the written GDS, read back
    library = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
    top = {c.name: c for c in library.top_level()}
    assert list(top) == [name]
    assert [v for corner in top[name].bounding_box() for v in corner] == pytest.approx(cell.bbox(), abs=1e-6)
    labels = {label.text for label in top[name].get_labels()}
    assert labels >= set(PORTS[name[0]].split())
    if name in GATES:
        count, w, l = GATES[name]
        (diff,) = boxes(top[name], "diff")
        gates = [overlap(box, diff) for box in boxes(top[name], "poly")]
        gates = [size for size in gates if size[0] > 0 and size[1] > 0]
        assert len(gates) == count
        assert all(size == pytest.approx((l, w), abs=1e-6) for size in gates)
    if name in PLATES:
        (plate,) = boxes(top[name], "capm")
        assert (plate[1][0] - plate[0][0], plate[1][1] - plate[0][1]) == pytest.approx(PLATES[name], abs=1e-6)
    if name.startswith("ring"):
        assert len(boxes(top[name], "tap")) == 4
    pins = open(stem + ".pins").read()
    for port in PORTS[name[0]].split():
        assert re.search(rf"^{port}\s+met[134]", pins, re.M)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{name}.gds", f"{name}.pins", f"{name}.spice"]


def test_mos_terminals():
    device = mos("t_mos", w=2.0, l=0.5, fingers=4, dummies=1)
    assert set(device.terminals) == {"d", "g", "s", "b"}
    assert all(layer == "met1" for shapes in device.terminals.values() for layer, _ in shapes)
    assert len(device.terminals["s"]) == 1 + 3
    assert len(device.terminals["d"]) == 1 + 2


def test_mos_gate_side_mirrors():
    below = mos("t_below", w=1.0, l=0.15)
    above = mos("t_above", w=1.0, l=0.15, gate_side="top")
    gate_below = below.terminals["g"][0][1]
    gate_above = above.terminals["g"][0][1]
    assert gate_below[3] < 0 < 1.0 < gate_above[1]


def test_mos_without_dummies_has_no_bulk_terminal():
    assert "b" not in mos("t_plain", w=1.0, l=0.15).terminals


def test_ring_and_tap_terminals():
    guard = ring("t_ring", "ntap", (0.0, 0.0, 5.0, 5.0))
    assert len(guard.terminals["ring"]) == 4
    for _, (x0, y0, x1, y1) in guard.terminals["ring"]:
        assert x1 <= 0 or x0 >= 5 or y1 <= 0 or y0 >= 5
    strip = tap_strip("ptap", 2.0)
    assert strip.terminals["b"][0][1] == (0.0, 0.0, 2.0, 0.29)


def test_capmim_terminals():
    cap = capmim("t_cap", 5.0, 5.0)
    assert cap.terminals["top"][0][0] == "met4"
    assert cap.terminals["bot"][0][0] == "met3"


def test_primitives_check_first():
    with pytest.raises(RuleError, match="difftap.2"):
        mos("t_bad", w=0.3)
    with pytest.raises(RuleError, match="device"):
        mos("t_bad", dev="nokit_nfet")
    with pytest.raises(RuleError, match="capm.1"):
        capmim("t_bad", 0.5, 2.0)
    with pytest.raises(RuleError):
        ring("t_bad", "ptap", (0.0, 0.0, 5.0, None))


def test_on_grid():
    cell = mos("t_grid", w=1.005, l=0.155, fingers=3, dummies=1)
    for polygon in cell.gds.polygons:
        for x, y in polygon.points:
            assert abs(x * 200 - round(x * 200)) < 1e-6
            assert abs(y * 200 - round(y * 200)) < 1e-6


# ------------------------------------------------------------------------------
# Placement transform
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("degrees", [0, 90, 180, 270, -90, 450])
@pytest.mark.parametrize("reflect", [False, True])
def test_placed_terminal_follows_gdstk(degrees, reflect):
    # a child's terminal box against the same shape flattened by gdstk
    child = Cell(f"t_child_{degrees}_{reflect}", ports=["p"])
    box = (0.2, -0.1, 1.5, 0.7)
    child.rect("met1", *box)
    child.terminal("p", "met1", box)
    parent = Cell(f"t_parent_{degrees}_{reflect}")
    placed = parent.place(child, 3.0, -2.0, rotation=math.radians(degrees), x_reflection=reflect)
    flat = parent.gds.copy(parent.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.polygons[0].bounding_box()
    assert placed["p"][0][1] == pytest.approx((x0, y0, x1, y1), abs=1e-9)


@pytest.mark.parametrize("rotation", [math.radians(45), math.radians(90.5), math.nan, "90", True])
def test_placement_off_quarter_turn_fails(rotation):
    child = Cell("t_child_bad")
    with pytest.raises(ValueError, match="rotation"):
        Cell("t_parent_bad").place(child, 0.0, 0.0, rotation=rotation)

# ==============================================================================
# inilay/cell.py   layout, subcircuit and pins of one cell
# ==============================================================================

import math
import os

import gdstk

from inilay import rules, tech


class Cell:
    """A drawn cell: gdstk geometry, a SPICE subcircuit and labelled pins.

    `ports` is the subcircuit port order. `devices` holds SPICE instance lines
    (without the .subckt wrapper). `terminals` maps a name such as "d", "g",
    "s" or "x1.d" to a list of (layer, (x0, y0, x1, y1)) rectangles that a
    caller may route to. `pins` are the ports as labelled metal.
    """

    def __init__(self, name, ports=()):
        self.name = name
        self.gds = gdstk.Cell(name)
        self.ports = list(ports)
        self.devices = []
        self.terminals = {}
        self.pins = []
        self.children = []

    # ------------------------------------------------------------ geometry
    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = tech.layer(layer)
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def terminal(self, name, layer, box):
        self.terminals.setdefault(name, []).append((layer, tuple(box)))

    def pin(self, net, layer, box):
        """Label a port on metal in this cell."""
        if net not in self.ports:
            raise ValueError(f"pin {net!r} is not a port of {self.name}")
        self.rect(layer, *box)
        number, datatype = tech.pin_layer(layer)
        self.gds.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        label_number, label_type = tech.label_layer(layer)
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        self.gds.add(gdstk.Label(net, centre, layer=label_number, texttype=label_type))
        self.pins.append((net, layer, tuple(box)))

    def place(self, child, x=0.0, y=0.0, rotation=0.0, x_reflection=False, prefix=None):
        """Place a child cell; its terminals come back under `prefix.` and shifted."""
        quarter_turns(rotation)
        ref = gdstk.Reference(child.gds, (x, y), rotation=rotation, x_reflection=x_reflection)
        self.gds.add(ref)
        self.children.append(child)
        placed = {}
        for name, shapes in child.terminals.items():
            for layer, box in shapes:
                moved = _transform(box, x, y, rotation, x_reflection)
                key = f"{prefix}.{name}" if prefix else name
                placed.setdefault(key, []).append((layer, moved))
        for key, shapes in placed.items():
            self.terminals.setdefault(key, []).extend(shapes)
        return placed

    def bbox(self):
        box = self.gds.bounding_box()
        if box is None:
            return (0.0, 0.0, 0.0, 0.0)
        (x0, y0), (x1, y1) = box
        return (x0, y0, x1, y1)

    # -------------------------------------------------------------- views
    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += self.devices
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def pin_table(self):
        rows = []
        for net, layer, box in self.pins:
            rows.append(f"{net:<10} {layer:<6} " + " ".join(f"{v:9.3f}" for v in box))
        return "\n".join(rows) + "\n"

    def write(self, stem, netlist=True):
        """Write STEM.gds, STEM.pins and, unless netlist is False, STEM.spice.

        A block's netlist is cells/NAME.spice, one instance a finger, so the
        block build writes none here.
        """
        folder = os.path.dirname(stem)
        if folder:
            os.makedirs(folder, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(self.gds, *self.gds.dependencies(True))
        library.write_gds(stem + ".gds")
        if netlist:
            with open(stem + ".spice", "w") as handle:
                handle.write(f"* {self.name}: written by inilay, do not edit\n")
                handle.write(self.subckt())
        with open(stem + ".pins", "w") as handle:
            handle.write(f"# {self.name}: net layer x0 y0 x1 y1 (um), written by inilay\n")
            handle.write(self.pin_table())
        return stem


def quarter_turns(rotation):
    """Rotation in radians as a whole number of quarter turns."""
    if not rules.is_number(rotation):
        raise ValueError(f"rotation {rotation!r} is not a number of radians")
    turns = rotation / (math.pi / 2)
    if abs(turns - round(turns)) > 1e-9:
        raise ValueError(f"rotation {math.degrees(rotation):g} degrees is not a multiple of 90; "
                         "terminal boxes would not stay rectangles")
    return round(turns) % 4


def _transform(box, x, y, rotation, x_reflection):
    """A child's box in the parent: reflected about x, rotated, then moved, as gdstk does."""
    cosine, sine = ((1, 0), (0, 1), (-1, 0), (0, -1))[quarter_turns(rotation)]
    corners = []
    for corner_x, corner_y in ((box[0], box[1]), (box[2], box[3])):
        if x_reflection:
            corner_y = -corner_y
        corners.append((cosine * corner_x - sine * corner_y + x, sine * corner_x + cosine * corner_y + y))
    (ax, ay), (bx, by) = corners
    return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

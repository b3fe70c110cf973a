# ==============================================================================
# inilay/blocks/layout.py   one device row under a met3 track channel
# ==============================================================================

from inilay import rules, tech
from inilay.cell import Cell
from inilay.netlist import device_line
from inilay.primitives import capmim, mos, tap_strip

GRID = 0.005

VIA1  = rules.rule("via.1a")
VIA2  = rules.rule("via2.1a")
VIA3  = rules.rule("via3.1")

# ------------------------------------------------------------------ geometry
PAD        = round(VIA1 + 2 * rules.rule("via.5a"), 3)    # met1 and met2 pad around a via
STUB       = round(VIA2 + 2 * rules.rule("via2.5"), 3)    # met2 landing under a via2
BODY       = 0.20     # met2 stub between its pads
TRACK      = 0.38     # met3 track height, holds via3 with 0.09
TRACK_SP   = 0.50     # met3 track spacing, wider than m3.2 to cut coupling
SOURCE_OUT = 0.40     # source pad beyond the device metal
DRAIN_OUT  = 0.30     # drain pad beyond the m1.2 clearance
STUB_PITCH = 0.90     # drain stub of one device to source stub of the next
TAP_GAP    = 0.50     # tap strip to the nearest device metal
WELL_GAP   = 1.40     # nfet group to pfet nwell
CAP_CLEAR  = 1.50     # MiM bottom plate to the next met3 track, at least capm.2b_a
TRACK_MIN  = 1.00     # shortest track, long enough for a pin

RAIL = {"nfet_01v8": "vss", "pfet_01v8": "vdd"}
MIM  = "cap_mim_m3_1"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    """A block drawn as one row of devices with every net on a met3 track.

    Each device terminal rises on a met2 stub to the track of its net, so
    no two nets meet on the same metal outside a device.
    """

    def __init__(self, name, ports, devices, fingers=None, order=None, rows=()):
        self.cell = Cell(name, ports=ports)
        names = [entry[0] for entry in devices]
        self.table = {entry[0]: entry for entry in devices}
        self.fingers = fingers or {}
        self.order = list(order) if order is not None else names
        self.rows = list(rows)
        self.stubs = []          # (x, y_via, net)
        self.plates = []         # MiM bottom plates, (device, box)
        _check_table(name, names, self.table, self.order)

    # ------------------------------------------------------------ placement
    def draw(self):
        capacitors = [n for n in self.order if self.table[n][1] == MIM]
        nfets = [n for n in self.order if self.table[n][1] == "nfet_01v8"]
        pfets = [n for n in self.order if self.table[n][1] == "pfet_01v8"]
        if not nfets and not pfets:
            raise ValueError(f"{self.cell.name}: no transistor to draw; MiMs are placed over a device row")

        x = 0.0
        n_box = self._group(nfets, x)
        p_start = n_box[2] + WELL_GAP if nfets else 0.0
        p_box = self._group(pfets, p_start)
        row_top = max(b[3] for b in (n_box, p_box) if b is not None)

        self._taps(nfets, pfets, n_box, p_box)
        self._channel(row_top, capacitors)

        for name, device, nets, w, l in self.table.values():
            self.cell.devices.append(device_line(name, device, nets, w, l))
        return self.cell

    def _group(self, names, x):
        """Place one kind of transistor left to right; returns the metal box."""
        if not names:
            return None
        box = [None, None, None, None]
        cursor = x
        for name in names:
            _, device, nets, w, l = self.table[name]
            count = self.fingers.get(name, 1)
            part = mos(f"{self.cell.name}_{name}", dev=device, w=snap(w / count), l=l,
                       fingers=count, gate_side="top")
            drain, gate, source, _ = nets
            metal = metal_box(part)

            # stub lanes: source left of the device, drain right of it
            shift = cursor - metal[0] + STUB_PITCH + SOURCE_OUT + PAD / 2
            placed = self.cell.place(part, snap(shift), 0.0)
            left = moved(metal, shift)
            s_at = source_pad(self.cell, placed["s"], left)
            g_at = gate_pad(self.cell, placed["g"])
            d_at = drain_pad(self.cell, placed["d"], left)
            for net, (stub_x, stub_y) in ((source, s_at), (gate, g_at), (drain, d_at)):
                self.stubs.append((stub_x, stub_y, net))
            cursor = d_at[0]
            box = union(box, (s_at[0] - STUB / 2, left[1] - PAD, d_at[0] + STUB / 2, left[3]))
            if device == "pfet_01v8":
                box = union(box, moved(part.bbox(), shift))
        return tuple(box)

    # ------------------------------------------------------------ taps
    def _taps(self, nfets, pfets, n_box, p_box):
        if nfets:
            self._tap("ptap", "vss", n_box, left=True)
        if pfets:
            self._tap("ntap", "vdd", p_box, left=False)

    def _tap(self, kind, net, box, left):
        strip_height = rules.ring_width_min(kind)[0]
        top = snap(box[1] - TAP_GAP)
        x0 = snap(box[0] - (STUB_PITCH + STUB if left else 0.0))
        x1 = snap(box[2] + (0.0 if left else STUB_PITCH + STUB))
        strip = tap_strip(kind, snap(x1 - x0), name=f"{self.cell.name}_{kind}")
        self.cell.place(strip, x0, snap(top - strip_height))
        y = snap(top - strip_height / 2)
        x = snap(x0 + STUB / 2 + 0.05) if left else snap(x1 - STUB / 2 - 0.05)
        self.cell.rect("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.stubs.append((*via1(self.cell, x, y), net))
        if kind == "ntap":
            enclosure = rules.rule("difftap.10")
            well = (x0 - enclosure, top - strip_height - enclosure, x1 + enclosure, box[3] + 0.01)
            self.cell.rect("nwell", *map(snap, well))

    # ------------------------------------------------------------ channel
    def _channel(self, row_top, capacitors):
        # two via2 landings side by side are the closest met2 of two stubs
        lanes = sorted(x for x, _, _ in self.stubs)
        for left, right in zip(lanes, lanes[1:]):
            if right - left < STUB + rules.rule("m2.2") - GRID / 2:
                raise ValueError(f"{self.cell.name}: met2 stubs at x = {left} and {right} break m2.2")

        # MiMs over the row, under the vss track that meets their bottom plates
        vss_low = snap(row_top + 0.4)
        spans = {}
        for x, _, net in self.stubs:
            spans.setdefault(net, []).append(x)
        joins = []
        x_cap = None
        for name in capacitors:
            x_cap, join = self._capacitor(name, spans, vss_low, x_cap)
            joins.append(join)

        # vss alone on the lowest row; the rest packed left to right
        pitch = TRACK + TRACK_SP
        first = snap(vss_low + (CAP_CLEAR if capacitors else pitch))
        ends = []
        tracks = {}
        # named nets get rows of their own, nearest the devices
        for net in sorted(spans, key=lambda n: (n != "vss", n not in self.rows,
                                                self.rows.index(n) if n in self.rows else 0, min(spans[n]))):
            low = snap(min(spans[net]) - STUB / 2 - 0.1)
            high = snap(max(max(spans[net]) + STUB / 2 + 0.1, low + TRACK_MIN))
            if net == "vss":
                tracks[net] = (low, vss_low, high, snap(vss_low + TRACK))
                continue
            if net in self.rows:
                ends.append(float("inf"))
                y = snap(first + (len(ends) - 1) * pitch)
                tracks[net] = (low, y, high, snap(y + TRACK))
                continue
            for index, end in enumerate(ends):
                if end + 2 * TRACK_SP <= low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            y = snap(first + index * pitch)
            tracks[net] = (low, y, high, snap(y + TRACK))

        for x, y_via, net in self.stubs:
            track = tracks[net]
            centre = snap((track[1] + track[3]) / 2)
            self.cell.rect("met2", snap(x - PAD / 2), snap(y_via - PAD / 2), snap(x + PAD / 2), snap(y_via + PAD / 2))
            self.cell.rect("met2", snap(x - BODY / 2), y_via, snap(x + BODY / 2), centre)
            self.cell.rect("met2", snap(x - STUB / 2), snap(centre - STUB / 2), snap(x + STUB / 2), snap(centre + STUB / 2))
            self.cell.rect("via2", snap(x - VIA2 / 2), snap(centre - VIA2 / 2), snap(x + VIA2 / 2), snap(centre + VIA2 / 2))

        for net, via_x, top in joins:
            track = tracks[net]
            via_y = snap((track[1] + track[3]) / 2)
            half = VIA3 / 2
            self.cell.rect("via3", via_x - half, via_y - half, via_x + half, via_y + half)
            self.cell.rect("met4", snap(via_x - half - 0.09), top[1], snap(via_x + half + 0.09), snap(via_y + half + 0.09))

        # capm.2b_a: the bottom plate is the capm grown by capm.3
        clear = rules.rule("capm.2b_a")
        for name, plate in self.plates:
            for net, box in tracks.items():
                if net != "vss" and gap(plate, box) < clear - GRID / 2:
                    raise ValueError(f"{self.cell.name}: the {net} track is {gap(plate, box):.3f} um from "
                                     f"the bottom plate of {name}, below capm.2b_a ({clear} um)")

        for port in self.cell.ports:
            if port not in tracks:
                raise ValueError(f"{self.cell.name}: port {port} has no terminal")
        for net, box in tracks.items():
            self.cell.rect("met3", *box)
            if net in self.cell.ports:
                self.cell.pin(net, "met3", (box[0], box[1], snap(min(box[2], box[0] + 1.0)), box[3]))

    def _capacitor(self, name, spans, vss_low, after):
        _, _, (top_net, bottom_net), w, l = self.table[name]
        if bottom_net != "vss":
            raise ValueError(f"{self.cell.name}: {name} must have its bottom plate on vss")
        part = capmim(f"{self.cell.name}_{name}", w, l)
        plate = part.terminals["top"][0][1]
        bottom = part.terminals["bot"][0][1]
        capm_box = layer_box(part, "capm")
        capm_high = capm_box[3]

        # centred on its top net, clear of the previous MiM
        centre = sum(spans.get(top_net, [0.0])) / len(spans.get(top_net, [0.0]))
        dx = snap(centre - (plate[0] + plate[2]) / 2)
        if after is not None:
            dx = max(dx, snap(after - bottom[0]))
        # the vss track meets the bottom plate's capm.3 edge
        dy = snap(vss_low - rules.rule("capm.3") - capm_high)
        placed = self.cell.place(part, dx, dy)
        top = placed["top"][0][1]
        self.plates.append((name, moved(capm_box, dx, dy, rules.rule("capm.3"))))
        metal = (snap(bottom[0] + dx), snap(capm_high + dy), snap(bottom[2] + dx), vss_low)
        self.cell.rect("met3", *metal)
        spans.setdefault("vss", []).extend([metal[0] + STUB / 2 + 0.1, metal[2] - STUB / 2 - 0.1])
        via_x = snap((top[0] + top[2]) / 2)
        spans.setdefault(top_net, []).append(via_x)
        return snap(metal[2] + rules.rule("capm.2b")), (top_net, via_x, top)


# ------------------------------------------------------------------ pads
def source_pad(cell, shapes, metal):
    """A via1 pad left of the source rail, below the device."""
    rail = lowest(shapes)
    x1 = snap(min(rail[0], metal[0]))
    x0 = snap(x1 - PAD - SOURCE_OUT)
    y0 = snap((rail[1] + rail[3]) / 2 - PAD / 2)
    cell.rect("met1", x0, rail[1], rail[0] + 0.01, rail[3])
    cell.rect("met1", x0, y0, x1, y0 + PAD)
    return via1(cell, x0 + PAD / 2, y0 + PAD / 2)


def drain_pad(cell, shapes, metal):
    """A via1 pad right of the device, on the drain rail."""
    rail = max((b for _, b in shapes), key=lambda b: (b[3], b[1]))
    x0 = snap(metal[2] + rules.rule("m1.2") + DRAIN_OUT)
    y0 = snap(rail[3] - PAD)
    cell.rect("met1", rail[2] - 0.01, rail[1], x0 + PAD, rail[3])
    cell.rect("met1", x0, y0, x0 + PAD, rail[3])
    return via1(cell, x0 + PAD / 2, y0 + PAD / 2)


def gate_pad(cell, shapes):
    strap = shapes[0][1]
    centre = snap((strap[0] + strap[2]) / 2)
    cell.rect("met1", centre - PAD / 2, strap[1], centre + PAD / 2, strap[1] + PAD)
    return via1(cell, centre, strap[1] + PAD / 2)


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    half = VIA1 / 2
    cell.rect("via", x - half, y - half, x + half, y + half)
    return (x, y)


def lowest(shapes):
    return min((b for _, b in shapes), key=lambda b: (b[1], b[3]))


def _check_table(block, names, table, order):
    check_devices(block, names, table)
    check_order(block, names, table, order, "ORDER")


def check_devices(block, names, table):
    """Each device once, of a kind the builders draw, on its rail's bulk."""
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{block}: device {', '.join(repeated)} listed twice in the device table")
    for name, device, nets, _, _ in table.values():
        if device == MIM:
            if len(nets) != 2:
                raise ValueError(f"{block}: {name} needs two nets (top, bottom), got {len(nets)}")
            continue
        if device not in RAIL:
            raise ValueError(f"{block}: {name} is a {device!r}, which the block builder does not draw")
        if len(nets) != 4:
            raise ValueError(f"{block}: {name} needs four nets (d, g, s, b), got {len(nets)}")
        if nets[3] != RAIL[device]:
            raise ValueError(f"{block}: {name} has bulk {nets[3]!r}; a {device} here sits on {RAIL[device]!r}")


def check_order(block, names, table, order, label):
    """A placement list that names every device of the table once."""
    listed = sorted({name for name in order if order.count(name) > 1})
    if listed:
        raise ValueError(f"{block}: device {', '.join(listed)} listed twice in {label}")
    missing = [name for name in names if name not in order]
    if missing:
        raise ValueError(f"{block}: device {', '.join(missing)} missing from {label}")
    unknown = [name for name in order if name not in table]
    if unknown:
        raise ValueError(f"{block}: {label} names {', '.join(unknown)}, which the device table lacks")


def layer_box(part, layer):
    """Bounding box of one drawing layer in a cell, read from its geometry."""
    number, datatype = tech.layer(layer)
    points = [point for polygon in part.gds.get_polygons(layer=number, datatype=datatype)
              for point in polygon.points]
    if not points:
        raise ValueError(f"{part.name} has no {layer} shape")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (min(xs), min(ys), max(xs), max(ys))


def metal_box(part):
    xs, ys = [], []
    for shapes in part.terminals.values():
        for _, box in shapes:
            xs += [box[0], box[2]]
            ys += [box[1], box[3]]
    return (min(xs), min(ys), max(xs), max(ys))


def moved(box, dx, dy=0.0, grow=0.0):
    return (box[0] + dx - grow, box[1] + dy - grow, box[2] + dx + grow, box[3] + dy + grow)


def gap(box, other):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(other[0] - box[2], box[0] - other[2], 0.0)
    dy = max(other[1] - box[3], box[1] - other[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def union(box, other):
    if box[0] is None:
        return list(other)
    return [min(box[0], other[0]), min(box[1], other[1]), max(box[2], other[2]), max(box[3], other[3])]

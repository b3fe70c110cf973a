# ==============================================================================
# inilay/blocks/rows.py   bands of two device rows facing one channel
# ==============================================================================

from inilay import rules
from inilay.blocks.layout import (BODY, CAP_CLEAR, GRID, MIM, PAD, RAIL, SOURCE_OUT, STUB, STUB_PITCH,
                                  TAP_GAP, TRACK, TRACK_MIN, TRACK_SP, VIA2, VIA3, check_devices, check_order,
                                  drain_pad, gap, gate_pad, layer_box, lowest, metal_box, moved, snap,
                                  source_pad, union, via1)
from inilay.cell import Cell
from inilay.netlist import device_line
from inilay.primitives import capmim, mos, tap_strip

# ------------------------------------------------------------------ geometry
LANE        = round(STUB + rules.rule("m2.2"), 3)    # met2 stubs of two nets, centre to centre
DEVICE_GAP  = 0.20     # drain pad to the next device's metal, above m1.2
CHANNEL_GAP = 0.40     # row to the nearest track
CHANNEL_MIN = 1.20     # rows facing each other, an nwell well clear of n diffusion
BAND_GAP    = 1.40     # band to band, above nwell.2a
STRAP       = round(VIA3 + 2 * rules.rule("via3.5"), 3)    # met4 strap between bands
STRAP_PITCH = 0.80     # strap to strap, above m4.2
STRAP_CLEAR = 0.40     # strap to a MiM top plate, above m4.2

TAPS  = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}
SIDES = ("bottom", "top")


# ==============================================================================
# Row
# ==============================================================================

class Row:
    """Devices of one kind left to right, drawn facing up over their tap strip.

    Sources on the row's rail drop straight onto the tap strip; every other
    terminal gets a via1 whose met2 stub the block runs into the channel.
    """

    def __init__(self, block, label, kind):
        self.cell = Cell(f"{block}_{label}")
        self.kind = kind
        self.rail = RAIL[kind]
        self.stubs = []          # (x, y_via, net), row coordinates
        self.drops = []          # source rails tied to the tap strip
        self.box = [None, None, None, None]
        self.last_stub = 0.0     # the tap stub holds the first lane
        self.last_metal = None

    # ------------------------------------------------------------ placement
    def start(self, part, nets):
        """Leftmost device metal edge clear of what the row already holds."""
        metal = metal_box(part)
        source = nets[2]
        if source == self.rail:
            first = self._gate_centre(part) - metal[0]
            pitch = LANE
        else:
            first = snap(min(lowest(part.terminals["s"])[0], metal[0]) - SOURCE_OUT - PAD / 2) - metal[0]
            pitch = STUB_PITCH
        left = self.last_stub + pitch - first
        if self.last_metal is not None:
            left = max(left, self.last_metal + DEVICE_GAP)
        return snap(left)

    def place(self, part, nets, left):
        metal = metal_box(part)
        shift = snap(left - metal[0])
        placed = self.cell.place(part, shift, 0.0)
        body = moved(metal, shift)
        drain, gate, source, _ = nets

        x_low = body[0]
        if source == self.rail:
            self.drops.append(lowest(placed["s"]))
        else:
            s_at = source_pad(self.cell, placed["s"], body)
            self.stubs.append((*s_at, source))
            x_low = s_at[0] - STUB / 2
        self.stubs.append((*gate_pad(self.cell, placed["g"]), gate))
        d_at = drain_pad(self.cell, placed["d"], body)
        self.stubs.append((*d_at, drain))

        self.box = union(self.box, (x_low, body[1] - PAD, d_at[0] + STUB / 2, body[3]))
        if self.kind == "pfet_01v8":
            self.box = union(self.box, moved(part.bbox(), shift))
        self.last_stub = d_at[0]
        self.last_metal = snap(d_at[0] + PAD / 2)

    def _gate_centre(self, part):
        strap = part.terminals["g"][0][1]
        return snap((strap[0] + strap[2]) / 2)

    # ------------------------------------------------------------ tap
    def finish(self):
        kind = TAPS[self.kind]
        strip_height = rules.ring_width_min(kind)[0]
        top = snap(self.box[1] - TAP_GAP)
        bottom = snap(top - strip_height)
        x0 = snap(min(-STUB / 2 - 0.05, self.box[0]))
        x1 = snap(self.box[2])
        strip = tap_strip(kind, snap(x1 - x0), name=f"{self.cell.name}_{kind}")
        self.cell.place(strip, x0, bottom)

        # the via pad hangs below the strip, clear of the source drops above it
        y = snap(top - PAD / 2)
        self.cell.rect("met1", -PAD / 2, snap(top - PAD), PAD / 2, top)
        self.stubs.append((*via1(self.cell, 0.0, y), self.rail))
        for rail in self.drops:
            self.cell.rect("met1", rail[0], bottom, rail[2], rail[1] + 0.01)

        if kind == "ntap":
            enclosure = rules.rule("difftap.10")
            well = (x0 - enclosure, bottom - enclosure, x1 + enclosure, self.box[3] + 0.01)
            self.cell.rect("nwell", *map(snap, well))

        lanes = sorted(x for x, _, _ in self.stubs)
        for left, right in zip(lanes, lanes[1:]):
            if right - left < LANE - GRID / 2:
                raise ValueError(f"{self.cell.name}: met2 stubs at x = {left} and {right} break m2.2")
        return self


# ==============================================================================
# Banded block
# ==============================================================================

class Bands:
    """A block drawn as bands: a row facing up, a channel of met3 tracks, a row facing down.

    `bands` lists the bands from the bottom. A band is a list of columns
    (bottom, top), each a space-separated run of device names or None. A
    column starts clear of all before it, with the first devices of both
    runs at one x, so a complementary pair shares its lanes. A MiM in a
    bottom run hangs over its column under the band's vss track and takes
    no row length. Nets found in more than one band meet on met4 straps.
    """

    def __init__(self, name, ports, devices, bands, fingers=None):
        self.cell = Cell(name, ports=ports)
        self.name = name
        names = [entry[0] for entry in devices]
        self.table = {entry[0]: entry for entry in devices}
        self.fingers = dict(fingers or {})
        self.plates = []         # (band, device, bottom plate box)
        self.capacitors = {}
        check_devices(name, names, self.table)

        self.bands = []
        for band in bands:
            columns = []
            for column in band:
                if len(column) != 2:
                    raise ValueError(f"{name}: column {column!r} is not (bottom, top)")
                columns.append(tuple((run or "").split() for run in column))
            self.bands.append(columns)
        listed = [n for band in self.bands for column in band for run in column for n in run]
        check_order(name, names, self.table, listed, "ROWS")
        unknown = sorted(set(self.fingers) - set(self.table))
        if unknown:
            raise ValueError(f"{name}: FINGERS names {', '.join(unknown)}, which the device table lacks")
        self._check_kinds()
        self._check_nets()

    def _check_kinds(self):
        for index, band in enumerate(self.bands):
            for side in (0, 1):
                kinds = {self.table[n][1] for column in band for n in column[side]}
                if MIM in kinds and side == 1:
                    raise ValueError(f"{self.name}: band {index} has a MiM in its top row; "
                                     "MiMs hang over a bottom row")
                kinds.discard(MIM)
                if len(kinds) > 1:
                    raise ValueError(f"{self.name}: the {SIDES[side]} row of band {index} "
                                     "mixes nfets and pfets")
            if not any(self.table[n][1] != MIM for column in band for n in column[0]):
                raise ValueError(f"{self.name}: band {index} has no transistor in its bottom row")

    def _check_nets(self):
        reached = {}
        for name, device, nets, _, _ in self.table.values():
            pins = ("top", "bot") if device == MIM else ("d", "g", "s")
            for pin, net in zip(pins, nets):
                reached.setdefault(net, []).append(f"{name}.{pin}")
        for port in self.cell.ports:
            if port not in reached:
                raise ValueError(f"{self.name}: port {port} has no terminal")
        for net, terminals in reached.items():
            if len(terminals) == 1 and net not in self.cell.ports and net not in RAIL.values():
                raise ValueError(f"{self.name}: net {net} reaches only {terminals[0]}")

    # ------------------------------------------------------------ drawing
    def draw(self):
        placed = [self._place(index, band) for index, band in enumerate(self.bands)]
        straps = self._straps(placed)

        base = 0.0
        tracks = []
        for index, (rows, capacitors) in enumerate(placed):
            base, band_tracks = self._band(index, rows, capacitors, straps, base)
            tracks.append(band_tracks)
            base = snap(base + BAND_GAP)

        self._join(straps, tracks)
        self._check_plates(tracks)
        self._pins(tracks)
        for name, device, nets, w, l in self.table.values():
            self.cell.devices.append(device_line(name, device, nets, w, l))
        return self.cell

    # ------------------------------------------------------------ columns
    def _place(self, index, band):
        rows = [None, None]
        capacitors = []
        for bottom, top in band:
            runs = []
            for side, run in enumerate((bottom, top)):
                parts = [(n, self._part(n)) for n in run if self.table[n][1] != MIM]
                if not parts:
                    continue
                if rows[side] is None:
                    kind = self.table[parts[0][0]][1]
                    rows[side] = Row(self.name, f"band{index}_{SIDES[side]}", kind)
                runs.append((rows[side], parts))
            # a column begins clear of everything before it, in both rows
            starts = [row.start(parts[0][1], self.table[parts[0][0]][2]) for row, parts in runs]
            starts += [row.last_metal + DEVICE_GAP for row in rows
                       if row and row.last_metal is not None and row not in [run[0] for run in runs]]
            start = snap(max(starts, default=0.0))
            for row, parts in runs:
                for position, (name, part) in enumerate(parts):
                    nets = self.table[name][2]
                    row.place(part, nets, start if position == 0 else row.start(part, nets))
            end = max((row.box[2] for row in rows if row is not None and row.box[2] is not None),
                      default=start)
            for name in bottom:
                if self.table[name][1] == MIM:
                    capacitors.append((name, snap((start + end) / 2)))
        return [row.finish() if row else None for row in rows], capacitors

    def _part(self, name):
        _, device, _, w, l = self.table[name]
        count = self.fingers.get(name, 1)
        return mos(f"{self.name}_{name}", dev=device, w=snap(w / count), l=l, fingers=count, gate_side="top")

    # ------------------------------------------------------------ straps
    def _straps(self, placed):
        """One met4 column for each net found in more than one band."""
        found = {}
        obstacles = []
        for index, (rows, capacitors) in enumerate(placed):
            for row in rows:
                for x, _, net in (row.stubs if row else []):
                    found.setdefault(net, {}).setdefault(index, []).append(x)
            for name, centre in capacitors:
                top_net, bottom_net = self.table[name][2]
                if bottom_net != "vss":
                    raise ValueError(f"{self.name}: {name} must have its bottom plate on vss")
                found.setdefault(top_net, {}).setdefault(index, []).append(centre)
                found.setdefault("vss", {}).setdefault(index, []).append(centre)
                plate = self._capacitor_part(name).terminals["top"][0][1]
                half = (plate[2] - plate[0]) / 2
                obstacles.append((index, index, centre - half - STRAP_CLEAR, centre + half + STRAP_CLEAR))

        straps = {}
        shared = [net for net, bands in found.items() if len(bands) > 1]
        for net in sorted(shared, key=lambda n: (-len(found[n]), n)):
            bands = found[net]
            lows = [min(xs) for xs in bands.values()]
            highs = [max(xs) for xs in bands.values()]
            wanted = snap((max(lows) + min(highs)) / 2)
            low, high = min(bands), max(bands)
            x = self._clear_x(wanted, low, high, obstacles)
            straps[net] = (x, sorted(bands))
            half = STRAP_PITCH - STRAP / 2
            obstacles.append((low, high, x - half, x + half))
        return straps

    def _clear_x(self, wanted, low, high, obstacles):
        half = STRAP / 2
        for step in range(4000):
            for x in (wanted + step * GRID * 2, wanted - step * GRID * 2):
                x = snap(x)
                if all(band_high < low or band_low > high or x + half <= x0 or x - half >= x1
                       for band_low, band_high, x0, x1 in obstacles):
                    return x
        raise ValueError(f"{self.name}: no room for a met4 strap near x = {wanted}")

    # ------------------------------------------------------------ band
    def _band(self, index, rows, capacitors, straps, base):
        bottom, top = rows
        low_box = bottom.cell.bbox()
        lift = snap(base - low_box[1])
        self.cell.place(bottom.cell, 0.0, lift)
        low = [(x, snap(y + lift), net) for x, y, net in bottom.stubs]
        high_x = [(x, net) for x, _, net in (top.stubs if top else [])]
        channel_low = snap(low_box[3] + lift + CHANNEL_GAP)

        spans = {}
        for x, _, net in low:
            spans.setdefault(net, []).append(x)
        for x, net in high_x:
            spans.setdefault(net, []).append(x)
        for net, (x, bands) in straps.items():
            if index in bands:
                spans.setdefault(net, []).append(x)

        # MiMs under the lowest track, which is vss alone
        plates = []
        for name, centre in capacitors:
            plates.append(self._capacitor(name, centre, channel_low, spans))

        rows_of = self._assign(index, spans, low, high_x, bool(plates))
        pitch = TRACK + TRACK_SP
        boxes = {}
        for net, row in rows_of.items():
            if plates:
                y = channel_low if row == 0 else snap(channel_low + CAP_CLEAR + (row - 1) * pitch)
            else:
                y = snap(channel_low + row * pitch)
            x0, x1 = _extent(spans[net])
            boxes[net] = (x0, y, x1, snap(y + TRACK))
        channel_high = snap(max(box[3] for box in boxes.values()) + CHANNEL_GAP)
        channel_high = max(channel_high, snap(low_box[3] + lift + CHANNEL_MIN))

        band_top = channel_high
        high = []
        if top:
            high_box = top.cell.bbox()
            mirror = snap(channel_high + high_box[3])
            self.cell.place(top.cell, 0.0, mirror, x_reflection=True)
            high = [(x, snap(mirror - y), net) for x, y, net in top.stubs]
            band_top = snap(mirror - high_box[1])

        self._stubs(low + high, boxes)
        for net, box in boxes.items():
            self.cell.rect("met3", *box)
        for name, top_net, via_x, plate_top, plate in plates:
            self._via3(via_x, boxes[top_net])
            centre = snap((boxes[top_net][1] + boxes[top_net][3]) / 2)
            half = VIA3 / 2 + rules.rule("via3.5")
            self.cell.rect("met4", snap(via_x - half), plate_top[1], snap(via_x + half), snap(centre + half))
        self.plates.extend((index, name, plate) for name, _, _, _, plate in plates)
        return band_top, boxes

    def _assign(self, index, spans, low, high, with_plate):
        """Track rows, lowest first, packed left to right; a net under another's stub lies below it."""
        below = {net: set() for net in spans}
        for x_low, _, net_low in low:
            for x_high, net_high in high:
                if net_low != net_high and abs(x_low - x_high) < LANE - GRID / 2:
                    below[net_high].add(net_low)

        rows_of = {}
        row = 0
        if with_plate:
            if below["vss"]:
                raise ValueError(f"{self.name}: band {index}: the vss track under a MiM must be the lowest, "
                                 f"but {', '.join(sorted(below['vss']))} must lie below it")
            rows_of["vss"] = 0
            row = 1
        waiting = sorted((net for net in spans if net not in rows_of), key=lambda n: _extent(spans[n]))
        while waiting:
            end = None
            for net in list(waiting):
                if any(rows_of.get(other, row) >= row for other in below[net]):
                    continue
                start, stop = _extent(spans[net])
                if end is None or end + 2 * TRACK_SP <= start:
                    rows_of[net] = row
                    end = stop
                    waiting.remove(net)
            if end is None:
                raise ValueError(f"{self.name}: band {index}: the tracks of {', '.join(sorted(waiting))} "
                                 "each need another below them; move a device in ROWS")
            row += 1
        return rows_of

    def _stubs(self, stubs, boxes):
        by_net = {}
        for x, y_via, net in stubs:
            by_net.setdefault(net, []).append((x, y_via))
        for net, found in by_net.items():
            track = boxes[net]
            centre = snap((track[1] + track[3]) / 2)
            for x, y_via in found:
                self.cell.rect("met2", snap(x - PAD / 2), snap(y_via - PAD / 2), snap(x + PAD / 2), snap(y_via + PAD / 2))
                self.cell.rect("met2", snap(x - BODY / 2), min(y_via, centre), snap(x + BODY / 2), max(y_via, centre))
                self.cell.rect("met2", snap(x - STUB / 2), snap(centre - STUB / 2), snap(x + STUB / 2), snap(centre + STUB / 2))

            # stubs of one net closer than a lane share a landing and one via2
            lanes = sorted({x for x, _ in found})
            groups = [[lanes[0]]]
            for x in lanes[1:]:
                if x - groups[-1][0] < LANE - GRID / 2:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                x = group[0]
                if len(group) > 1:
                    self.cell.rect("met2", snap(x - STUB / 2), snap(centre - STUB / 2),
                                   snap(group[-1] + STUB / 2), snap(centre + STUB / 2))
                self.cell.rect("via2", snap(x - VIA2 / 2), snap(centre - VIA2 / 2), snap(x + VIA2 / 2), snap(centre + VIA2 / 2))

    # ------------------------------------------------------------ MiM
    def _capacitor_part(self, name):
        if name not in self.capacitors:
            _, _, _, w, l = self.table[name]
            self.capacitors[name] = capmim(f"{self.name}_{name}", w, l)
        return self.capacitors[name]

    def _capacitor(self, name, centre, vss_low, spans):
        top_net = self.table[name][2][0]
        part = self._capacitor_part(name)
        plate = part.terminals["top"][0][1]
        bottom = part.terminals["bot"][0][1]
        capm_box = layer_box(part, "capm")

        # the vss track meets the bottom plate's capm.3 edge
        dx = snap(centre - (plate[0] + plate[2]) / 2)
        dy = snap(vss_low - rules.rule("capm.3") - capm_box[3])
        placed = self.cell.place(part, dx, dy)
        top = placed["top"][0][1]
        metal = (snap(bottom[0] + dx), snap(capm_box[3] + dy), snap(bottom[2] + dx), vss_low)
        self.cell.rect("met3", *metal)
        spans.setdefault("vss", []).extend([metal[0] + STUB / 2 + 0.1, metal[2] - STUB / 2 - 0.1])
        via_x = snap((top[0] + top[2]) / 2)
        spans.setdefault(top_net, []).append(via_x)
        return name, top_net, via_x, top, moved(capm_box, dx, dy, rules.rule("capm.3"))

    def _check_plates(self, tracks):
        clear = rules.rule("capm.2b_a")
        for index, name, plate in self.plates:
            for boxes in tracks:
                for net, box in boxes.items():
                    if net != "vss" and gap(plate, box) < clear - GRID / 2:
                        raise ValueError(f"{self.name}: the {net} track is {gap(plate, box):.3f} um from "
                                         f"the bottom plate of {name}, below capm.2b_a ({clear} um)")
        spacing = rules.rule("capm.2b")
        for first, (_, name, plate) in enumerate(self.plates):
            for _, other, box in self.plates[first + 1:]:
                if gap(plate, box) < spacing - GRID / 2:
                    raise ValueError(f"{self.name}: the bottom plates of {name} and {other} are "
                                     f"{gap(plate, box):.3f} um apart, below capm.2b ({spacing} um)")

    # ------------------------------------------------------------ straps, pins
    def _via3(self, x, track):
        y = snap((track[1] + track[3]) / 2)
        half = VIA3 / 2
        self.cell.rect("via3", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        return y

    def _join(self, straps, tracks):
        half = STRAP / 2
        for net, (x, bands) in straps.items():
            ys = [self._via3(x, tracks[index][net]) for index in bands]
            self.cell.rect("met4", snap(x - half), snap(min(ys) - half), snap(x + half), snap(max(ys) + half))

    def _pins(self, tracks):
        for port in self.cell.ports:
            for boxes in tracks:
                if port in boxes:
                    box = boxes[port]
                    self.cell.pin(port, "met3", (box[0], box[1], snap(min(box[2], box[0] + 1.0)), box[3]))
                    break
            else:
                raise ValueError(f"{self.name}: port {port} has no terminal")


def _extent(xs):
    """A track over stubs at xs, long enough for a pin."""
    x0 = snap(min(xs) - STUB / 2 - 0.1)
    return x0, snap(max(max(xs) + STUB / 2 + 0.1, x0 + TRACK_MIN))

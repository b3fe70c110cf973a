# ==============================================================================
# inilay/blocks/dense.py   blocks as shared-diffusion bands over met2 channels
# ==============================================================================

from inilay import rules
from inilay.cell import Cell
from inilay.netlist import device_line
from inilay.primitives import capmim
from inilay.primitives.ring import SIZE, _tap_bar, row

MIM  = "cap_mim_m3_1"
RAIL = {"nfet_01v8": "vss", "pfet_01v8": "vdd"}
KIND = {"nfet_01v8": "n", "pfet_01v8": "p"}
SIDE_RAIL = {"n": "vss", "p": "vdd"}
DUMMY = "-"
FREE  = "free"
EDGES = ("top", "bottom", "left", "right")

# ------------------------------------------------------------------ sizes, nm
GRID       = 5
END        = 285    # diffusion beyond the last gate: licon.11 + licon.1 + licon.5c
END_CUT    = 140    # end contact centre from the gate edge
SLOT_MIN   = 280    # contacted slot between gates: 2 x licon.11 + licon.1
GATE_TERM  = 340    # gate contact centre to a terminal line centre
PAD_POLY   = 480    # gate contact centre to the next gate contact (poly pads)
BREAK      = 270    # diffusion spacing, difftap.3
STEP       = 325    # slot at a width step: poly.7 beside the wider gate, poly.4 beside the other

LINE       = 140    # met1 line from a terminal into the channel
STRIP      = 230    # met1 over a terminal's mcons
VIA_PAD_X  = 260    # met1 at a via1: 55 nm on the sides, 85 nm above and below
VIA_PAD_Y  = 320
TRACK      = 280    # met2 track, tall enough for a via2 pad
PITCH      = 460    # via pads of neighbouring rows 140 nm apart
FIRST      = 400    # diffusion edge to the nearest track centre
SPAN_END   = 190    # track beyond its outermost via, past a via2 pad
TRACK_GAP  = 140

RAIL_GAP   = 220    # widest diffusion to the met1 rail
RAIL_H     = 290
TAP_GAP    = 480    # rail top to tap top: clear of the rail gate contacts' li1
TAP_SPACE  = 270    # diffusion to a tap that is the rail itself, difftap.3
TAP_H      = 290

VIA2       = 200
M2_PAD     = (370, 280)   # met2 at a via2
M3_PAD     = 490          # met3 at a via3, m3.6 area
STRAP      = 330          # met3 strap, holds a via2 with m3.4
STRAP_SP   = 300
MIM_CLEAR  = 1200         # capm.2b and capm.2b_a
MIM_EDGE   = 140          # capm.3
CAP_LAND   = 400          # capmim's landing below the plate
TAB        = 300          # met4 from the top plate to its track
PIN_LEN    = 1000


ROW_KINDS = ("np", "nn", "pp")


def band_parts(band):
    """Row kinds (bottom, top) and columns of a band; a band may begin with "nn" or "pp"."""
    if band and isinstance(band[0], str):
        if band[0] not in ROW_KINDS:
            raise ValueError(f"rows {band[0]!r} are not one of {', '.join(ROW_KINDS)}")
        return band[0], list(band[1:])
    return "np", list(band)


def um(value):
    return value / 1000


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


# ==============================================================================
# Block
# ==============================================================================

class Block:
    """A block as bands of complementary columns over met2 channels.

    Each band holds an nfet row on a vss rail and a pfet row on a vdd rail,
    facing each other across a channel of met2 tracks. Devices of a run share
    diffusion, terminals rise on met1 and gates on poly to their net's track,
    and a net found in more than one band, or on a rail and a track, or with
    a pin on the top or bottom edge, runs on a met3 strap. Odd bands are
    mirrored so that neighbours share a rail and its tap. MiMs hang over a
    band from its vss rail.
    """

    def __init__(self, name, ports, devices, bands, fingers=None, edges=None):
        self.name = name
        self.ports = list(ports)
        self.table = {entry[0]: entry for entry in devices}
        self.fingers = dict(fingers or {})
        self.edges = dict(edges or {})
        self.spec = bands
        names = [entry[0] for entry in devices]
        check_devices(name, names, self.table)
        for device, count in self.fingers.items():
            if device not in self.table:
                raise ValueError(f"{name}: fingers name {device}, which the device table lacks")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ValueError(f"{name}: {device} has {count!r} fingers; a whole number of at least 1 is needed")
        self._check_bands(names)
        for port, edge in self.edges.items():
            if port not in self.ports:
                raise ValueError(f"{name}: an edge is given for {port}, which is not a port")
            if edge not in EDGES:
                raise ValueError(f"{name}: edge {edge!r} of {port} is not one of {', '.join(EDGES)}")
            if port in SIDE_RAIL.values():
                raise ValueError(f"{name}: {port} is pinned on its rail; it takes no edge")
        self.cell = Cell(name, ports=self.ports)

    def edge(self, net):
        if net not in self.ports or net in SIDE_RAIL.values():
            return None
        return self.edges.get(net, "top")

    # ------------------------------------------------------------ checks
    def _check_bands(self, names):
        if not self.spec:
            raise ValueError(f"{self.name}: no band to draw")
        placed = {}
        for index, band in enumerate(self.spec):
            kinds, columns = band_parts(band)
            if index and self._shared(index - 1) != self._shared(index, below=True):
                raise ValueError(f"{self.name}: bands {index - 1} and {index} would share a rail "
                                 "of two kinds; mirror the row kinds")
            for column in columns:
                if len(column) not in (2, 3) or (len(column) == 3 and column[2] != FREE):
                    raise ValueError(f"{self.name}: band {index}: a column is (nfet run, pfet run), "
                                     f"with '{FREE}' after them where the runs need not line up")
                for side, kind, run in zip("np", kinds, column[:2]):
                    for token in (run or "").split():
                        if token == DUMMY:
                            continue
                        name, count = self.token(token)
                        device = self.table[name][1]
                        if device == MIM and (side, kind) != ("n", "n"):
                            raise ValueError(f"{self.name}: MiM {name} must be listed in the bottom run, "
                                             "an nfet row; it hangs from the vss rail")
                        if device != MIM and KIND[device] != kind:
                            raise ValueError(f"{self.name}: {name} is a {device} in the "
                                             f"{'nfet' if kind == 'n' else 'pfet'} run of band {index}")
                        placed.setdefault(name, []).append(count)
        for name, counts in placed.items():
            total = self.fingers.get(name, 1)
            if len(counts) > 1 and None in counts:
                raise ValueError(f"{self.name}: {name} is placed more than once; give each place "
                                 "its finger count, as NAME:COUNT")
            if None not in counts and sum(counts) != total:
                raise ValueError(f"{self.name}: {name} has {total} fingers, but its places hold {sum(counts)}")
        missing = [n for n in names if n not in placed]
        if missing:
            raise ValueError(f"{self.name}: device {', '.join(missing)} not placed in any band")

    def _shared(self, index, below=False):
        """Kind of the row that band index shares with its upper neighbour (or lower, if below)."""
        kinds, _ = band_parts(self.spec[index])
        mirrored = index % 2
        top = kinds[0] if mirrored else kinds[1]
        bottom = kinds[1] if mirrored else kinds[0]
        return bottom if below else top

    def rails(self):
        """Distinct rails: (net, first band, last band) from the bottom up."""
        found = [(SIDE_RAIL[self._shared(0, below=True)], 0, 0)]
        for index in range(len(self.spec)):
            last = index + 1 if index + 1 < len(self.spec) else index
            found.append((SIDE_RAIL[self._shared(index)], index, last))
        return found

    def token(self, token):
        """A run's entry: NAME, or NAME:COUNT for some of the device's fingers."""
        name, colon, count = token.partition(":")
        if name not in self.table:
            raise ValueError(f"{self.name}: the bands name {name}, which the device table lacks")
        if not colon:
            return name, None
        if not count.isdigit() or int(count) < 1:
            raise ValueError(f"{self.name}: {token} does not give a whole finger count")
        if self.table[name][1] == MIM:
            raise ValueError(f"{self.name}: MiM {name} has no fingers to split")
        return name, int(count)

    # ------------------------------------------------------------ drawing
    def draw(self):
        bands = [Band(self, index, spec) for index, spec in enumerate(self.spec)]
        counts = {}
        for band in bands:
            band.count(counts)
        for net in self.ports:
            counts[net] = counts.get(net, 0) + 2
        self.mim_after = {}
        for band in bands:
            band.place(counts)
        self._plan_straps(bands)
        for band in bands:
            band.route()
        self.left = min(band.x_low for band in bands)
        self.right = max(band.x_high for band in bands)
        for band in bands:
            band.draw(self.left, self.right)
        self._stack(bands)
        self._draw_straps(bands)
        self._pins(bands)
        for name, device, nets, w, l in self.table.values():
            self.cell.devices.append(device_line(name, device, nets, w, l))
        return self.cell

    # ------------------------------------------------------------ straps
    def _plan_straps(self, bands):
        """One met3 column for each net that more than one place must join.

        A MiM whose top net has a strap meets it on met4; any other MiM
        meets its net's track in its own band.
        """
        obstacles = []
        for band in bands:
            # a tall plate reaches into the band beyond its pfet row
            reach = band.index - 1 if band.index % 2 else band.index + 1
            for x0, x1 in band.mim_keepout():
                obstacles.append((min(band.index, reach), max(band.index, reach), x0, x1))

        found = {}
        for band in bands:
            for net, xs in band.channel_nets().items():
                found.setdefault(net, {})[band.index] = xs
        capacitors = {}
        for band in bands:
            for name, net, x in band.mim_tops():
                capacitors.setdefault(net, []).append((band.index, x))

        self.straps = {}
        last = len(bands) - 1
        rails = {net: sum(1 for r in self.rails() if r[0] == net) for net in SIDE_RAIL.values()}
        nets = set(found) | set(capacitors) | set(SIDE_RAIL.values())
        for net in sorted(nets, key=lambda n: (-len(found.get(n, {})), n)):
            tracks = found.get(net, {})
            edge = self.edge(net)
            rail = net in SIDE_RAIL.values()
            vertical = edge in ("top", "bottom")
            held = set(tracks) | {index for index, _ in capacitors.get(net, [])}
            if rail:
                needed = bool(held) or rails[net] > 1
            else:
                needed = len(held) > 1 or vertical
            if not needed:
                continue
            places = [(index, xs) for index, xs in tracks.items()]
            places += [(index, [x]) for index, x in capacitors.get(net, [])]
            if not places:
                places = [(0, [0])]
            lows = [min(xs) for _, xs in places]
            highs = [max(xs) for _, xs in places]
            wanted = snap((max(lows) + min(highs)) / 2)
            low, high = min(p[0] for p in places), max(p[0] for p in places)
            if rail:
                ends = [r[1] for r in self.rails() if r[0] == net] + [r[2] for r in self.rails() if r[0] == net]
                low, high = min([low] + ends), max([high] + ends)
            if edge == "top":
                high = last
            elif edge == "bottom":
                low = 0
            x = self._clear_x(wanted, low, high, obstacles)
            self.straps[net] = dict(x=x, bands=sorted(tracks), rail=rail, edge=edge if vertical else None,
                                    low=low, high=high, tabs=[])
            half = STRAP // 2 + STRAP_SP
            obstacles.append((low, high, x - half, x + half))
        for band in bands:
            for net, strap in self.straps.items():
                if strap["low"] <= band.index <= strap["high"]:
                    band.x_low = min(band.x_low, strap["x"] - 400)
                    band.x_high = max(band.x_high, strap["x"] + 400)
                if band.index in strap["bands"]:
                    band.extra.setdefault(net, []).append(strap["x"])
            for name, net, x in band.mim_tops():
                if net in self.straps:
                    band.tabs[name] = self.straps[net]
                else:
                    band.extra.setdefault(net, []).append(x)

    def _clear_x(self, wanted, low, high, obstacles):
        half = STRAP // 2
        for step in range(20000):
            for x in (wanted + step * GRID * 2, wanted - step * GRID * 2):
                if all(b_high < low or b_low > high or x + half <= x0 or x - half >= x1
                       for b_low, b_high, x0, x1 in obstacles):
                    return x
        raise ValueError(f"{self.name}: no room for a met3 strap near x = {um(wanted)} um")

    # ------------------------------------------------------------ stacking
    def _stack(self, bands):
        """Odd bands mirrored, each sharing a tap strip with the one below."""
        for band in bands:
            low, high = band.extent()
            if band.index == 0:
                band.offset = -low
            else:
                previous = bands[band.index - 1]
                p_low, p_high = previous.extent()
                if band.index % 2:
                    band.offset = previous.offset + p_high - TAP_H + high
                else:
                    band.offset = previous.offset - p_low - TAP_H - low
            self.cell.place(band.cell, 0.0, um(band.offset), x_reflection=bool(band.index % 2))
        ends = []
        for band in bands:
            ends += [band.to_global(y) for y in band.extent()]
        self.bottom, self.top = min(ends), max(ends)

        plates = [(name, box) for band in bands for name, box in band.plates()]
        for first, (name, box) in enumerate(plates):
            for other, other_box in plates[first + 1:]:
                gap = max(other_box[0] - box[2], box[0] - other_box[2], other_box[1] - box[3], box[1] - other_box[3])
                if gap < MIM_CLEAR:
                    raise ValueError(f"{self.name}: the bottom plates of {name} and {other} are "
                                     f"{um(gap):.3f} um apart, below capm.2b ({um(MIM_CLEAR)} um)")

    def _draw_straps(self, bands):
        half = STRAP // 2
        for net, strap in self.straps.items():
            x = strap["x"]
            ys = set()
            for band in bands:
                if band.index in strap["bands"]:
                    y = band.to_global(band.track_of[net])
                    ys.add(y)
                    self._via2(x, y, rail=False)
            if strap["rail"]:
                for band in bands:
                    for side in "np":
                        if band.rail(side) == net:
                            y = band.to_global(band.rail_y(side))
                            if y not in ys:
                                ys.add(y)
                                self._via2(x, y, rail=True)
            for band in bands:
                for y in band.tab_ys(net):
                    ys.add(band.to_global(y))
            # 100 nm of via3 or via2 and 90 nm of met3 at each end
            low, high = min(ys) - 190, max(ys) + 190
            if strap["edge"] == "top":
                high = self.top
            elif strap["edge"] == "bottom":
                low = self.bottom
            self._rect("met3", x - half, low, x + half, high)

    def _via2(self, x, y, rail):
        half = VIA2 // 2
        self._rect("via2", x - half, y - half, x + half, y + half)
        self._rect("met3", x - half - 65, y - half - 65, x + half + 65, y + half + 65)
        self._rect("met2", x - M2_PAD[0] // 2, y - M2_PAD[1] // 2, x + M2_PAD[0] // 2, y + M2_PAD[1] // 2)
        if rail:
            via = nm(rules.rule("via.1a")) // 2
            self._rect("via", x - via, y - via, x + via, y + via)

    def _pins(self, bands):
        for port in self.ports:
            if port in SIDE_RAIL.values():
                found = [(b, side) for b in bands for side in "np" if b.rail(side) == port]
                if not found:
                    raise ValueError(f"{self.name}: port {port} has no {port} rail; add a band with such a row")
                band, side = found[0]
                y = band.to_global(band.rail_y(side))
                box = (self.left, y - RAIL_H // 2, self.left + PIN_LEN, y + RAIL_H // 2)
                self.cell.pin(port, "met1", tuple(um(v) for v in box))
                continue
            edge = self.edge(port)
            if edge in ("top", "bottom"):
                if port not in self.straps:
                    raise ValueError(f"{self.name}: port {port} has no terminal")
                x = self.straps[port]["x"]
                half = STRAP // 2
                if edge == "top":
                    box = (x - half, self.top - PIN_LEN, x + half, self.top)
                else:
                    box = (x - half, self.bottom, x + half, self.bottom + PIN_LEN)
                self.cell.pin(port, "met3", tuple(um(v) for v in box))
                continue
            for band in bands:
                if port in band.tracks:
                    x0, y0, x1, y1 = band.tracks[port]
                    g0, g1 = sorted((band.to_global(y0), band.to_global(y1)))
                    if edge == "left":
                        box = (x0, g0, x0 + PIN_LEN, g1)
                    else:
                        box = (x1 - PIN_LEN, g0, x1, g1)
                    self.cell.pin(port, "met2", tuple(um(v) for v in box))
                    break
            else:
                raise ValueError(f"{self.name}: port {port} has no track for its {edge} pin")

    def _rect(self, layer, x0, y0, x1, y1):
        self.cell.rect(layer, um(x0), um(y0), um(x1), um(y1))


# ==============================================================================
# Band
# ==============================================================================

class Band:
    """One nfet row, its channel and one pfet row, in local coordinates.

    Local y = 0 is the top edge of the nfet diffusion; the channel lies above
    it and the pfet row above the channel.
    """

    def __init__(self, block, index, spec):
        self.block = block
        self.table = block.table
        self.index = index
        self.cell = Cell(f"{block.name}_band{index}")
        self.kinds, columns = band_parts(spec)
        self.kinds = dict(zip("np", self.kinds))
        self.columns = []
        for column in columns:
            n_run, p_run = column[:2]
            sequences = {"n": self._sequence("n", n_run), "p": self._sequence("p", p_run)}
            mims = [t for t in (n_run or "").split() if t != DUMMY and self.table[block.token(t)[0]][1] == MIM]
            self.columns.append((sequences, mims, len(column) == 3))
        self.objects = []        # channel ends: (side, kind, x, x0, x1, net)
        self.contacts = []       # (side, x, width, net)
        self.strips = {"n": [], "p": []}
        self.mims = []           # (name, part, capm x0)
        self.extra = {}
        self.tabs = {}
        self.gate_landings = {}
        self.via_landings = {}
        self.tracks = {}
        self.offset = 0

    # ------------------------------------------------------------ sequences
    def rail(self, side):
        return SIDE_RAIL[self.kinds[side]]

    def _sequence(self, side, run):
        """Slots of one run: ('t', net), ('g', device, gate net, w, l) and ('break',)."""
        table = self.table
        rail = self.rail(side)
        tokens = [t for t in (run or "").split() if t == DUMMY or table[self.block.token(t)[0]][1] != MIM]
        slots = []
        end = width = length = None
        leading = False
        for position, token in enumerate(tokens):
            if token == DUMMY:
                if position > 0 and tokens[position - 1] == DUMMY:
                    raise ValueError(f"{self.block.name}: two dummies side by side")
                if position == 0:
                    leading = True
                    continue
                if end != rail:
                    raise ValueError(f"{self.block.name}: the dummy after {tokens[position - 1]} would "
                                     f"sit on {end}, not on {rail}; end the array on {rail}")
                slots += [("g", DUMMY, rail, width, length), ("t", rail)]
                continue
            token, split = self.block.token(token)
            _, device, (d, g, s, _), _, l = table[token]
            count = split or self.block.fingers.get(token, 1)
            finger = finger_width(self.block, token)
            following = tokens[position + 1] if position + 1 < len(tokens) else None
            if following not in (None, DUMMY):
                following = self.block.token(following)[0]
            if leading:
                if rail not in (s, d):
                    raise ValueError(f"{self.block.name}: the dummy before {token} would sit on "
                                     f"{s}, not on {rail}")
                slots += [("t", rail), ("g", DUMMY, rail, finger, l), ("t", rail)]
                first = rail
                leading = False
            elif end is not None and end in (s, d):
                first = end
            else:
                if slots:
                    slots.append(("break",))
                first = self._orient(s, d, count, following, rail)
                slots.append(("t", first))
            other = d if first == s else s
            for index in range(count):
                slots.append(("g", token, g, finger, l))
                slots.append(("t", other if index % 2 == 0 else first))
            end, width, length = slots[-1][1], finger, l
        if leading:
            raise ValueError(f"{self.block.name}: a run holds a dummy and nothing else")
        return slots

    def _orient(self, s, d, count, following, rail):
        """The first terminal: the one that lets the next device, or a dummy on the rail, share."""
        def last(first):
            return first if count % 2 == 0 else (d if first == s else s)
        if following == DUMMY:
            targets = (rail,)
        elif following is not None:
            nets = self.table[following][2]
            targets = (nets[0], nets[2])
        else:
            targets = ()
        for first in (s, d):
            if last(first) in targets:
                return first
        return s

    def count(self, counts):
        for sequences, mims, _ in self.columns:
            for seq in sequences.values():
                for slot in seq:
                    if slot[0] == "t":
                        counts[slot[1]] = counts.get(slot[1], 0) + 1
                    elif slot[0] == "g":
                        counts[slot[2]] = counts.get(slot[2], 0) + 2
            for name in mims:
                for net in self.table[name][2]:
                    counts[net] = counts.get(net, 0) + 2

    # ------------------------------------------------------------ placement
    def place(self, counts):
        self.counts = counts
        cursor = 0
        centres = []
        for sequences, mims, free in self.columns:
            start = cursor
            if free:
                cursor = max(self._place_column({"n": sequences["n"], "p": []}, start),
                             self._place_column({"n": [], "p": sequences["p"]}, start))
            else:
                cursor = self._place_column(sequences, cursor)
            centres += [(name, (start + cursor) // 2) for name in mims]
            cursor += BREAK
        xs = [s["x0"] for side in "np" for s in self.strips[side]]
        xs += [s["x1"] for side in "np" for s in self.strips[side]]
        if not xs:
            raise ValueError(f"{self.block.name}: band {self.index} has no transistor; "
                             "a MiM hangs over a band of devices")
        self.x_low, self.x_high = min(xs) - 400, max(xs) + 400
        self._place_mims(centres)

    def _place_column(self, sequences, cursor):
        """Slot widths are the wider of the two rows at each index, so that gates line up."""
        length = max(len(sequences["n"]), len(sequences["p"]))
        if not length:
            return cursor
        widths = []
        for k in range(length):
            widths.append(max(self._slot_width(sequences[side], k) for side in "np"
                              if k < len(sequences[side])))
        xs = [cursor]
        for width in widths:
            xs.append(xs[-1] + width)
        for side in "np":
            self._lay(side, sequences[side], xs)
        return xs[-1]

    def _slot_width(self, seq, k):
        slot = seq[k]
        if slot[0] == "g":
            return nm(slot[4])
        if slot[0] == "break":
            return BREAK
        before = seq[k - 1] if k > 0 and seq[k - 1][0] == "g" else None
        after = seq[k + 1] if k + 1 < len(seq) and seq[k + 1][0] == "g" else None
        if before is None or after is None:
            return end_cut(nm((before or after)[4])) + END - END_CUT
        shortest = min(nm(before[4]), nm(after[4]))
        step = STEP if before[3] != after[3] else 0
        if self._contacted(slot[1]):
            return max(SLOT_MIN, 2 * GATE_TERM - shortest, step)
        return max(nm(rules.rule("poly.2")), PAD_POLY - shortest, step)

    def _contacted(self, net):
        return self.counts.get(net, 0) > 1 or net in SIDE_RAIL.values()

    def _lay(self, side, seq, xs):
        """Strips, gates and terminal contacts of one row's slots."""
        strip = None
        gates = {}
        for k, slot in enumerate(seq):
            if slot[0] == "g":
                _, name, net, w, l = slot
                centre = snap((xs[k] + xs[k + 1]) / 2)
                g0 = centre - nm(l) // 2
                g1 = g0 + nm(l)
                gates[k] = (g0, g1)
                reach = end_cut(nm(l)) + END - END_CUT
                if strip is None:
                    strip = {"x0": g0 - reach, "x1": g1 + reach, "w": nm(w), "gates": []}
                    self.strips[side].append(strip)
                strip["x1"] = g1 + reach
                strip["w"] = max(strip["w"], nm(w))
                strip["gates"].append((g0, g1, net, name, nm(w)))
                if net != self.rail(side):
                    self.objects.append((side, "g", centre, g0, g1, net))
            elif slot[0] == "break":
                strip = None
        for k, slot in enumerate(seq):
            if slot[0] != "t":
                continue
            left, right = gates.get(k - 1), gates.get(k + 1)
            if left and right:
                x = snap((left[1] + right[0]) / 2)
                if not self._contacted(slot[1]):
                    continue
            elif left:
                x = left[1] + end_cut(left[1] - left[0])
            elif right:
                x = right[0] - end_cut(right[1] - right[0])
            else:
                continue
            widths = [seq[j][3] for j in (k - 1, k + 1) if 0 <= j < len(seq) and seq[j][0] == "g"]
            net = slot[1]
            self.contacts.append((side, x, nm(min(widths)), net))
            if net != self.rail(side):
                self.objects.append((side, "t", x, x, x, net))

    def channel_nets(self):
        found = {}
        for side, kind, x, _, _, net in self.objects:
            found.setdefault(net, []).append(x)
        return found

    def mim_tops(self):
        return [(name, self.table[name][2][0], x0 + nm(self.table[name][3]) // 2) for name, _, x0 in self.mims]

    # ------------------------------------------------------------ MiMs
    def _place_mims(self, centres):
        after = None
        for name, centre in centres:
            _, _, (_, bottom_net), w, l = self.table[name]
            if bottom_net != "vss":
                raise ValueError(f"{self.block.name}: {name} must have its bottom plate on vss")
            part = capmim(f"{self.block.name}_{name}", w, l)
            x0 = snap(centre - nm(w) // 2)
            # plates on one rail, from either band beside it, keep clear of each other
            rail = self.index + self.index % 2
            if rail in self.block.mim_after:
                x0 = max(x0, self.block.mim_after[rail])
            self.mims.append((name, part, x0))
            self.block.mim_after[rail] = x0 + nm(w) + 2 * MIM_EDGE + MIM_CLEAR
            self.x_high = max(self.x_high, x0 + nm(w) + MIM_EDGE + 400)

    def plates(self):
        """Bottom plates (capm grown by capm.3) in global coordinates."""
        found = []
        for name, part, x0 in self.mims:
            w, l = nm(self.table[name][3]), nm(self.table[name][4])
            low = self.rail_y("n") + CAP_LAND // 2
            ys = sorted((self.to_global(low), self.to_global(low + 2 * MIM_EDGE + l)))
            found.append((name, (x0 - MIM_EDGE, ys[0], x0 + w + MIM_EDGE, ys[1])))
        return found

    def mim_keepout(self):
        """x ranges that a met3 strap across this band must keep clear of."""
        grow = MIM_EDGE + MIM_CLEAR
        return [(x0 - grow, x0 + nm(self.table[name][3]) + grow) for name, _, x0 in self.mims]

    def _tab_y(self, name, x0):
        part = [m[1] for m in self.mims if m[0] == name][0]
        plate = [nm(v) for v in part.terminals["top"][0][1]]
        land = [nm(v) for v in part.terminals["bot"][0][1]]
        dy = self.rail_y("n") - (land[1] + land[3]) // 2
        return dy + (plate[1] + plate[3]) // 2

    def tab_ys(self, net):
        return [self._tab_y(name, x0) for name, _, x0 in self.mims
                if name in self.tabs and self.table[name][2][0] == net]

    def _tab(self, name, x0, dy, plate):
        """Met4 from the top plate across to its net's met3 strap."""
        strap = self.tabs[name]["x"]
        y = dy + (plate[1] + plate[3]) // 2
        left, right = sorted((x0 + (plate[0] + plate[2]) // 2, strap))
        for other, _, other_x0 in self.mims:
            if other != name:
                end = other_x0 + nm(self.table[other][3])
                if other_x0 - MIM_EDGE < right and end + MIM_EDGE > left:
                    raise ValueError(f"{self.block.name}: the met4 from {name} to its strap crosses {other}")
        v3 = SIZE["via3.1"] // 2
        self._rect("met4", left - TAB // 2, y - TAB // 2, right + TAB // 2, y + TAB // 2)
        self._rect("met4", strap - v3 - 65, y - v3 - 65, strap + v3 + 65, y + v3 + 65)
        self._rect("via3", strap - v3, y - v3, strap + v3, y + v3)

    def _mim_rows(self):
        """Least row of each MiM's top net, its via3 pad 1.2 um clear of the bottom plate."""
        least = {}
        for name, _, _ in self.mims:
            if name in self.tabs:
                continue
            top_net = self.table[name][2][0]
            capm_top = self.rail_y("n") + CAP_LAND // 2 + MIM_EDGE + nm(self.table[name][4])
            need = capm_top + MIM_EDGE + MIM_CLEAR + M3_PAD // 2
            least[top_net] = max(least.get(top_net, 0), max(0, -(-(need - FIRST) // PITCH)))
        return least

    # ------------------------------------------------------------ routing
    def route(self):
        nets = self.channel_nets()
        for net, xs in self.extra.items():
            nets.setdefault(net, []).extend(xs)
        spans = {}
        for net, xs in nets.items():
            start = min(xs) - SPAN_END
            spans[net] = [start, max(max(xs) + SPAN_END, start + PIN_LEN)]
            edge = self.block.edge(net)
            if edge == "left":
                spans[net][0] = -10 ** 9
            elif edge == "right":
                spans[net][1] = 10 ** 9
        self.spans = spans
        self.rows = self._assign(spans)
        self.track_of = {net: FIRST + row_ * PITCH for net, row_ in self.rows.items()}
        count = max(self.rows.values(), default=0) + 1
        self.height = 2 * FIRST + (count - 1) * PITCH
        finite = [v for span in spans.values() for v in span if abs(v) < 10 ** 9]
        self.x_low = min([self.x_low] + finite)
        self.x_high = max([self.x_high] + finite)

    def _assign(self, spans):
        """Left-edge packing, lowest row first; an nfet-side end lies under a pfet-side one it meets."""
        below = {net: {} for net in spans}
        reasons = {}
        lower = [o for o in self.objects if o[0] == "n"]
        upper = [o for o in self.objects if o[0] == "p"]
        for a in lower:
            for b in upper:
                if a[5] == b[5]:
                    continue
                need = 1 if abs(a[2] - b[2]) < GATE_TERM else 0
                if a[1] == "g" and b[1] == "g":
                    gap = max(b[3] - a[4], a[3] - b[4]) - 2 * 60
                    if gap < nm(rules.rule("poly.2")):
                        need = 2
                if need:
                    below[b[5]][a[5]] = max(below[b[5]].get(a[5], 0), need)
                    reasons.setdefault((b[5], a[5]), (a, b))
        least = self._mim_rows()

        rows = {}
        waiting = sorted(spans, key=lambda n: (spans[n][0], n))
        row_ = 0
        while waiting:
            end = None
            for net in list(waiting):
                if any(other not in rows or rows[other] + need > row_ for other, need in below[net].items()):
                    continue
                if row_ < least.get(net, 0):
                    continue
                start, stop = spans[net]
                if end is None or end + TRACK_GAP <= start:
                    rows[net] = row_
                    end = stop
                    waiting.remove(net)
            row_ += 1
            if row_ > 4 * len(spans) + 20 + max(least.values(), default=0):
                pairs = [f"{a[5]} ({a[1]} at {um(a[2]):g} um) under {b[5]} ({b[1]} at {um(b[2]):g} um)"
                         for (upper_net, lower_net), (a, b) in sorted(reasons.items())
                         if upper_net in waiting and lower_net in waiting]
                raise ValueError(f"{self.block.name}: band {self.index}: the tracks of "
                                 f"{', '.join(sorted(waiting))} wait on each other ({'; '.join(pairs)}); "
                                 "reorder the columns")
        return rows

    # ------------------------------------------------------------ geometry
    def row_width(self, side):
        return max([s["w"] for s in self.strips[side]] or [nm(0.42)])

    def gated(self, side):
        """Whether a gate of this row sits on the rail, which then needs room for its contact."""
        return any(gate[2] == self.rail(side) for strip in self.strips[side] for gate in strip["gates"])

    def tap_depth(self, side):
        """Depth of the tap's near edge beyond the row's channel edge."""
        if self.gated(side):
            return self.row_width(side) + RAIL_GAP + TAP_GAP
        return self.row_width(side) + TAP_SPACE

    def rail_depth(self, side):
        if self.gated(side):
            return self.row_width(side) + RAIL_GAP + RAIL_H // 2
        return self.tap_depth(side) + TAP_H // 2

    def rail_y(self, side):
        """Centre of a side's met1 rail, local."""
        return self._into(side, self.rail_depth(side))

    def extent(self):
        return (self._into("n", self.tap_depth("n") + TAP_H), self._into("p", self.tap_depth("p") + TAP_H))

    def to_global(self, y):
        return self.offset - y if self.index % 2 else self.offset + y

    def _into(self, side, depth):
        """Local y at a depth into a row from its channel edge."""
        return -depth if side == "n" else self.height + depth

    def _rect(self, layer, x0, y0, x1, y1):
        self.cell.rect(layer, um(x0), um(y0), um(x1), um(y1))

    def _rect_into(self, layer, x0, x1, side, d0, d1):
        y0, y1 = sorted((self._into(side, d0), self._into(side, d1)))
        self._rect(layer, x0, y0, x1, y1)

    # ------------------------------------------------------------ drawing
    def draw(self, left, right):
        self.x_low, self.x_high = left, right
        for side in "np":
            self._draw_row(side)
        self._draw_tracks()
        self._draw_rails()
        self._draw_mims()
        if self.objects:
            self._rect("npc", self.x_low, FIRST - 185, self.x_high, self.height - FIRST + 185)

    def _draw_row(self, side):
        implant = "nsdm" if self.kinds[side] == "n" else "psdm"
        grow = nm(rules.rule("nsd.5a"))
        rail_gates = []
        strips = self.strips[side]
        if strips:
            # one implant over the row, so that strips a break apart share it
            x0 = min(s["x0"] for s in strips) - grow
            x1 = max(s["x1"] for s in strips) + grow
            self._rect_into(implant, x0, x1, side, -grow, self.row_width(side) + grow)
        for strip in strips:
            self._diffusion(side, strip)
            for g0, g1, net, name, width in strip["gates"]:
                if net == self.rail(side):
                    rail_gates.append((g0, g1))
                self._gate(side, g0, g1, net, width)
        for side_, x, width, net in self.contacts:
            if side_ == side:
                self._contact(side, x, width, net)
        if rail_gates:
            y = self._rail_contact_y(side)
            self._rect("npc", self.x_low, y - 185, self.x_high, y + 185)
        if self.kinds[side] == "p":
            well = nm(rules.rule("difftap.8"))
            far = self._into(side, self.tap_depth(side) + TAP_H) + (180 if side == "p" else -180)
            near = self._into(side, -well)
            if self.kinds["n"] == self.kinds["p"]:
                # both rows in one well, the channel too
                near = self.height // 2
            self._rect("nwell", self.x_low - 180, min(near, far), self.x_high + 180, max(near, far))

    def _diffusion(self, side, strip):
        """A rectangle a gate; at a width step the wider one stops short of the narrower gate."""
        gates = strip["gates"]
        spacing = nm(rules.rule("poly.4"))
        for index, (g0, g1, _, _, width) in enumerate(gates):
            left, right = strip["x0"], strip["x1"]
            if index > 0:
                before = gates[index - 1]
                left = before[1] + (spacing if before[4] < width else 0)
            if index + 1 < len(gates):
                after = gates[index + 1]
                right = after[0] - (spacing if after[4] < width else 0)
            self._rect_into("diff", left, right, side, 0, width)

    def _rail_contact_y(self, side):
        """Gates on the rail meet it through a contact in the rail's channel-side half."""
        return self._into(side, self.row_width(side) + RAIL_GAP + 145)

    def _gate(self, side, g0, g1, net, width):
        endcap = nm(rules.rule("poly.8"))
        centre = snap((g0 + g1) / 2)
        if net == self.rail(side):
            y = self._rail_contact_y(side)
            far = self._into(side, -endcap)
            self._rect("poly", g0, min(far, y), g1, max(far, y))
            self._poly_contact(centre, y, via=False)
            return
        # a long gate narrows past its endcap, so that its poly does not load the channel
        y = self.track_of[net]
        far = self._into(side, width + endcap)
        near = self._into(side, -endcap)
        self._rect("poly", g0, min(far, near), g1, max(far, near))
        neck = min(g1 - g0, 270) // 2
        self._rect("poly", centre - neck, min(near, y), centre + neck, max(near, y))
        self._poly_contact(centre, y, via=True, net=net)

    def _poly_contact(self, x, y, via, net=None):
        """A gate contact; one beside another of its net on the same track is joined to it."""
        licon = SIZE["licon.1"]
        half = licon // 2
        cuts = True
        if via:
            for other in self.gate_landings.setdefault((y, net), []):
                gap = abs(x - other)
                if gap < PAD_POLY:
                    self._rect("poly", min(x, other) - 135, y - 165, max(x, other) + 135, y + 165)
                    cuts = False
                if gap < 2 * GATE_TERM:
                    self._rect("li1", min(x, other) - half, y - 165, max(x, other) + half, y + 165)
            self.gate_landings[(y, net)].append(x)
        self._rect("poly", x - 135, y - 165, x + 135, y + 165)
        self._rect("li1", x - half, y - 165, x + half, y + 165)
        if cuts:
            self._rect("licon", x - half, y - half, x + half, y + half)
            self._rect("mcon", x - half, y - half, x + half, y + half)
        if via:
            self._via1(x, y, net)
        else:
            self._rect("met1", x - 115, y - 145, x + 115, y + 145)

    def _via1(self, x, y, net):
        """A met1 pad and via1 onto a track; pads of one net closer than their spacing are joined."""
        self._rect("met1", x - VIA_PAD_X // 2, y - VIA_PAD_Y // 2, x + VIA_PAD_X // 2, y + VIA_PAD_Y // 2)
        found = self.via_landings.setdefault((y, net), [])
        cut = True
        for other in found:
            gap = abs(x - other)
            if gap < VIA_PAD_X + TRACK_GAP:
                self._rect("met1", min(x, other), y - VIA_PAD_Y // 2, max(x, other), y + VIA_PAD_Y // 2)
            if gap < SIZE["via.1a"] + SIZE["via.2"]:
                cut = False
        if cut:
            found.append(x)
            half = SIZE["via.1a"] // 2
            self._rect("via", x - half, y - half, x + half, y + half)

    def _contact(self, side, x, width, net):
        licon = SIZE["licon.1"]
        half = licon // 2
        cuts = row(0, width, licon, SIZE["licon.2"], SIZE["licon.5c"])
        li_low = cuts[0] - SIZE["li.5"]
        li_high = cuts[-1] + licon + SIZE["li.5"]
        mcons = row(li_low, li_high, SIZE["ct.1"], SIZE["ct.2"], 0)
        m_low = mcons[0] - SIZE["m1.5"]
        m_high = mcons[-1] + SIZE["ct.1"] + SIZE["m1.5"]
        for c in cuts:
            self._rect_into("licon", x - half, x + half, side, c, c + licon)
        self._rect_into("li1", x - half, x + half, side, li_low, li_high)
        for c in mcons:
            self._rect_into("mcon", x - half, x + half, side, c, c + SIZE["ct.1"])
        self._rect_into("met1", x - STRIP // 2, x + STRIP // 2, side, m_low, m_high)
        if net == self.rail(side):
            rail = self.rail_depth(side)
            self._rect_into("met1", x - STRIP // 2, x + STRIP // 2, side, m_high - GRID, rail)
            return
        y = self.track_of[net]
        near = self._into(side, m_low + GRID)
        self._rect("met1", x - LINE // 2, min(near, y), x + LINE // 2, max(near, y))
        self._via1(x, y, net)

    def _draw_tracks(self):
        for net, row_ in self.rows.items():
            start, stop = self.spans[net]
            start, stop = max(start, self.x_low), min(stop, self.x_high)
            y = FIRST + row_ * PITCH
            self.tracks[net] = (start, y - TRACK // 2, stop, y + TRACK // 2)
            self._rect("met2", start, y - TRACK // 2, stop, y + TRACK // 2)

    def _draw_rails(self):
        grow = nm(rules.rule("nsd.5a"))
        for side in "np":
            near = self.tap_depth(side)
            if self.gated(side):
                self._rect_into("met1", self.x_low, self.x_high, side, self.row_width(side) + RAIL_GAP, near)
            y0, y1 = sorted((self._into(side, near), self._into(side, near + TAP_H)))
            _tap_bar(self.cell, (self.x_low, y0, self.x_high, y1), along_x=True)
            implant = "psdm" if self.kinds[side] == "n" else "nsdm"
            self._rect(implant, self.x_low - grow, y0 - grow, self.x_high + grow, y1 + grow)

    def _draw_mims(self):
        cut = SIZE["via.1a"] // 2
        half = VIA2 // 2
        v3 = SIZE["via3.1"] // 2
        for name, part, x0 in self.mims:
            top_net = self.table[name][2][0]
            plate = [nm(v) for v in part.terminals["top"][0][1]]
            land = [nm(v) for v in part.terminals["bot"][0][1]]
            y_rail = self.rail_y("n")
            dy = y_rail - (land[1] + land[3]) // 2
            self.cell.place(part, um(x0), um(dy))

            # bottom plate down to the vss rail
            x = x0 + (land[0] + land[2]) // 2
            self._rect("via", x - cut, y_rail - cut, x + cut, y_rail + cut)
            self._rect("met2", x - M2_PAD[0] // 2, y_rail - M2_PAD[1] // 2, x + M2_PAD[0] // 2, y_rail + M2_PAD[1] // 2)
            self._rect("via2", x - half, y_rail - half, x + half, y_rail + half)

            if name in self.tabs:
                self._tab(name, x0, dy, plate)
                continue

            # top plate over to its net's track
            x = x0 + (plate[0] + plate[2]) // 2
            y = self.track_of[top_net]
            self._rect("met4", x - TAB // 2, dy + plate[1], x + TAB // 2, y)
            self._rect("met4", x - v3 - 65, y - v3 - 65, x + v3 + 65, y + v3 + 65)
            self._rect("via3", x - v3, y - v3, x + v3, y + v3)
            self._rect("met3", x - M3_PAD // 2, y - M3_PAD // 2, x + M3_PAD // 2, y + M3_PAD // 2)
            self._rect("via2", x - half, y - half, x + half, y + half)
            self._rect("met2", x - M2_PAD[0] // 2, y - M2_PAD[1] // 2, x + M2_PAD[0] // 2, y + M2_PAD[1] // 2)


def end_cut(length):
    """End contact centre from its gate's edge, clear of the gate's channel contact."""
    return max(END_CUT, snap(GATE_TERM - length / 2))


def finger_width(block, name):
    _, device, _, w, l = block.table[name]
    width = round(w / block.fingers.get(name, 1), 3)
    rules.check_mos(device, width, l)
    return width


# ==============================================================================
# Table checks
# ==============================================================================

def check_devices(block, names, table):
    """Each device once, of a kind the builder draws, on its rail's bulk."""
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

# ==============================================================================
# inilay/rules.py   sky130A design rules and device limits used here
# ==============================================================================

import math
from collections import namedtuple


class RuleError(ValueError):
    pass


Rule   = namedtuple("Rule", "value about")
Device = namedtuple("Device", "model kind w_min w_max l_min l_max")

# ==============================================================================
# Rule table (um, um^2 for areas)
# ==============================================================================

# Names follow the kit's KLayout deck (sky130A_mr.drc) and, where that deck
# has no check, the Magic tech file (sky130A.tech drc section).

RULES = {
    "x.1b":       Rule(0.005,  "manufacturing grid"),
    "nwell.1":    Rule(0.84,   "nwell width"),
    "nwell.2a":   Rule(1.27,   "nwell spacing"),
    "difftap.1":  Rule(0.15,   "diff and tap width"),
    "difftap.2":  Rule(0.42,   "transistor width"),
    "difftap.3":  Rule(0.27,   "diff and tap spacing"),
    "difftap.8":  Rule(0.18,   "nwell enclosure of p diffusion"),
    "difftap.9":  Rule(0.34,   "n diffusion spacing to nwell"),
    "difftap.10": Rule(0.18,   "nwell enclosure of n tap"),
    "difftap.11": Rule(0.13,   "p tap spacing to nwell"),
    "nsd.5a":     Rule(0.125,  "implant enclosure of diff and tap"),
    "nsd.1":      Rule(0.38,   "implant spacing"),
    "nsd.10b":    Rule(0.0701, "tap area"),
    "poly.1a":    Rule(0.15,   "poly width, gate length"),
    "poly.2":     Rule(0.21,   "poly spacing"),
    "poly.4":     Rule(0.075,  "field poly spacing to diff"),
    "poly.7":     Rule(0.25,   "diff extension past gate"),
    "poly.8":     Rule(0.13,   "poly extension past diff"),
    "npc.1":      Rule(0.27,   "npc width"),
    "licon.1":    Rule(0.17,   "licon size"),
    "licon.2":    Rule(0.17,   "licon spacing"),
    "licon.5a":   Rule(0.04,   "diff enclosure of licon"),
    "licon.5c":   Rule(0.06,   "diff enclosure of licon, one direction"),
    "licon.7":    Rule(0.12,   "tap enclosure of licon, one direction"),
    "licon.8":    Rule(0.05,   "poly enclosure of licon"),
    "licon.8a":   Rule(0.08,   "poly enclosure of licon, one direction"),
    "licon.11":   Rule(0.055,  "diff licon spacing to gate"),
    "licon.14":   Rule(0.19,   "poly licon spacing to diff"),
    "licon.15":   Rule(0.10,   "npc enclosure of poly licon"),
    "li.1":       Rule(0.17,   "li1 width"),
    "li.3":       Rule(0.17,   "li1 spacing"),
    "li.5":       Rule(0.08,   "li1 enclosure of licon, one direction"),
    "li.6":       Rule(0.0561, "li1 area"),
    "ct.1":       Rule(0.17,   "mcon size"),
    "ct.2":       Rule(0.19,   "mcon spacing"),
    "m1.1":       Rule(0.14,   "met1 width"),
    "m1.2":       Rule(0.14,   "met1 spacing"),
    "m1.4":       Rule(0.03,   "met1 enclosure of mcon"),
    "m1.5":       Rule(0.06,   "met1 enclosure of mcon, one direction"),
    "m1.6":       Rule(0.083,  "met1 area"),
    "via.1a":     Rule(0.15,   "via size"),
    "via.2":      Rule(0.17,   "via spacing"),
    "via.4a":     Rule(0.055,  "met1 enclosure of via"),
    "via.5a":     Rule(0.085,  "met1 enclosure of via, two adjacent edges"),
    "m2.1":       Rule(0.14,   "met2 width"),
    "m2.2":       Rule(0.14,   "met2 spacing"),
    "m2.4":       Rule(0.055,  "met2 enclosure of via"),
    "m2.5":       Rule(0.085,  "met2 enclosure of via, two adjacent edges"),
    "via2.1a":    Rule(0.20,   "via2 size"),
    "via2.4":     Rule(0.04,   "met2 enclosure of via2"),
    "via2.5":     Rule(0.085,  "met2 enclosure of via2, two adjacent edges"),
    "m3.1":       Rule(0.30,   "met3 width"),
    "m3.2":       Rule(0.30,   "met3 spacing"),
    "m3.4":       Rule(0.065,  "met3 enclosure of via2"),
    "via3.4":     Rule(0.06,   "met3 enclosure of via3"),
    "via3.5":     Rule(0.09,   "met3 enclosure of via3, two adjacent edges"),
    "m4.1":       Rule(0.30,   "met4 width"),
    "m4.2":       Rule(0.30,   "met4 spacing"),
    "via3.1":     Rule(0.20,   "via3 size"),
    "via3.2":     Rule(0.20,   "via3 spacing"),
    "m4.3":       Rule(0.065,  "met4 enclosure of via3"),
    "capm.1":     Rule(1.00,   "capm width"),
    "capm.3":     Rule(0.14,   "met3 enclosure of capm"),
    "capm.4":     Rule(0.14,   "capm enclosure of via3"),
    "capm.2b":    Rule(1.20,   "spacing of MiM bottom plates"),
    "capm.2b_a":  Rule(1.20,   "MiM bottom plate spacing to other met3"),
    "capm.11":    Rule(0.50,   "capm spacing to other met3"),
}

# Upper limits below are the largest W and L bins in the kit's tt model
# cards; capm has none there, so 100 um is this library's own cap.
DRAW_LIMIT  = 100.0
MAX_FINGERS = 64
MAX_DUMMIES = 4

# ==============================================================================
# Device table
# ==============================================================================

DEVICES = {
    "nfet_01v8":    Device("sky130_fd_pr__nfet_01v8",    "nmos", 0.42, 100.0, 0.15, 100.0),
    "pfet_01v8":    Device("sky130_fd_pr__pfet_01v8",    "pmos", 0.42, 100.0, 0.15, 100.0),
    "cap_mim_m3_1": Device("sky130_fd_pr__cap_mim_m3_1", "mim",  1.00, DRAW_LIMIT, 1.00, DRAW_LIMIT),
}

DEVICE_RULES = {"w_min": "difftap.2", "l_min": "poly.1a"}
MIM_RULE     = "capm.1"
RING_KINDS   = ("ptap", "ntap")
GATE_SIDES   = ("bottom", "top")


def rule(name):
    return RULES[name].value


# ------------------------------------------------------------------------------
# Input screening
# ------------------------------------------------------------------------------

def is_number(value):
    """A finite int or float; True and False are not numbers here."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(label, value):
    if value is None:
        raise RuleError(f"{label} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{label} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise RuleError(f"{label} = {value} is not a finite number")
    if value < 0:
        raise RuleError(f"{label} = {value:g} um is negative")
    return value


def count(label, value, low, high):
    if value is None:
        raise RuleError(f"{label} is missing")
    if isinstance(value, float) and math.isfinite(value) and value == int(value):
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{label} = {value!r} is not a whole number")
    if value < low or value > high:
        raise RuleError(f"{label} = {value} is outside {low}..{high}")
    return value


def on_grid(label, value):
    grid = rule("x.1b")
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise RuleError(f"{label} = {value:g} um is off the {grid} um grid (x.1b)")
    return round(value / grid) * grid


def at_least(label, value, minimum, name):
    if value < minimum - 1e-9:
        raise RuleError(f"{label} = {value:g} um is below {name} ({minimum:g} um)")


def at_most(label, value, maximum, name):
    if value > maximum + 1e-9:
        raise RuleError(f"{label} = {value:g} um is above {name} ({maximum:g} um)")


def device(dev, kinds):
    if not isinstance(dev, str) or dev not in DEVICES:
        raise RuleError(f"device {dev!r} is not in the sky130A device table ({', '.join(DEVICES)})")
    found = DEVICES[dev]
    if found.kind not in kinds:
        raise RuleError(f"device {dev!r} is a {found.kind}, expected {' or '.join(kinds)}")
    return found


# ==============================================================================
# Checks per primitive
# ==============================================================================

def check_mos(dev, w, l, fingers=1, dummies=0, gate_side="bottom"):
    found = device(dev, ("nmos", "pmos"))
    w = on_grid("w", number("w", w))
    l = on_grid("l", number("l", l))
    at_least("w", w, found.w_min, DEVICE_RULES["w_min"])
    at_least("l", l, found.l_min, DEVICE_RULES["l_min"])
    at_most("w", w, found.w_max, f"the {dev} model limit")
    at_most("l", l, found.l_max, f"the {dev} model limit")
    fingers = count("fingers", fingers, 1, MAX_FINGERS)
    dummies = count("dummies", dummies, 0, MAX_DUMMIES)
    if gate_side not in GATE_SIDES:
        raise RuleError(f"gate_side = {gate_side!r} is not one of {', '.join(GATE_SIDES)}")
    return found, w, l, fingers, dummies


def ring_width_min(kind):
    contact = rule("licon.1") + 2 * rule("licon.5c")
    if kind == "ntap":
        return max(contact, rule("nwell.1") - 2 * rule("difftap.10")), "nwell.1"
    return contact, "licon.1 + 2 x licon.5c"


def check_ring(kind, box, width=None):
    if kind not in RING_KINDS:
        raise RuleError(f"ring kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    if box is None:
        raise RuleError("box is missing")
    try:
        corners = list(box)
    except TypeError:
        raise RuleError(f"box = {box!r} is not (x0, y0, x1, y1)") from None
    if len(corners) != 4:
        raise RuleError(f"box = {box!r} is not (x0, y0, x1, y1)")
    x0, y0, x1, y1 = (on_grid(label, _coordinate(label, v))
                      for label, v in zip(("x0", "y0", "x1", "y1"), corners))
    hole = rule("nwell.2a") if kind == "ntap" else rule("nsd.1")
    hole_rule = "nwell.2a" if kind == "ntap" else "nsd.1"
    at_least("box width", x1 - x0, hole, hole_rule)
    at_least("box height", y1 - y0, hole, hole_rule)
    minimum, name = ring_width_min(kind)
    if width is None:
        width = minimum
    width = on_grid("width", number("width", width))
    at_least("width", width, minimum, name)
    at_most("width", width, DRAW_LIMIT, "the inilay drawing limit")
    return (x0, y0, x1, y1), width


def check_tap(kind, length, width):
    if kind not in RING_KINDS:
        raise RuleError(f"tap kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    length = on_grid("length", number("length", length))
    width = on_grid("width", number("width", width))
    minimum, name = ring_width_min(kind)
    at_least("width", width, minimum, name)
    at_least("length", length, rule("licon.1") + 2 * rule("licon.7"), "licon.1 + 2 x licon.7")
    at_most("length", length, DRAW_LIMIT, "the inilay drawing limit")
    return length, width


def check_capmim(w, l, dev="cap_mim_m3_1"):
    found = device(dev, ("mim",))
    w = on_grid("w", number("w", w))
    l = on_grid("l", number("l", l))
    for label, value in (("w", w), ("l", l)):
        at_least(label, value, found.w_min, MIM_RULE)
        at_most(label, value, found.w_max, "the inilay drawing limit")
    return found, w, l


def _coordinate(label, value):
    if value is None:
        raise RuleError(f"{label} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{label} = {value!r} is not a number")
    if not math.isfinite(value):
        raise RuleError(f"{label} = {value} is not a finite number")
    return float(value)

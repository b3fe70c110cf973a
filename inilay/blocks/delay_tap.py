# ==============================================================================
# inilay/blocks/delay_tap.py   buffer tap of the converter's delay line
# ==============================================================================

from inilay.netlist import subckt

NAME  = "delay_tap"
PORTS = ["in", "out", "vdd", "vss"]

# ------------------------------------------------------------------ devices
# The first inverter is small, so that a tap loads the one before it
# lightly. The second drives the next tap and one pulse generator input
# with 10 to 90 % edges under 50 ps at ss_hot (benches/delaytap.sp).
#  name    device        d      g      s      b      w     l
DEVICES = [
    ("Mn1",  "nfet_01v8",  ("mid", "in",  "vss", "vss"), 0.42, 0.15),
    ("Mp1",  "pfet_01v8",  ("mid", "in",  "vdd", "vdd"), 0.84, 0.15),
    ("Mn2",  "nfet_01v8",  ("out", "mid", "vss", "vss"), 1.0,  0.15),
    ("Mp2",  "pfet_01v8",  ("out", "mid", "vdd", "vdd"), 2.0,  0.15),
]

FINGERS = {}


def schematic():
    return subckt(NAME, PORTS, DEVICES, FINGERS)


# ------------------------------------------------------------------ layout
#         nfets, facing up    pfets, facing down
ROWS  = [[("Mn1", "Mp1"), ("Mn2", "Mp2")]]
EDGES = {"in": "left", "out": "right"}


def layout():
    from inilay.blocks.dense import Block

    return Block(NAME, PORTS, DEVICES, ROWS, fingers=FINGERS, edges=EDGES).draw()

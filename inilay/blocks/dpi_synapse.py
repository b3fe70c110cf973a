# ==============================================================================
# inilay/blocks/dpi_synapse.py   synapse pulse stretcher, schematic and layout
# ==============================================================================

from inilay.netlist import subckt

NAME  = "dpi_synapse"
PORTS = ["pre_n", "post", "vw", "vtau", "vdd", "vss"]

# ------------------------------------------------------------------ devices
#  name    device          d       g       s       b      w     l
DEVICES = [
    ("Mpre", "pfet_01v8",    ("syn",  "pre_n", "vdd",   "vdd"), 6.0,  0.15),
    ("Mtau", "nfet_01v8",    ("syn",  "vtau",  "vss",   "vss"), 2.0,  4.0),
    ("Csyn", "cap_mim_m3_1", ("syn",  "vss"),                   1.6,  1.6),
    ("Mcn",  "nfet_01v8",    ("son",  "syn",   "vss",   "vss"), 1.0,  0.15),
    ("Mcp",  "pfet_01v8",    ("son",  "syn",   "vdd",   "vdd"), 2.0,  0.15),
    ("Mhys", "pfet_01v8",    ("son",  "sw",    "vdd",   "vdd"), 0.42, 0.15),
    ("Mdn",  "nfet_01v8",    ("sw",   "son",   "vss",   "vss"), 1.0,  0.15),
    ("Mdp",  "pfet_01v8",    ("sw",   "son",   "vdd",   "vdd"), 1.5,  0.15),
    ("Msyn", "nfet_01v8",    ("post", "sw",    "x",     "vss"), 2.0,  0.15),
    ("Mw",   "nfet_01v8",    ("x",    "vw",    "vss",   "vss"), 3.0,  3.0),
    ("Cdt",  "cap_mim_m3_1", ("vtau", "vss"),                   3.0,  3.0),
    ("Cdw",  "cap_mim_m3_1", ("vw",   "vss"),                   3.0,  3.0),
]


# ------------------------------------------------------------------ fingers
# drawn and simulated one instance a finger
FINGERS = {"Mpre": 3, "Mw": 6, "Mtau": 4}


def schematic():
    return subckt(NAME, PORTS, DEVICES, FINGERS)


# ------------------------------------------------------------------ layout
# bands from the bottom; each a list of (nfet run, pfet run) columns, "nn"
# first for two nfet rows, "free" after runs that need not line up
ROWS = [
    ["nn", ("Mw:3",            "Mw:3"),             ("Cdw", None)],
    ["nn", ("Mtau:2",          "Mtau:2")],
    [("Msyn", None), ("Mdn Mcn", "Mdp Mcp Mhys"), (None, "Mpre"), ("Csyn", None), ("Cdt", None)]]


def layout():
    from inilay.blocks.dense import Block

    return Block(NAME, PORTS, DEVICES, ROWS, fingers=FINGERS).draw()

# ==============================================================================
# inilay/blocks/lif_neuron.py   LIF neuron schematic and layout
# ==============================================================================

from inilay.netlist import subckt

NAME  = "lif_neuron"
PORTS = ["mem", "out", "rst", "vleak", "vrfr", "vdd", "vss"]

# ------------------------------------------------------------------ devices
# Mrfn is long, so that rf falls and Mrst lifts mem only once out has held
# 0.9 VDD for well over 100 ps at ff_cold, and Mi3n and Mi3p drive the 20 fF
# load with sharp edges.
#
# rst opens Mrfs, so that Mrr does not pull rf low against the refractory
# source in reset. The switch sits on Mrfp's drain, because on its source the
# node between them would sink in reset and, when rst falls, kick vrfr up and
# slow the first release.
#  name     device          d      g        s      b      w     l
DEVICES = [
    ("Cmem",  "cap_mim_m3_1", ("mem", "vss"),                  2.5,  2.5),
    ("Mleak", "pfet_01v8",    ("mem", "vleak", "vdd", "vdd"),  3.0,  1.8),
    ("Mi1n",  "nfet_01v8",    ("n1",  "mem",   "vss", "vss"),  2.0,  0.15),
    ("Mi1p",  "pfet_01v8",    ("n1",  "mem",   "vdd", "vdd"),  4.0,  0.15),
    ("Mfb",   "nfet_01v8",    ("mem", "n1",    "fb",  "vss"),  1.0,  0.15),
    ("Mfe",   "nfet_01v8",    ("fb",  "rf",    "vss", "vss"),  1.0,  0.15),
    ("Mi2n",  "nfet_01v8",    ("n2",  "n1",    "vss", "vss"),  1.0,  0.15),
    ("Mi2p",  "pfet_01v8",    ("n2",  "n1",    "vdd", "vdd"),  2.0,  0.15),
    ("Mi3n",  "nfet_01v8",    ("out", "n2",    "vss", "vss"),  2.0,  0.15),
    ("Mi3p",  "pfet_01v8",    ("out", "n2",    "vdd", "vdd"),  4.0,  0.15),
    ("Mrfn",  "nfet_01v8",    ("rf",  "out",   "vss", "vss"),  0.42, 0.5),
    ("Mrfp",  "pfet_01v8",    ("rfd", "vrfr",  "vdd", "vdd"),  1.68, 2.0),
    ("Mrfs",  "pfet_01v8",    ("rf",  "rst",   "rfd", "vdd"),  0.42, 0.15),
    ("Mrr",   "nfet_01v8",    ("rf",  "rst",   "vss", "vss"),  0.42, 0.15),
    ("Mrst",  "pfet_01v8",    ("mem", "rf",    "vdd", "vdd"),  2.0,  0.15),
    ("Cdl",   "cap_mim_m3_1", ("vleak", "vss"),                3.0,  3.0),
]


# ------------------------------------------------------------------ fingers
# drawn and simulated one instance a finger
FINGERS = {"Mleak": 6, "Mrfp": 4, "Mi1n": 2, "Mi1p": 2, "Mi3n": 2, "Mi3p": 2}


def schematic():
    return subckt(NAME, PORTS, DEVICES, FINGERS)


# ------------------------------------------------------------------ layout
# bands from the bottom; each a list of (nfet run, pfet run) columns, "nn"
# first for two nfet rows, "free" after runs that need not line up
ROWS = [
    [("Mi1n Mfe Mfb Cmem",   "Mi1p Mrst"), ("Mi2n", "Mi2p"), ("Mi3n", "Mi3p"),
     ("Mrr Mrfn",            "Mrfs Mrfp",   "free")],
    [("Cdl",                 "Mleak",       "free")],
]


def layout():
    from inilay.blocks.dense import Block

    return Block(NAME, PORTS, DEVICES, ROWS, fingers=FINGERS).draw()

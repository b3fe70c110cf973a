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
    ("Cdl",   "pfet_01v8",    ("vdd", "vleak", "vdd", "vdd"),  3.0,  3.0),
]


# ------------------------------------------------------------------ fingers
# drawn and simulated one instance a finger
FINGERS = {"Mleak": 6, "Mrfp": 4}


def schematic():
    return subckt(NAME, PORTS, DEVICES, FINGERS)


# ------------------------------------------------------------------ layout
ORDER = ["Mi3n", "Mrr", "Mrfn", "Mi2n", "Mfe", "Mfb", "Mi1n",
         "Mi1p", "Mi2p", "Mrst", "Mleak", "Mi3p", "Mrfp", "Mrfs", "Cdl", "Cmem"]
ROWS  = ["n1", "n2", "mem", "rf"]


def layout():
    from inilay.blocks.layout import Block

    return Block(NAME, PORTS, DEVICES, fingers=FINGERS, order=ORDER, rows=ROWS).draw()

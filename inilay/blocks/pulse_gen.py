# ==============================================================================
# inilay/blocks/pulse_gen.py   rising-edge one-shot, schematic and layout
# ==============================================================================

from inilay.netlist import subckt

NAME  = "pulse_gen"
PORTS = ["in", "pre_n", "rst", "vp", "vdd", "vss"]

# ------------------------------------------------------------------ devices
#  name    device          d        g        s       b      w     l
DEVICES = [
    # input filter: a = !(in & !rst), dl = in delayed by two slow stages
    ("Ma1",  "nfet_01v8",    ("a",     "in",    "a1",   "vss"), 0.42, 0.15),
    ("Ma2",  "nfet_01v8",    ("a1",    "rst_n", "vss",  "vss"), 0.42, 0.15),
    ("Ma3",  "pfet_01v8",    ("a",     "in",    "vdd",  "vdd"), 0.42, 0.15),
    ("Ma4",  "pfet_01v8",    ("a",     "rst_n", "vdd",  "vdd"), 0.42, 0.15),
    ("Mdn",  "nfet_01v8",    ("dl",    "a",     "vss",  "vss"), 0.42, 0.15),
    ("Mdp",  "pfet_01v8",    ("dl",    "a",     "vdd",  "vdd"), 0.42, 0.15),
    ("Mrn",  "nfet_01v8",    ("rst_n", "rst",   "vss",  "vss"), 0.42, 0.15),
    ("Mrp",  "pfet_01v8",    ("rst_n", "rst",   "vdd",  "vdd"), 0.42, 0.15),

    # set: set_n = !(in & dl & t_n)
    ("Ms1",  "nfet_01v8",    ("set_n", "in",    "s1",   "vss"), 0.84, 0.15),
    ("Ms2",  "nfet_01v8",    ("s1",    "dl",    "s2",   "vss"), 0.84, 0.15),
    ("Ms3",  "nfet_01v8",    ("s2",    "t_n",   "vss",  "vss"), 0.84, 0.15),
    ("Ms4",  "pfet_01v8",    ("set_n", "in",    "vdd",  "vdd"), 0.42, 0.15),
    ("Ms5",  "pfet_01v8",    ("set_n", "dl",    "vdd",  "vdd"), 0.42, 0.15),
    ("Ms6",  "pfet_01v8",    ("set_n", "t_n",   "vdd",  "vdd"), 0.42, 0.15),

    # latch: q = !(set_n & qb), qb = !(q & t_n & rst_n)
    ("Mq1",  "nfet_01v8",    ("q",     "set_n", "q1",   "vss"), 0.42, 0.15),
    ("Mq2",  "nfet_01v8",    ("q1",    "qb",    "vss",  "vss"), 0.42, 0.15),
    ("Mq3",  "pfet_01v8",    ("q",     "set_n", "vdd",  "vdd"), 0.84, 0.15),
    ("Mq4",  "pfet_01v8",    ("q",     "qb",    "vdd",  "vdd"), 0.42, 0.15),
    ("Mb1",  "nfet_01v8",    ("qb",    "q",     "b1",   "vss"), 0.84, 0.15),
    ("Mb2",  "nfet_01v8",    ("b1",    "t_n",   "b2",   "vss"), 0.84, 0.15),
    ("Mb3",  "nfet_01v8",    ("b2",    "rst_n", "vss",  "vss"), 0.84, 0.15),
    ("Mb4",  "pfet_01v8",    ("qb",    "q",     "vdd",  "vdd"), 0.42, 0.15),
    ("Mb5",  "pfet_01v8",    ("qb",    "t_n",   "vdd",  "vdd"), 0.84, 0.15),
    ("Mb6",  "pfet_01v8",    ("qb",    "rst_n", "vdd",  "vdd"), 0.42, 0.15),

    # ramp: charged by I_p from the set on, cleared once in and q are low
    ("Mps",  "pfet_01v8",    ("xs",    "vp",    "vdd",  "vdd"), 10.0, 0.5),
    ("Mpw",  "pfet_01v8",    ("ramp",  "qb",    "xs",   "vdd"), 1.0,  0.15),
    ("Mpv",  "pfet_01v8",    ("ramp",  "set_n", "xs",   "vdd"), 1.0,  0.15),
    ("Mc1",  "nfet_01v8",    ("ramp",  "a",     "c1",   "vss"), 0.42, 0.15),
    ("Mc2",  "nfet_01v8",    ("c1",    "qb",    "vss",  "vss"), 0.42, 0.15),
    ("Cp",   "cap_mim_m3_1", ("ramp",  "vss"),                  1.5,  1.5),

    # switching level: half-width copy of the neuron's trip inverter
    ("Mtn",  "nfet_01v8",    ("t_n",   "ramp",  "vss",  "vss"), 1.0,  0.15),
    ("Mtp",  "pfet_01v8",    ("t_n",   "ramp",  "vdd",  "vdd"), 2.0,  0.15),

    # output to the synapse's charge switch: pre_n = !(q & t_n)
    ("Mo1",  "nfet_01v8",    ("pre_n", "q",     "o1",   "vss"), 1.5,  0.15),
    ("Mo2",  "nfet_01v8",    ("o1",    "t_n",   "vss",  "vss"), 1.5,  0.15),
    ("Mo3",  "pfet_01v8",    ("pre_n", "q",     "vdd",  "vdd"), 1.5,  0.15),
    ("Mo4",  "pfet_01v8",    ("pre_n", "t_n",   "vdd",  "vdd"), 1.5,  0.15),
]


# ------------------------------------------------------------------ fingers
# drawn and simulated one instance a finger
FINGERS = {"Mps": 20}


def schematic():
    return subckt(NAME, PORTS, DEVICES, FINGERS)


# ------------------------------------------------------------------ layout
# bands from the bottom; each a list of (nfet run, pfet run) columns, "nn"
# first for two nfet rows, "free" after runs that need not line up
ROWS = [
    [
        ("Mrn",              "Mrp"),
        ("Ma2 Ma1",          "Ma4 Ma3"),
        ("Mdn",              "Mdp"),
        ("Ms3 Ms2 Ms1",      "Ms6 Ms5 Ms4"),
        ("Mq2 Mq1",          "Mq4 Mq3"),
        ("Mb3 Mb2 Mb1",      "Mb6 Mb5 Mb4"),
        ("Mo2 Mo1",          "Mo4 Mo3"),
        ("Mtn",              "Mtp"),
        ("Mc2 Mc1 Cp",       "Mpv Mpw"),
    ],
    ["pp", ("Mps:10",        "Mps:10")],]


def layout():
    from inilay.blocks.dense import Block

    return Block(NAME, PORTS, DEVICES, ROWS, fingers=FINGERS).draw()

# ==============================================================================
# inilay/blocks/coincidence.py   coincidence detector schematic from its blocks
# ==============================================================================

NAME  = "coincidence"
PORTS = ["ina", "inb", "out", "rst", "iref", "vtau", "vdd", "vss"]

# ------------------------------------------------------------------ instances
#  name   cell           nets, in the cell's port order
INSTANCES = [
    ("XPA", "pulse_gen",   ["ina", "pa", "rst", "vp", "vdd", "vss"]),
    ("XPB", "pulse_gen",   ["inb", "pb", "rst", "vp", "vdd", "vss"]),
    ("XSA", "dpi_synapse", ["pa", "mem", "vw", "gtau", "vdd", "vss"]),
    ("XSB", "dpi_synapse", ["pb", "mem", "vw", "gtau", "vdd", "vss"]),
    ("XN",  "lif_neuron",  ["mem", "out", "rst", "vleak", "vrfr", "vdd", "vss"]),
    ("XBS", "bias_slice",  ["iref", "vtau", "vw", "gtau", "vleak", "vrfr", "vp", "vdd", "vss"]),
]


def schematic():
    from inilay.blocks import CELLS

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for name, cell, nets in INSTANCES:
        ports = CELLS[cell].PORTS
        if len(nets) != len(ports):
            raise ValueError(f"{NAME}: {name} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
        lines.append(f"{name} {' '.join(nets)} {cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"

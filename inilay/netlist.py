# ==============================================================================
# inilay/netlist.py   device tables and their SPICE text
# ==============================================================================

MODELS = {
    "nfet_01v8":    "sky130_fd_pr__nfet_01v8",
    "pfet_01v8":    "sky130_fd_pr__pfet_01v8",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}


def device_line(name, device, nets, w, l):
    """One kit device; a MiM lists its top plate first."""
    model = MODELS[device]
    return f"X{name} {' '.join(nets)} {model} w={w:g} l={l:g}"


def subckt(cell, ports, devices, fingers=None):
    """A block's subcircuit; a device drawn in fingers is written as one instance a finger."""
    fingers = fingers or {}
    names = [entry[0] for entry in devices]
    for name, count in fingers.items():
        if name not in names:
            raise ValueError(f"{cell}: fingers name {name}, which the device table lacks")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{cell}: {name} has {count!r} fingers; a whole number of at least 1 is needed")
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, device, nets, w, l in devices:
        count = fingers.get(name, 1)
        if count == 1:
            lines.append(device_line(name, device, nets, w, l))
            continue
        for index in range(count):
            lines.append(device_line(f"{name}_{index + 1}", device, nets, round(w / count, 3), l))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def logical_lines(text, error=ValueError, where="line "):
    """Lines of a netlist with continuations joined and comments dropped, each with its line number."""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise error(f"{where}{number}: continuation with nothing to continue")
            found[-1] = (found[-1][0], f"{found[-1][1]} {line[1:].strip()}")
            continue
        found.append((number, line))
    return found

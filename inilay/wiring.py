# ==============================================================================
# inilay/wiring.py   wiring load of the extracted blocks
# ==============================================================================

import argparse
import math
import re
import string
import sys
from collections import namedtuple
from pathlib import Path

from inilay import netlist, sizing

ROOT  = Path(__file__).resolve().parent.parent
PROBE = ROOT / "benches" / "node_probe.sp"

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

SHARE_LIMIT = 0.25
NET_LIMIT   = 3.0
PAIR_LIMIT  = 0.2

SUPPLIES = ("vdd", "vss")
TIMING   = {"dpi_synapse": "syn", "pulse_gen": "ramp", "lif_neuron": "mem"}

# every net of the cell that is neither a port, a supply nor its timing node
INTERNAL = "*"
CHARGE = {
    "pulse_gen":   [INTERNAL, "pre_n"],
    "dpi_synapse": ["son", "sw", "x"],
    "lif_neuron":  ["n1", "n2", "rf", "out"],
}

# A and B nets of the synapse pair by cell, such as ("syn_a", "syn_b").
# No drawn cell holds both synapses yet, so none is listed.
PAIRS = {}

PENDING = "inilay:wiring"

# ------------------------------------------------------------------------------
# Probe levels
# ------------------------------------------------------------------------------

# The sizing model's node levels, the pulse generator's halfway through its
# ramp (ramp near half its trip level, the set and latch done) in a transient
# of the schematic block at tt, and the neuron's rfd beside rf at rest.
LEVELS = {
    **sizing.CAP_BIAS,
    "ramp": 0.6, "xs": 1.45, "qb": 0.0, "set_n": 0.0, "a": 0.0, "c1": 0.0, "t_n": 1.8,
    "rfd":  1.8,
}
FREQUENCY = 1e6

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

MIM    = "sky130_fd_pr__cap_mim_m3_1"
MODELS = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    MIM:                       2,
}
MOS_KEYS = {"w", "l", "ad", "as", "pd", "ps", "nf"}
MIM_KEYS = {"w", "l"}
SCALES   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.IGNORECASE)

Device    = namedtuple("Device", "name nets model params")
Capacitor = namedtuple("Capacitor", "name ends farads")
Block     = namedtuple("Block", "path cell ports devices capacitors")
Node      = namedtuple("Node", "net wiring mim devices total share")
Miss      = namedtuple("Miss", "key figure text")


class WiringError(ValueError):
    pass


def logical_lines(path, text):
    return netlist.logical_lines(text, WiringError, f"{path}:")


def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: {text!r} is not a capacitance")
    value = float(match.group(1)) * SCALES[match.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise WiringError(f"{where}: {text!r} is not a positive capacitance")
    return value


def positive(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WiringError(f"{where}: {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise WiringError(f"{where}: {text!r} is not a positive number")
    return value


def device(fields, where):
    model = next((field for field in fields[1:] if field.lower() in MODELS), None)
    if model is None:
        raise WiringError(f"{where}: no known device model in {' '.join(fields)!r}")
    at = fields.index(model)
    model = model.lower()
    nets = [net.lower() for net in fields[1:at]]
    if len(nets) != MODELS[model]:
        raise WiringError(f"{where}: {model} takes {MODELS[model]} nets, {len(nets)} given")
    params = {}
    for item in fields[at + 1:]:
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or not value or key in params:
            raise WiringError(f"{where}: unparsed parameter {item!r}")
        params[key] = value
    allowed = MIM_KEYS if model == MIM else MOS_KEYS
    unknown = sorted(set(params) - allowed)
    if unknown:
        raise WiringError(f"{where}: {model} with parameter {', '.join(unknown)}, which this check does not read")
    for key in ("w", "l"):
        if key not in params:
            raise WiringError(f"{where}: {model} without {key}")
        positive(params[key], where)
    if model == MIM and nets[0] == nets[1]:
        raise WiringError(f"{where}: MiM with both plates on {nets[0]}")
    return Device(fields[0], nets, model, params)


def read_netlist(path):
    """The one subcircuit of an extracted netlist: devices, wiring capacitors, ports."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    cell, ports, done = None, None, False
    devices, capacitors, names = [], [], set()
    for number, line in logical_lines(path, path.read_text(errors="replace")):
        where = f"{path}:{number}"
        fields = line.split()
        word = fields[0].lower()
        if done:
            raise WiringError(f"{where}: {line!r} after .ends; one subcircuit a file")
        if word == ".subckt":
            if cell is not None:
                raise WiringError(f"{where}: .subckt inside {cell}")
            if len(fields) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            cell, ports = fields[1].lower(), [net.lower() for net in fields[2:]]
            twice = sorted({net for net in ports if ports.count(net) > 1})
            if twice:
                raise WiringError(f"{where}: port {', '.join(twice)} listed twice in {cell}")
            continue
        if word == ".ends":
            if cell is None:
                raise WiringError(f"{where}: .ends outside a subcircuit")
            if len(fields) > 1 and fields[1].lower() != cell:
                raise WiringError(f"{where}: .ends {fields[1]} closes {cell}")
            done = True
            continue
        if cell is None:
            raise WiringError(f"{where}: {line!r} outside a subcircuit")
        if word in names:
            raise WiringError(f"{where}: element {fields[0]} named twice in {cell}")
        names.add(word)
        if word[0] == "x":
            devices.append(device(fields, where))
        elif word[0] == "c" and len(fields) == 4:
            ends = (fields[1].lower(), fields[2].lower())
            if ends[0] == ends[1]:
                raise WiringError(f"{where}: capacitor {fields[0]} from {ends[0]} to itself")
            capacitors.append(Capacitor(fields[0], ends, farads(fields[3], where)))
        else:
            raise WiringError(f"{where}: unparsed line {line!r}")
    if cell is None:
        raise WiringError(f"{path}: no subcircuit")
    if not done:
        raise WiringError(f"{path}: subcircuit {cell} has no .ends")
    if not devices and not capacitors:
        raise WiringError(f"{path}: subcircuit {cell} is empty")
    return Block(path, cell, ports, devices, capacitors)


def read_blocks(paths):
    blocks = {}
    for path in paths:
        block = read_netlist(path)
        if block.cell in blocks:
            raise WiringError(f"{path}: {block.cell} is read from {blocks[block.cell].path} already")
        blocks[block.cell] = block
    if not blocks:
        raise WiringError("no netlist given")
    return blocks


def nets(block):
    found = set(block.ports)
    for item in block.devices:
        found.update(item.nets)
    for item in block.capacitors:
        found.update(item.ends)
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fF(value):
    return f"{value * 1e15:.2f} fF"


def share_text(value):
    return f"{value:.4f}"


def printed(value, decimals):
    """A figure as printed; every limit is judged on it."""
    return round(value, decimals)


def wiring(block):
    load = {net: 0.0 for net in nets(block)}
    for item in block.capacitors:
        for net in item.ends:
            load[net] += item.farads
    return load


def on_node(block, net):
    """MOS devices with a terminal on a net, and the MiM capacitance on it."""
    mos = [item for item in block.devices if item.model != MIM and net in item.nets]
    mim = sum(sizing.mim_cap(float(item.params["w"]), float(item.params["l"]))
              for item in block.devices if item.model == MIM and net in item.nets)
    return mos, mim


def timing_node(block, load, terminals):
    net = TIMING[block.cell]
    if net not in load:
        raise WiringError(f"{block.path}: no timing node {net} in {block.cell}")
    if (block.cell, net) not in terminals:
        raise WiringError(f"{block.path}: no device capacitance for {block.cell} {net}")
    _, mim = on_node(block, net)
    devices = terminals[(block.cell, net)]
    if not (isinstance(devices, float) and math.isfinite(devices) and devices >= 0):
        raise WiringError(f"{block.cell} {net}: device capacitance {devices!r} is no figure")
    total = load[net] + mim + devices
    if total <= 0:
        raise WiringError(f"{block.path}: timing node {net} of {block.cell} has no capacitance")
    return Node(net, load[net], mim, devices, total, load[net] / total)


def charge_nets(block, load):
    listed = CHARGE.get(block.cell, [])
    found = []
    for net in listed:
        if net == INTERNAL:
            skip = set(block.ports) | set(SUPPLIES) | {TIMING.get(block.cell)}
            found += sorted(n for n in load if n not in skip)
        elif net not in load:
            raise WiringError(f"{block.path}: no net {net} in {block.cell}")
        else:
            found.append(net)
    return sorted(set(found))


def pair_rows(block, load, pairs):
    rows = []
    for a, b in pairs:
        for net in (a, b):
            if net not in load:
                raise WiringError(f"{block.path}: no net {net} in {block.cell} for the pair {a}/{b}")
        rows.append((a, b, load[a], load[b], abs(load[a] - load[b])))
    return rows


# ------------------------------------------------------------------------------
# Device terminals
# ------------------------------------------------------------------------------

def level(net, where):
    if net == "vss":
        return 0.0
    if net not in LEVELS:
        raise WiringError(f"{where}: no probe level for net {net}")
    return LEVELS[net]


def terminal_deck(blocks):
    """Each device on a timing node alone, its node driven for AC, every other terminal held.

    The extracted lines keep their drain and source areas, which the sizing
    model's schematic devices lack, so the junctions are counted as drawn.
    Holding the neighbours keeps the gain of the next stage out, as in the
    model's own fit.
    """
    lines = ["* device terminals of the timing nodes", f".lib {sizing.kit_lib()} {sizing.CORNER}",
             f".temp {sizing.TEMP:g}"]
    held, probes = set(), []
    for block in blocks.values():
        net = TIMING.get(block.cell)
        if net is None:
            continue
        mos, _ = on_node(block, net)
        for index, item in enumerate(mos):
            where = f"{block.path}: {item.name}"
            label = f"{block.cell}_{index}"
            mapped = []
            for terminal in item.nets:
                if terminal == net:
                    mapped.append(f"t_{label}")
                else:
                    held.add((terminal, level(terminal, where)))
                    mapped.append(f"h_{terminal}")
            lines.append(f"vt_{label} t_{label} 0 {level(net, where)} ac 1")
            parameters = " ".join(f"{key}={value}" for key, value in item.params.items())
            lines.append(f"x_{label} {' '.join(mapped)} {item.model} {parameters}")
            probes.append((block.cell, net, label))
    lines += [f"vh_{terminal} h_{terminal} 0 {value}" for terminal, value in sorted(held)]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for _, _, label in probes:
        lines += [f"let c_{label} = -imag(i(vt_{label}))/(2*pi*{FREQUENCY:g})", f"print c_{label}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def probe_terminals(blocks):
    """Device terminal capacitance of each timing node, from one ngspice run."""
    found = {(block.cell, TIMING[block.cell]): 0.0 for block in blocks.values() if block.cell in TIMING}
    deck, probes = terminal_deck(blocks)
    if not probes:
        return found
    try:
        stdout, _ = sizing.ngspice(deck)
        values = sizing.measures(stdout, [f"c_{label}" for _, _, label in probes])
    except sizing.SizingError as error:
        raise WiringError(f"device probe: {error}") from None
    for cell, net, label in probes:
        value = values[f"c_{label}".lower()]
        if not (math.isfinite(value) and value > 0):
            raise WiringError(f"device probe: {cell} {net} device {label} gives {value:g} F")
        found[(cell, net)] += value
    return found


# ------------------------------------------------------------------------------
# Whole-node probe
# ------------------------------------------------------------------------------

def node_deck(block, hold=False):
    """The whole block with its timing node driven for AC and its ports at their levels.

    The inner nets settle at their own operating point, or with hold are held
    at their levels as in the device probe.
    """
    net = TIMING.get(block.cell)
    if net is None:
        raise WiringError(f"{block.path}: {block.cell} has no timing node to probe")
    where = str(block.path)
    inner = sorted(nets(block) - set(block.ports) - {net}) if hold else []
    reached = ([] if net in block.ports else [net]) + inner
    sources = [f"vl_{name:<8} {name:<8} 0 {level(name, where)}" for name in block.ports + inner if name != net]
    sources.append(f"vp_node  {net:<8} 0 {level(net, where)} ac 1")
    return string.Template(PROBE.read_text()).substitute(
        lib=sizing.kit_lib(), corner=sizing.CORNER, temp=f"{sizing.TEMP:g}",
        globals=f".global {' '.join(reached)}" if reached else "", netlist=Path(block.path).resolve(),
        sources="\n".join(sources), ports=" ".join(block.ports), cell=block.cell, frequency=f"{FREQUENCY:g}")


def probe_node(block, hold=False):
    try:
        stdout, _ = sizing.ngspice(node_deck(block, hold))
        value = sizing.measures(stdout, ["c_node"])["c_node"]
    except sizing.SizingError as error:
        raise WiringError(f"node probe of {block.cell}: {error}") from None
    if not (math.isfinite(value) and value > 0):
        raise WiringError(f"node probe of {block.cell}: {value:g} F")
    return value


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def read_pending(path):
    """Reasons of the pending rows that this check owns, by key."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such pending list")
    rows = {}
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(maxsplit=1)
        if not key.startswith(PENDING + ":"):
            continue
        if len(key.split(":")) != 4:
            raise WiringError(f"{path}:{number}: row {key} is not {PENDING}:CELL:NET")
        if key in rows:
            raise WiringError(f"{path}:{number}: row {key} listed twice")
        rows[key] = reason[0] if reason else ""
    return rows


def names_figure(reason, figure):
    """Whether a reason holds the figure whole, so that 3.01 fF is not read in 13.01 fF."""
    return re.search(rf"(?<![\d.]){re.escape(figure)}(?![\d])", reason) is not None


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(blocks, terminals, pairs=None):
    """Report lines and misses of every block, with the device capacitance of each timing node."""
    pairs = {**PAIRS, **(pairs or {})}
    unknown = sorted(set(pairs) - set(blocks))
    if unknown:
        raise WiringError(f"pairs given for {', '.join(unknown)}, which no netlist holds")
    lines, misses = [], []
    for cell, block in blocks.items():
        load = wiring(block)
        limited = charge_nets(block, load)
        timing = TIMING.get(cell)
        lines += [f"{cell}   {block.path}", f"  {'net':<12}{'wiring fF':>10}{'limit fF':>10}"]
        for net, value in sorted(load.items(), key=lambda item: (-item[1], item[0])):
            if net == timing:
                note = "   timing node"
            elif net in limited and printed(value * 1e15, 2) > NET_LIMIT:
                misses.append(Miss(f"{PENDING}:{cell}:{net}", fF(value),
                                   f"{net} carries {fF(value)}, over {NET_LIMIT:.2f} fF"))
                note = f"{NET_LIMIT:>10.2f}   miss"
            elif net in limited:
                note = f"{NET_LIMIT:>10.2f}"
            else:
                note = ""
            lines.append(f"  {net:<12}{value * 1e15:>10.2f}{note}")

        if timing:
            node = timing_node(block, load, terminals)
            verdict = ""
            if printed(node.share, 4) > SHARE_LIMIT:
                misses.append(Miss(f"{PENDING}:{cell}:{node.net}", share_text(node.share),
                                   f"{node.net} wiring share {share_text(node.share)}, over {SHARE_LIMIT:.4f}"))
                verdict = "   miss"
            lines += [f"  timing node {node.net}, wiring share at most {SHARE_LIMIT:.4f}",
                      f"  {'part':<12}{'fF':>10}{'share':>10}",
                      f"  {'wiring':<12}{node.wiring * 1e15:>10.2f}{share_text(node.share):>10}{verdict}",
                      f"  {'MiM':<12}{node.mim * 1e15:>10.2f}{share_text(node.mim / node.total):>10}",
                      f"  {'devices':<12}{node.devices * 1e15:>10.2f}{share_text(node.devices / node.total):>10}",
                      f"  {'total':<12}{node.total * 1e15:>10.2f}"]

        rows = pair_rows(block, load, pairs.get(cell, []))
        if rows:
            lines += [f"  A and B nets, at most {PAIR_LIMIT:.2f} fF apart",
                      f"  {'A':<12}{'B':<12}{'A fF':>10}{'B fF':>10}{'apart fF':>10}"]
        for a, b, value_a, value_b, apart in rows:
            verdict = ""
            if printed(apart * 1e15, 2) > PAIR_LIMIT:
                misses.append(Miss(f"{PENDING}:{cell}:{a}/{b}", fF(apart),
                                   f"{a} and {b} differ by {fF(apart)}, over {PAIR_LIMIT:.2f} fF"))
                verdict = "   miss"
            lines.append(f"  {a:<12}{b:<12}{value_a * 1e15:>10.2f}{value_b * 1e15:>10.2f}"
                         f"{apart * 1e15:>10.2f}{verdict}")
        lines.append("")
    return lines, misses


def judge(blocks, misses, pending):
    """Verdict lines and the failures: misses not pending with their figure, and stale rows."""
    pending = pending or {}
    lines, failures = [], []
    for miss in misses:
        reason = pending.get(miss.key)
        if reason is None:
            state = "not pending"
        elif names_figure(reason, miss.figure):
            state = "pending"
        else:
            state = f"pending without the figure {miss.figure}"
        if state != "pending":
            failures.append(miss)
        lines.append(f"  {miss.key:<40} {miss.text}   {state}")
    missed = {miss.key for miss in misses}
    for key in sorted(pending):
        cell = key.split(":")[2]
        if cell in blocks and key not in missed:
            failures.append(Miss(key, "", "nothing fails under it"))
            lines.append(f"  {key:<40} nothing fails under this pending row; remove it")
    if misses or failures:
        lines.insert(0, "misses")
    if failures:
        verdict = "WIRING FAIL"
    elif misses:
        verdict = "WIRING OPEN"
    else:
        verdict = "WIRING PASS"
    return lines + [verdict], failures


def run(paths, pending_path=None, pairs=None, terminals=probe_terminals):
    """Report text and exit status of one check over the netlists."""
    blocks = read_blocks(paths)
    pending = read_pending(pending_path) if pending_path else {}
    figures = terminals(blocks) if callable(terminals) else terminals
    lines, misses = check(blocks, figures, pairs)
    verdict, failures = judge(blocks, misses, pending)
    return "\n".join(lines + verdict) + "\n", 1 if failures else 0


def probe_lines(blocks):
    """Each timing node's parts and their sum beside the whole node in ngspice, inner nets held and free."""
    figures = probe_terminals(blocks)
    lines = ["timing nodes probed whole",
             f"  {'net':<12}{'wiring':>10}{'MiM':>10}{'devices':>10}{'sum':>10}{'held':>10}{'free':>10}"]
    for cell, block in blocks.items():
        if cell not in TIMING:
            continue
        node = timing_node(block, wiring(block), figures)
        held, free = probe_node(block, hold=True), probe_node(block)
        values = (node.wiring, node.mim, node.devices, node.total, held, free)
        lines.append(f"  {node.net:<12}" + "".join(f"{value * 1e15:>10.2f}" for value in values))
    if len(lines) == 2:
        raise WiringError("no timing node among the netlists to probe")
    return lines


def pair_option(text):
    cell, colon, rest = text.partition(":")
    a, equals, b = rest.partition("=")
    if not (cell and colon and a and equals and b) or a == b:
        raise argparse.ArgumentTypeError(f"{text!r}: expected CELL:A=B with two nets")
    return cell.lower(), a.lower(), b.lower()


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m inilay.wiring")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--pending")
    parser.add_argument("--pair", type=pair_option, action="append", default=[],
                        help="CELL:A=B, an A net and its B counterpart")
    parser.add_argument("--probe", action="store_true",
                        help="probe each timing node whole in ngspice instead of checking the limits")
    args = parser.parse_args(argv)
    pairs = {}
    for cell, a, b in args.pair:
        pairs.setdefault(cell, []).append((a, b))
    try:
        if args.probe:
            text, status = "\n".join(probe_lines(read_blocks(args.netlists))) + "\n", 0
        else:
            text, status = run(args.netlists, args.pending, pairs)
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    sys.stdout.write(text)
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1:])

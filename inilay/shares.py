# ==============================================================================
# inilay/shares.py   simulated mismatch shares of the kernel
# ==============================================================================

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from inilay import netlist, sizing, waves
from inilay.rules import is_number

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TOP        = "coincidence"
BENCH      = "mc"
ROLE       = "shares"
STEP_PS    = 1
MARGIN_PS  = 8
BOUND_PS   = 16000
JOBS       = 4

KINDS = {
    "sky130_fd_pr__nfet_01v8":    "nfet_01v8",
    "sky130_fd_pr__pfet_01v8":    "pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1": "cap_mim_m3_1",
}
TERMINALS = {"nfet_01v8": 4, "pfet_01v8": 4, "cap_mim_m3_1": 2}
GATE      = 1
SUFFIX    = "_shift"

# block instances of the detector and their names in the tables
BLOCKS = {
    "XPA": "pulse generator A",
    "XPB": "pulse generator B",
    "XSA": "synapse A",
    "XSB": "synapse B",
    "XN":  "neuron",
    "XBS": "bias slice",
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# The bias slice is split by the role of each device. A replica is the diode
# at the end of a bias line, one finger of the device it biases in another
# cell. A mirror carries a share of iref to a line. The vtau pair, its
# degeneration and the vref stack set k. Decoupling devices are found by
# their shorted channel, not by name.
BIAS_GROUPS = {
    "replicas":           ["Mbw", "Mbw1", "Mbw2", "Mbt1", "Mbt2", "Mbl", "Mbl1", "Mbl2", "Mbf", "Mbp"],
    "mirrors":            ["Mref", "Mnm", "Mpm", "Mpw", "Mnl", "Mnf", "Mnf1", "Mnf2", "Mnp", "Mnp1", "Mnp2",
                           "Mt1", "Mt2", "Mpt", "Mpu"],
    "vtau pair and vref": ["Mda", "Mdb", "Mg1", "Mg2", "Mv1", "Mv2"],
}
PULSE_GROUPS = {
    "ramp current source Mps": ["Mps"],
    "ramp capacitor Cp":       ["Cp"],
    "trip inverter Mtn, Mtp":  ["Mtn", "Mtp"],
}
NEURON_GROUPS = {
    "trip inverter Mi1n, Mi1p": ["Mi1n", "Mi1p"],
    "leak Mleak":               ["Mleak"],
}
DECOUPLING = "decoupling"
REST       = "rest"

GROUP_ORDER = [*BIAS_GROUPS, *PULSE_GROUPS, *NEURON_GROUPS, REST, DECOUPLING]

# The sizing model's row of one device, as (model label, copies that the
# model sums over): per synapse and per pulse generator it sums both copies,
# and it labels the bias slice's devices by their own names. A group's model
# share is the root-sum-square of its devices' rows.
PULSE_MODELLED = ["Mps", "Mtn", "Mtp", "Cp"]
GTAU_REPLICA   = "gtau replica Mbt1, Mbt2"
VW_VLEAK       = "replicas of vw and vleak"
SUBGROUPS      = {("XBS", "replicas"): {GTAU_REPLICA: ["Mbt1", "Mbt2"],
                                        VW_VLEAK: ["Mbw", "Mbw1", "Mbw2", "Mbl", "Mbl1", "Mbl2"]}}


def model_rows(model, instance, name):
    """The model's rows for one device of one instance, None where the model has none."""
    if instance in ("XSA", "XSB") and name in sizing.SYNAPSE_DEVICES:
        label, copies = f"{name}_synapse", 2
    elif instance == "XN" and name in sizing.NEURON_DEVICES:
        label, copies = f"{name}_neuron", 1
    elif instance in ("XPA", "XPB") and name in PULSE_MODELLED:
        label, copies = f"{name}_pulse_gen", 2
    elif instance == "XBS":
        label, copies = f"{name}_bias", 1
    else:
        return None
    return [(label, copies)] if f"mm_{label}_width_pct" in model else None


class ShareError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

Subckt = namedtuple("Subckt", "name ports lines")
Device = namedtuple("Device", "name kind nets w l fingers decoupling")


def logical_lines(text):
    return netlist.logical_lines(text, ShareError)


def parse_netlist(text):
    """Subcircuits of a cells netlist; anything but subcircuits and comments fails."""
    cells = {}
    current = None
    for number, line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ShareError(f"line {number}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise ShareError(f"line {number}: .subckt without a name")
            current = Subckt(fields[1], fields[2:], [])
        elif word == ".ends":
            if current is None:
                raise ShareError(f"line {number}: .ends outside a subcircuit")
            if len(fields) > 1 and fields[1] != current.name:
                raise ShareError(f"line {number}: .ends {fields[1]} closes {current.name}")
            if current.name in cells:
                raise ShareError(f"line {number}: subcircuit {current.name} defined twice")
            cells[current.name] = current
            current = None
        elif current is None:
            raise ShareError(f"line {number}: {line!r} outside a subcircuit")
        elif word[0] != "x" and not (word[0] in "vc" and word.endswith(SUFFIX)):
            raise ShareError(f"line {number}: {line!r} is no subcircuit instance")
        else:
            current.lines.append(line)
    if current is not None:
        raise ShareError(f"subcircuit {current.name} has no .ends")
    if not cells:
        raise ShareError("no subcircuit in the netlist")
    return cells


def split_instance(line, cells):
    """Label, nets, model and parameters of one instance line."""
    fields = line.split()
    params = {}
    while fields and "=" in fields[-1]:
        key, _, value = fields.pop().partition("=")
        if not key or not value or key.lower() in params:
            raise ShareError(f"{line!r}: unparsed parameter {key}={value}")
        params[key.lower()] = value
    if len(fields) < 3:
        raise ShareError(f"{line!r}: too few fields for an instance")
    label, nets, model = fields[0], fields[1:-1], fields[-1]
    if model not in KINDS and model not in cells:
        raise ShareError(f"{line!r}: model {model} is neither a kit device nor a subcircuit")
    return label, nets, model, params


def devices(cells, cell):
    """Kit devices of one subcircuit; the fingers XMname_1 .. XMname_N make one device."""
    if cell not in cells:
        raise ShareError(f"no subcircuit {cell}")
    groups = {}
    for line in cells[cell].lines:
        if line[0] not in "xX":
            continue
        label, nets, model, params = split_instance(line, cells)
        if model not in KINDS:
            continue
        kind = KINDS[model]
        if len(nets) != TERMINALS[kind]:
            raise ShareError(f"{cell}: {line!r} has {len(nets)} terminals, {kind} has {TERMINALS[kind]}")
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise ShareError(f"{cell}: {line!r} has no numeric w and l") from None
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise ShareError(f"{cell}: {line!r} has no area")
        match = re.fullmatch(r"X(\w+?)_(\d+)", label)
        name, index = (match.group(1), int(match.group(2))) if match else (label[1:], 0)
        groups.setdefault(name, []).append((index, label, kind, tuple(nets), w, l))

    found = {}
    for name, fingers in groups.items():
        indices = sorted(index for index, *_ in fingers)
        if indices != [0] and indices != list(range(1, len(fingers) + 1)):
            raise ShareError(f"{cell}: fingers of {name} numbered {indices}, not 1 to {len(fingers)}")
        shapes = {(kind, nets, w, l) for _, _, kind, nets, w, l in fingers}
        if len(shapes) != 1:
            raise ShareError(f"{cell}: fingers of {name} differ in kind, nets or size")
        kind, nets, w, l = shapes.pop()
        decoupling = kind != "cap_mim_m3_1" and nets[0] == nets[2] == nets[3]
        labels = [label for _, label, *_ in sorted(fingers)]
        found[name] = Device(name, kind, nets, w, l, labels, decoupling)
    return found


def instances(cells, top=TOP):
    """Block instances of the top cell and their subcircuits."""
    if top not in cells:
        raise ShareError(f"no top cell {top}")
    found = {}
    for line in cells[top].lines:
        if line[0] not in "xX":
            continue
        label, _, model, _ = split_instance(line, cells)
        if model in cells:
            found[label] = model
    return found


def mim_sigma(w, l, matching):
    """Relative one-sigma of one MiM plate, as the kit's cap_mim_m3_1 draws it."""
    return matching / math.sqrt((w + sizing.MIM_DW) * (l + sizing.MIM_DW))


def shift(device, vt_matching, mim_matching):
    """One-sigma shift of a device: V of threshold for a MOS, a fraction of C for a MiM."""
    count = len(device.fingers)
    if device.kind == "cap_mim_m3_1":
        if mim_matching is None:
            raise ShareError(f"{device.name}: the kit gives no MiM mismatch")
        return mim_sigma(device.w, device.l, mim_matching) / math.sqrt(count)
    return sizing.sigma_vt(device.kind, device.w, device.l, vt_matching) / math.sqrt(count)


def patch(text, instance, name, amount, top=TOP):
    """cells text with one device of one instance shifted by amount.

    amount raises |V_T| of a MOS in V through a source in series with the gate
    of each finger, or raises each MiM plate by that fraction of its
    capacitance through a capacitor in parallel. The instance gets its own
    copy of its subcircuit, so its other instances keep the nominal devices.
    """
    if not is_number(amount):
        raise ShareError(f"shift {amount!r} is not a number")
    cells = parse_netlist(text)
    blocks = instances(cells, top)
    if instance not in blocks:
        raise ShareError(f"no instance {instance} in {top}; there are {', '.join(blocks)}")
    cell = blocks[instance]
    for other in cells:
        devices(cells, other)
    found = devices(cells, cell)
    if name not in found:
        raise ShareError(f"no device {name} in {cell}")
    device = found[name]
    copy = f"{cell}_{instance.lower()}{SUFFIX}"
    if copy in cells:
        raise ShareError(f"subcircuit {copy} exists already")

    nets = {net for line in cells[cell].lines for net in line.split()[1:]} | set(cells[cell].ports)
    body = []
    for line in cells[cell].lines:
        label = line.split()[0]
        if label not in device.fingers:
            body.append(line)
            continue
        fields = line.split()
        if device.kind == "cap_mim_m3_1":
            plate = sizing.mim_cap(device.w, device.l)
            body += [line, f"C{label}{SUFFIX} {fields[1]} {fields[2]} {amount * plate:.6e}"]
            continue
        gate = fields[1 + GATE]
        shifted = f"{gate}_{label}{SUFFIX}"
        if shifted in nets:
            raise ShareError(f"net {shifted} exists already in {cell}")
        fields[1 + GATE] = shifted
        sign = -1 if device.kind.startswith("nfet") else 1
        body += [" ".join(fields), f"V{label}{SUFFIX} {shifted} {gate} {sign * amount:.6e}"]

    # the copy goes after its original, and only the one instance line points at it
    out, repointed = [], 0
    current = None
    for raw in text.splitlines():
        fields = raw.split()
        word = fields[0].lower() if fields else ""
        if word.startswith("+"):
            raise ShareError(f"continuation line {raw!r}: the patch needs one line per instance")
        if word == ".subckt":
            current = fields[1]
        if current == top and fields and fields[0] == instance:
            model = max(k for k, field in enumerate(fields) if "=" not in field)
            fields[model] = copy
            raw = " ".join(fields)
            repointed += 1
        out.append(raw)
        if word == ".ends":
            if current == cell:
                out += [f".subckt {copy} {' '.join(cells[cell].ports)}", *body, f".ends {copy}"]
            current = None
    if repointed != 1:
        raise ShareError(f"instance {instance} found {repointed} times in {top}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_mim_matching(root=None):
    """Relative MiM matching constant (per um) if the kit's cap_mim_m3_1 draws a mismatch, else None."""
    folder = Path(root or os.path.join(sizing.kit_root(), "libs.tech", "combined", "continuous"))
    models = folder / "models_capacitors.spice"
    if not models.is_file():
        raise ShareError(f"{models}: no kit file")
    card = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)^\.ends", models.read_text())
    if not card:
        raise ShareError(f"{models}: no cap_mim_m3_1 card")
    if not re.search(r"MC_MM_SWITCH\s*\*\s*AGAUSS\([^)]*\)\s*\*\s*sw_mm_cmim\s*/\s*sqrt\(wc\*lc\*mult\)",
                     card.group(1)):
        return None
    try:
        return sizing.kit_mim_matching(str(folder / "models_global.spice"))
    except sizing.SizingError as error:
        raise ShareError(str(error)) from None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fragment(name, seen=()):
    """A control fragment of benches/ with its .include lines inlined."""
    path = BENCHES / name
    if not path.is_file():
        raise ShareError(f"{path}: no such fragment")
    if name in seen:
        raise ShareError(f"{name} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".include"]:
            if len(fields) != 2:
                raise ShareError(f"{name}: unparsed include {line!r}")
            lines += fragment(fields[1], (*seen, name)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def control(starts, step=STEP_PS, bound=None):
    """Control section of a share run: the probes of pair_setup.ctl and pair_probe.ctl, searched from starts.

    starts maps pos and neg to a (lower, upper) bracket in whole ps.
    """
    bound = BOUND_PS if bound is None else bound
    for side in waves.SIDES:
        lower, upper = starts[side]
        if not (lower == int(lower) and upper == int(upper) and 0 <= lower < upper):
            raise ShareError(f"start bracket {side} {lower} to {upper} ps is not whole ps with 0 <= lower < upper")
    lines = [
        ".control",
        "set num_threads=1",
        fragment("pair_setup.ctl"),
        f"set role = {ROLE}",
        f"let step_ps  = {step}",
        f"let bound_ps = {bound}",
        f"let pos_lo   = {int(starts['pos'][0])}",
        f"let pos_hi   = {int(starts['pos'][1])}",
        f"let neg_lo   = {int(starts['neg'][0])}",
        f"let neg_hi   = {int(starts['neg'][1])}",
        "let sep_ps   = 0",
        "let lo_ps    = 0",
        "let hi_ps    = 0",
        "let widen    = 0",
        "let closed   = 0",
        "shell rm -f brackets.txt",
        fragment("share_search.ctl"),
        "shell sh -c \"date +%s.%N >> clock.txt\"",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def with_control(deck, section):
    """The deck with its one .control block replaced."""
    found = re.findall(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", deck)
    if len(found) != 1:
        raise ShareError(f"the deck has {len(found)} .control blocks, 1 expected")
    if len(re.findall(r"(?m)^\.include cells\.spice$", deck)) != 1:
        raise ShareError("the deck does not include cells.spice exactly once")
    return deck.replace(found[0], section)


def run_deck(folder, userinit):
    """ngspice on run.sp in its folder, as signoff runs it; returns its CPU time in s."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(userinit), OMP_NUM_THREADS="1")
    log = Path(folder) / "run.log"
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ShareError("ngspice is not on the PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise ShareError(f"{folder}: ngspice exited {process.returncode}:\n{text[-2000:]}")
    failed = re.search(r"(?mi)^\s*error\b.*$", text)
    if failed:
        raise ShareError(f"{folder}: ngspice reported {failed.group(0).strip()!r}")
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_brackets(path, step=STEP_PS):
    """Final bracket (lowest silent above greatest firing) of each side, in whole ps."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path}: no such bracket record")
    found = {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        where = f"{path}:{count}"
        if len(fields) != 4 or fields[0] != ROLE or fields[1] not in waves.SIDES or fields[1] in found:
            raise ShareError(f"{where}: unparsed bracket {line.strip()!r}")
        try:
            lower, upper = (waves.number(field, where) for field in fields[2:])
        except waves.WaveError as error:
            raise ShareError(str(error)) from None
        if lower < 0:
            raise ShareError(f"{where}: {fields[1]} never fired, down to 0 ps")
        if upper < 0:
            raise ShareError(f"{where}: {fields[1]} still fired at the bound")
        if lower != int(lower) or upper != int(upper):
            raise ShareError(f"{where}: bracket {lower:g} to {upper:g} ps is not in whole ps")
        if not 0 < upper - lower <= step:
            raise ShareError(f"{where}: bracket {lower:g} to {upper:g} ps is not closed to {step} ps")
        found[fields[1]] = (int(lower), int(upper))
    missing = [side for side in waves.SIDES if side not in found]
    if missing:
        raise ShareError(f"{path}: no bracket for {', '.join(missing)}")
    return found


def read_run(folder, vdd, step=STEP_PS, keep_waves=False):
    """Both edges of one run in whole ps, held against its probe record, then against its waves."""
    folder = Path(folder)
    try:
        brackets = read_brackets(folder / "brackets.txt", step)
        probes = waves.read_probes(folder / "probes.txt")
        strange = sorted({probe.role for probe in probes} - {ROLE})
        if strange:
            raise ShareError(f"probes of role {', '.join(strange)}")
        for probe in probes:
            picoseconds = probe.separation * 1e3
            if abs(picoseconds - round(picoseconds)) > 1e-3:
                raise ShareError(f"probe {probe.index} at {probe.separation:g} ns is not in whole ps")
        edges = {}
        for side, sign in waves.SIDES.items():
            low, high = waves.bracket([probe for probe in probes if probe.separation * sign > 0], sign)
            if low is None or high is None:
                raise ShareError(f"{side}: the probes hold no firing and silent pair")
            if (round(low * 1e3), round(high * 1e3)) != brackets[side]:
                raise ShareError(f"{side}: the probes close at {low * 1e3:.0f} to {high * 1e3:.0f} ps, "
                                 f"the deck wrote {brackets[side][0]} to {brackets[side][1]} ps")
            edges[side] = brackets[side][1]
        for probe in probes:
            waves.check_probe(folder, probe, vdd)
    except (waves.WaveError, ShareError) as error:
        raise ShareError(f"{folder}: {error}") from None
    if not keep_waves:
        for path in folder.glob("wave_*.txt"):
            path.unlink()
    return edges, len(probes)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

Job = namedtuple("Job", "label instance device amount")


def nominal(out, corner):
    """signoff's nominal mc deck, its cells, its spiceinit folder and its 10 ps edges."""
    folder = Path(out) / "nominal"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/coincidence.toml", BENCH, "--corner", corner, "--schematic",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    run = folder / "spec" / BENCH / corner
    for path in (run / "run.sp", run / "cells.spice", folder / "spice" / ".spiceinit", run / "edges.txt"):
        if not path.is_file():
            raise ShareError(f"signoff left no {path}:\n{(done.stdout + done.stderr)[-2000:]}")
    if done.returncode != 0:
        raise ShareError(f"signoff failed:\n{(done.stdout + done.stderr).strip()[-2000:]}")
    try:
        edges = waves.read_edges(run / "edges.txt", ["mc"])
    except waves.WaveError as error:
        raise ShareError(str(error)) from None
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", (run / "run.sp").read_text())
    if not vdd:
        raise ShareError(f"{run / 'run.sp'}: no .param vdd line")
    return {
        "deck":     (run / "run.sp").read_text(),
        "cells":    (run / "cells.spice").read_text(),
        "userinit": folder / "spice",
        "edges":    {side: round(edges["mc", side] * 1e3) for side in waves.SIDES},
        "vdd":      float(vdd.group(1)),
    }


def simulate(folder, deck, cells, starts, base, keep_waves=False):
    """Both edges of one cells netlist in its own run folder, the probe count and the CPU time."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(with_control(deck, control(starts)))
    cpu = run_deck(folder, base["userinit"])
    edges, count = read_run(folder, base["vdd"], keep_waves=keep_waves)
    return edges, count, cpu


def around(edges, margin=MARGIN_PS):
    return {side: (max(edge - margin, 0), edge + margin) for side, edge in edges.items()}


def plan(cells, only=None, sign=1):
    """One job per device of each block instance, with its one-sigma shift."""
    vt_matching = sizing.kit_matching()
    mim_matching = kit_mim_matching()
    parsed = parse_netlist(cells)
    jobs, rows = [], {}
    wanted = None if only is None else set(only)
    for instance, cell in instances(parsed).items():
        if instance not in BLOCKS:
            raise ShareError(f"instance {instance} of {TOP} has no block name")
        for name, device in devices(parsed, cell).items():
            if device.kind == "cap_mim_m3_1" and mim_matching is None:
                continue
            if wanted is not None and (instance, name) not in wanted:
                continue
            amount = shift(device, vt_matching, mim_matching)
            jobs.append(Job(f"{instance}_{name}", instance, name, sign * amount))
            rows[instance, name] = (cell, device, amount)
    if wanted is not None:
        missing = wanted - set(rows)
        if missing:
            raise ShareError(f"no such device: {', '.join('.'.join(item) for item in sorted(missing))}")
    return jobs, rows, mim_matching


# ------------------------------------------------------------------------------
# Model and groups
# ------------------------------------------------------------------------------

def read_model(text):
    """The mm_ figures that python3 -m inilay.sizing prints."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals:
            raise ShareError(f"sizing output line {number}: unparsed {line!r}")
        if not name.startswith("mm_") or name == "mm_worst_r_device":
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise ShareError(f"sizing output line {number}: {value!r} is not a number") from None
    for name in ("mm_width_spread", "mm_centre_sigma_ps"):
        if name not in found:
            raise ShareError(f"sizing output has no {name}")
    return found


def model_share(model, rows):
    """The model's width share (%) and centre share (ps) of one copy of each row, summed by squares."""
    if not rows:
        return None
    width = centre = 0.0
    for label, copies in rows:
        keys = (f"mm_{label}_width_pct", f"mm_{label}_centre_ps")
        missing = [key for key in keys if key not in model]
        if missing:
            raise ShareError(f"sizing output has no {', '.join(missing)}")
        width += model[keys[0]] ** 2 / copies
        centre += model[keys[1]] ** 2 / copies
    return math.sqrt(width), math.sqrt(centre)


def group_of(instance, cell, device):
    if device.decoupling:
        return DECOUPLING
    table = {"bias_slice": BIAS_GROUPS, "pulse_gen": PULSE_GROUPS, "lif_neuron": NEURON_GROUPS}.get(cell)
    if table is None:
        return device.name
    for group, names in table.items():
        if device.name in names:
            return group
    if cell == "bias_slice":
        raise ShareError(f"{instance}.{device.name} is in no group of the bias slice")
    return REST


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def summarize(results, rows, nominal_edges, model):
    """Device rows, group rows and totals, with the model's shares beside them."""
    width = nominal_edges["pos"] + nominal_edges["neg"]
    devices_out = []
    for (instance, name), (cell, device, amount) in rows.items():
        edges = results[instance, name]
        d_pos = edges["pos"] - nominal_edges["pos"]
        d_neg = edges["neg"] - nominal_edges["neg"]
        devices_out.append({
            "instance":    instance,
            "device":      name,
            "group":       group_of(instance, cell, device),
            "kind":        "decap " + device.kind if device.decoupling else device.kind,
            "w_um":        device.w,
            "l_um":        device.l,
            "fingers":     len(device.fingers),
            "sigma_mv":    None if device.kind == "cap_mim_m3_1" else amount * 1e3,
            "sigma_c_pct": amount * 100 if device.kind == "cap_mim_m3_1" else None,
            "edge_pos_ps": edges["pos"],
            "edge_neg_ps": edges["neg"],
            "d_pos_ps":    d_pos,
            "d_neg_ps":    d_neg,
            "d_width_pct": (d_pos + d_neg) / width * 100,
            "d_centre_ps": (d_pos - d_neg) / 2,
            "model":       model_share(model, model_rows(model, instance, name)),
        })

    groups_out = []

    def add(instance, label, members):
        rows = [row for member in members for row in model_rows(model, instance, member["device"]) or []]
        groups_out.append({
            "instance":  instance,
            "group":     label,
            "devices":   len(members),
            "width_pct": rss(row["d_width_pct"] for row in members),
            "centre_ps": rss(row["d_centre_ps"] for row in members),
            "model":     model_share(model, rows),
        })

    def order(group):
        return (0, GROUP_ORDER.index(group)) if group in GROUP_ORDER and group != DECOUPLING else \
               (2, 0) if group == DECOUPLING else (1, 0)

    for instance in BLOCKS:
        members = [row for row in devices_out if row["instance"] == instance]
        if not members:
            continue
        for group in sorted(dict.fromkeys(row["group"] for row in members), key=order):
            inside = [row for row in members if row["group"] == group]
            add(instance, group, inside)
            for label, names in SUBGROUPS.get((instance, group), {}).items():
                part = [row for row in inside if row["device"] in names]
                if part:
                    add(instance, label, part)
        add(instance, "total", members)

    modelled = [row for row in devices_out if row["model"]]
    totals = {
        "width_spread":       rss(row["d_width_pct"] for row in devices_out) / 100,
        "centre_sigma_ps":    rss(row["d_centre_ps"] for row in devices_out),
        "modelled_devices":   len(modelled),
        "modelled_width":     rss(row["d_width_pct"] for row in modelled) / 100,
        "modelled_centre_ps": rss(row["d_centre_ps"] for row in modelled),
        "model_width_spread": model["mm_width_spread"],
        "model_centre_ps":    model["mm_centre_sigma_ps"],
    }
    return devices_out, groups_out, totals


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def fmt(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def sigma_text(row):
    if row["sigma_mv"] is not None:
        return f"{row['sigma_mv']:.2f} mV"
    return f"{row['sigma_c_pct']:.3f} % C"


def write_csv(path, command, nominal_edges, devices_out, groups_out, totals):
    header = ["row", "instance", "device", "group", "devices", "kind", "w_um", "l_um", "fingers", "sigma_mv",
              "sigma_c_pct", "edge_pos_ps", "edge_neg_ps", "d_edge_pos_ps", "d_edge_neg_ps", "d_width_pct",
              "d_centre_ps", "model_width_pct", "model_centre_ps"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        out = csv.DictWriter(handle, header, restval="")
        out.writeheader()
        out.writerow({"row": "nominal", "edge_pos_ps": nominal_edges["pos"], "edge_neg_ps": nominal_edges["neg"]})
        for row in devices_out:
            model = row["model"] or (None, None)
            out.writerow({
                "row": "device", "instance": row["instance"], "device": row["device"], "group": row["group"],
                "devices": 1, "kind": row["kind"], "w_um": f"{row['w_um']:g}", "l_um": f"{row['l_um']:g}",
                "fingers": row["fingers"], "sigma_mv": fmt(row["sigma_mv"], 3),
                "sigma_c_pct": fmt(row["sigma_c_pct"], 4), "edge_pos_ps": row["edge_pos_ps"],
                "edge_neg_ps": row["edge_neg_ps"], "d_edge_pos_ps": row["d_pos_ps"],
                "d_edge_neg_ps": row["d_neg_ps"], "d_width_pct": fmt(row["d_width_pct"], 4),
                "d_centre_ps": fmt(row["d_centre_ps"], 1), "model_width_pct": fmt(model[0], 4),
                "model_centre_ps": fmt(model[1], 2)})
        for row in groups_out:
            model = row["model"] or (None, None)
            out.writerow({
                "row": "group", "instance": row["instance"], "group": row["group"], "devices": row["devices"],
                "d_width_pct": fmt(row["width_pct"], 4), "d_centre_ps": fmt(row["centre_ps"], 1),
                "model_width_pct": fmt(model[0], 4), "model_centre_ps": fmt(model[1], 2)})
        for label, count, width, centre in (
                ("all devices", len(devices_out), totals["width_spread"], totals["centre_sigma_ps"]),
                ("devices the model has", totals["modelled_devices"], totals["modelled_width"],
                 totals["modelled_centre_ps"])):
            out.writerow({
                "row": "total", "group": label, "devices": count, "d_width_pct": fmt(width * 100, 4),
                "d_centre_ps": fmt(centre, 1),
                "model_width_pct": fmt(totals["model_width_spread"] * 100, 4),
                "model_centre_ps": fmt(totals["model_centre_ps"], 2)})


def rst_table(title, header, rows):
    """A simple table, one line a row, with numbers aligned right."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    numeric = [all(re.fullmatch(r"[-+0-9.]*", row[k]) for row in cells[1:]) for k in range(len(header))]

    def line(row):
        return "   " + "  ".join(cell.rjust(width) if right else cell.ljust(width)
                                 for cell, width, right in zip(row, widths, numeric)).rstrip()
    rule = "   " + "  ".join("=" * width for width in widths)
    return [f".. table:: {title}", "", rule, line(cells[0]), rule, *map(line, cells[1:]), rule, ""]


def write_rst(path, command, corner, nominal_edges, devices_out, groups_out, totals, mim_matching, cpu, sign=1):
    width = nominal_edges["pos"] + nominal_edges["neg"]
    direction = "rises" if sign > 0 else "falls"
    title = "Simulated mismatch shares of the kernel"
    capacitors = (f"A MiM capacitor's value {direction} by its one-sigma share of the kit's cap_mim_m3_1 "
                  f"mismatch (sw_mm_cmim {mim_matching:g} per um of side)." if mim_matching else
                  "The kit's cap_mim_m3_1 draws no mismatch, so the capacitors are not shifted.")
    lines = [
        f".. generated by {command}",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Method",
        "========",
        "",
        f"Each device of each block instance is shifted alone by its one-sigma Pelgrom offset at {corner} on "
        "the schematic, and both kernel edges are found again to 1 ps. A MOS device is shifted by a source in "
        f"series with the gate of each finger, so that its threshold magnitude {direction} by "
        f"sigma_vt / sqrt(fingers). {capacitors} A decoupling device is a MOS whose drain, source and bulk "
        "are one net.",
        "",
        f"The nominal edges are {nominal_edges['pos']} ps with A leading and {nominal_edges['neg']} ps with B "
        f"leading, a width of {width} ps. An edge is the first silent separation, so each change is known to "
        "1 ps, about 0.05 % of the width, and a centre share below 1 ps is not resolved. A width share is "
        "the change of edge_pos plus edge_neg over the nominal width, and a centre share is half the change "
        "of edge_pos less edge_neg.",
        "",
        "The sizing model's shares stand beside the simulated ones where the model has the device. The "
        "model sums a synapse or pulse generator device over both copies, so its figure is divided by "
        "sqrt(2) for one instance. It has every mirror and replica of the bias slice but the refractory "
        "line's, and of the pulse generator only the ramp current source, capacitor and trip inverter.",
        "",
        f"The ngspice runs took {cpu:.0f} s of CPU time.",
        "",
        "2 Groups",
        "========",
        "",
        "The table below gives the root-sum-square of each group's devices, as a width share in % of the "
        "nominal width and a centre share in ps.",
        "",
    ]
    rows = []
    for row in groups_out:
        model = row["model"] or (None, None)
        rows.append([BLOCKS[row["instance"]], row["group"], row["devices"], fmt(row["width_pct"], 3),
                     fmt(row["centre_ps"], 1), fmt(model[0], 3), fmt(model[1], 2)])
    rows.append(["detector", "all devices", len(devices_out), fmt(totals["width_spread"] * 100, 3),
                 fmt(totals["centre_sigma_ps"], 1), fmt(totals["model_width_spread"] * 100, 3),
                 fmt(totals["model_centre_ps"], 2)])
    rows.append(["detector", "devices the model has", totals["modelled_devices"],
                 fmt(totals["modelled_width"] * 100, 3), fmt(totals["modelled_centre_ps"], 1), "", ""])
    lines += rst_table("Group shares", ["Block", "Group", "Devices", "Width %", "Centre ps", "Model width %",
                                        "Model centre ps"], rows)

    lines += ["3 Devices", "=========", "",
              "The table below gives each device's shift and the change of its edges, of the width relative "
              "to the nominal width and of the centre.", ""]
    rows = []
    for row in devices_out:
        model = row["model"] or (None, None)
        rows.append([row["instance"], row["device"], row["kind"], f"{row['w_um']:g} / {row['l_um']:g}",
                     row["fingers"], sigma_text(row), row["d_pos_ps"], row["d_neg_ps"],
                     fmt(row["d_width_pct"], 3), fmt(row["d_centre_ps"], 1), fmt(model[0], 3),
                     fmt(model[1], 2)])
    lines += rst_table("Device shares", ["Instance", "Device", "Kind", "W / L um", "Fingers", "Sigma",
                                         "d edge_pos ps", "d edge_neg ps", "d width %", "d centre ps",
                                         "Model width %", "Model centre ps"], rows)
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 -m inilay.shares " + " ".join(shlex.quote(word) for word in args.argv)
    if args.command:
        command = f"{args.command} ({command})"
    start = time.time()

    # the model alongside the simulations
    sizing_run = subprocess.Popen([sys.executable, "-m", "inilay.sizing"], cwd=ROOT, text=True,
                                  env=dict(os.environ, PYTHONPATH=str(ROOT)),
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE)

    base = nominal(out, args.corner)
    reference, count, cpu = simulate(out / "runs" / "nominal", base["deck"], base["cells"],
                                     around(base["edges"], 12), base, args.keep_waves)
    print(f"nominal            edges {reference['pos']} and {reference['neg']} ps ({count} probes)", flush=True)

    jobs, rows, mim_matching = plan(base["cells"], args.only, args.sign)

    def one(job):
        cells = patch(base["cells"], job.instance, job.device, job.amount)
        edges, count, seconds = simulate(out / "runs" / job.label, base["deck"], cells,
                                         around(reference, args.margin), base, args.keep_waves)
        unit = "%" if rows[job.instance, job.device][1].kind == "cap_mim_m3_1" else "mV"
        scale = 100 if unit == "%" else 1e3
        print(f"{job.label:<18} {job.amount * scale:+8.3f} {unit:<2}  {edges['pos'] - reference['pos']:+5d} "
              f"{edges['neg'] - reference['neg']:+5d} ps ({count} probes)", flush=True)
        return (job.instance, job.device), edges, seconds

    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(one, jobs))
    results = {key: edges for key, edges, _ in done}
    cpu += sum(seconds for *_, seconds in done)

    stdout, stderr = sizing_run.communicate()
    if sizing_run.returncode != 0:
        raise ShareError(f"python3 -m inilay.sizing failed:\n{stderr[-2000:]}")
    (out / "sizing.txt").write_text(stdout)
    model = read_model(stdout)

    devices_out, groups_out, totals = summarize(results, rows, reference, model)
    if args.csv:
        write_csv(args.csv, command, reference, devices_out, groups_out, totals)
    if args.table:
        write_rst(args.table, command, args.corner, reference, devices_out, groups_out, totals, mim_matching, cpu,
                  args.sign)
    print(f"width_spread = {totals['width_spread']:.4f} (model {totals['model_width_spread']:.4f})")
    print(f"centre_sigma_ps = {totals['centre_sigma_ps']:.1f} (model {totals['model_centre_ps']:.2f})")
    print(f"ngspice_cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - start:.0f}")


def device_list(text):
    found = []
    for item in text.split(","):
        instance, dot, name = item.strip().partition(".")
        if not dot or not instance or not name:
            raise argparse.ArgumentTypeError(f"{item!r}: expected INSTANCE.DEVICE")
        found.append((instance, name))
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m inilay.shares")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/shares")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--margin", type=int, default=MARGIN_PS, help="half width of the start bracket in ps")
    parser.add_argument("--sign", type=int, choices=(1, -1), default=1, help="-1 lowers every |V_T| instead")
    parser.add_argument("--only", type=device_list, help="INSTANCE.DEVICE,... instead of every device")
    parser.add_argument("--csv")
    parser.add_argument("--table")
    parser.add_argument("--command", help="the command named in the tables' header line")
    parser.add_argument("--keep-waves", action="store_true")
    args = parser.parse_args(argv)
    args.argv = list(argv)
    if args.command:
        index = args.argv.index("--command") if "--command" in args.argv else None
        args.argv = args.argv[:index] + args.argv[index + 2:] if index is not None else \
            [word for word in args.argv if not word.startswith("--command=")]
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    if args.margin < 1:
        parser.error("--margin must be at least 1 ps")
    try:
        run(args)
    except (ShareError, sizing.SizingError) as error:
        sys.exit(f"shares: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

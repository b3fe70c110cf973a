# ==============================================================================
# inilay/sizing.py   hand sizing of the coincidence detector
# ==============================================================================

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from inilay.blocks import bias_slice, dpi_synapse, lif_neuron, pulse_gen
from inilay import rules, waves
from inilay.rules import is_number

# ------------------------------------------------------------------------------
# Conditions and working point
# ------------------------------------------------------------------------------

CORNER = "tt"
VDD    = 1.8
TEMP   = 27.0
U_T    = 8.617333e-5 * (TEMP + 273.15)

WORKING = {
    "i_w":    10.5e-6,
    "i_tau":  12e-6,
    "i_leak": 8e-6,
    "t_p":    0.15e-9,
}
I_RFR = 8e-6

EDGE_LIMITS = (0.5e-9, 4e-9)
EDGE_TOL    = 1e-12
SCALE_TOL   = 1e-3
SCALE_RANGE = (0.2, 2.5)
SEP_MAX     = 10e-9
T_FIRST     = 2e-9
T_TAIL      = 8e-9
STEP_PULSE  = 5e-12
T_SLEW      = 30e-12
STEP_IDLE   = 20e-12
SENSE_STEP  = 1.1
VT_STEP     = 2e-3

# MiM per area and edge growth, from the kit's cap_mim_m3_1 card
# (sw_cap_mim_ca, sw_cap_mim_dw in parameters_cap_nom.spice).
MIM_CA = 2e-15
MIM_DW = 0.15

# ------------------------------------------------------------------------------
# Fitted devices
# ------------------------------------------------------------------------------

# EKV constants at tt, 27 C, each device as drawn (its fingers in parallel,
# so w/l is the whole device's) over its bias range in the cell tables;
# node capacitances in F at the CAP_BIAS levels. Re-fit both with
# `python3 -m inilay.sizing --fit` (ngspice DC and AC) and paste here.
EKV = {
    "Mpre":  dict(i_sq=1.5511e-07, vt0=0.7480, n=2.3450, sigma=+0.0924, lam=+0.8613),  # rms ln error 0.168
    "Mtau":  dict(i_sq=2.8066e-07, vt0=0.5359, n=1.0784, sigma=+0.0066, lam=-0.0105),  # rms ln error 0.024
    "Mcn":   dict(i_sq=3.4610e-07, vt0=0.6941, n=1.4507, sigma=+0.0361, lam=+0.2021),  # rms ln error 0.112
    "Mcp":   dict(i_sq=1.7126e-07, vt0=0.7516, n=2.3270, sigma=+0.0966, lam=+0.6798),  # rms ln error 0.166
    "Mhys":  dict(i_sq=1.3790e-07, vt0=0.6806, n=2.3248, sigma=+0.0125, lam=+1.0576),  # rms ln error 0.160
    "Mdn":   dict(i_sq=3.4081e-07, vt0=0.6908, n=1.4217, sigma=+0.0428, lam=+0.0394),  # rms ln error 0.144
    "Mdp":   dict(i_sq=1.6678e-07, vt0=0.7368, n=2.2986, sigma=+0.0992, lam=+0.5651),  # rms ln error 0.168
    "Msyn":  dict(i_sq=2.2970e-07, vt0=0.6345, n=1.1929, sigma=+0.0546, lam=+0.0098),  # rms ln error 0.313
    "Mw":    dict(i_sq=2.9878e-07, vt0=0.5402, n=1.1186, sigma=+0.0069, lam=+0.0238),  # rms ln error 0.031
    "Mleak": dict(i_sq=1.3525e-07, vt0=0.8861, n=1.4388, sigma=-0.0138, lam=+0.3205),  # rms ln error 0.044
    "Mi1n":  dict(i_sq=1.4190e-06, vt0=0.6776, n=1.4079, sigma=-0.0266, lam=-0.5000),  # rms ln error 0.007
    "Mi1p":  dict(i_sq=4.0221e-07, vt0=0.6786, n=1.6001, sigma=-0.0554, lam=-0.3302),  # rms ln error 0.009
    "Mtn":   dict(i_sq=3.4610e-07, vt0=0.6941, n=1.4507, sigma=+0.0361, lam=+0.2021),  # rms ln error 0.112
    "Mtp":   dict(i_sq=1.7126e-07, vt0=0.7516, n=2.3270, sigma=+0.0966, lam=+0.6798),  # rms ln error 0.166
}

NODE_CAPS = {
    "syn": {"Mpre": 1.321e-15, "Mtau": 8.566e-16, "Mcn": 1.245e-15, "Mcp": 2.157e-15},
    "son": {"Mcn": 3.860e-16, "Mcp": 3.757e-16, "Mhys": 9.130e-17, "Mdn": 1.245e-15, "Mdp": 1.625e-15},
    "sw": {"Mhys": 4.336e-16, "Mdn": 3.860e-16, "Mdp": 2.816e-16, "Msyn": 1.541e-15},
    "x": {"Msyn": 7.757e-16, "Mw": 1.205e-15},
    "mem": {"Mleak": 1.447e-15, "Mi1n": 2.990e-15, "Mi1p": 3.545e-15, "Mfb": 3.661e-16, "Mrst": 5.013e-16, "2xMsyn": 1.465e-15},
    "ramp": {"Mpw": 1.723e-16, "Mpv": 1.723e-16, "Mc1": 1.712e-16, "Mtn": 1.023e-15, "Mtp": 2.643e-15},
}

# Two nodes swing through a region where a large device changes its
# capacitance: the limiter's drain x, where Mw leaves triode, and mem near
# the supply, where Mleak is in triode and its gate couples half its
# channel. Each takes a table of its device capacitance over its levels.
LEVELS = {
    "x":   [0.02, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.3],
    "mem": [0.6, 0.8, 1.0, 1.2, 1.4, 1.5, 1.6, 1.7, 1.8],
}
# Mpre's gate to drain capacitance, through which the pulse edges kick syn
KICK = 3.361e-15

TABLES = {
    "x": [3.477e-14, 3.002e-14, 2.019e-14, 9.157e-15, 3.278e-15, 2.337e-15, 1.980e-15, 1.842e-15],
    "mem": [9.874e-15, 1.021e-14, 1.031e-14, 1.019e-14, 1.148e-14, 1.557e-14, 2.141e-14, 2.563e-14, 2.820e-14],
}

# ------------------------------------------------------------------------------
# Cell facts
# ------------------------------------------------------------------------------

CELLS = {"dpi_synapse": dpi_synapse, "lif_neuron": lif_neuron, "pulse_gen": pulse_gen}
OWNER = {
    "Mpre":  "dpi_synapse",
    "Mtau":  "dpi_synapse",
    "Mcn":   "dpi_synapse",
    "Mcp":   "dpi_synapse",
    "Mhys":  "dpi_synapse",
    "Mdn":   "dpi_synapse",
    "Mdp":   "dpi_synapse",
    "Msyn":  "dpi_synapse",
    "Mw":    "dpi_synapse",
    "Mleak": "lif_neuron",
    "Mi1n":  "lif_neuron",
    "Mi1p":  "lif_neuron",
    "Mtn":   "pulse_gen",
    "Mtp":   "pulse_gen",
}

# where each modelled device sits: one per synapse, once in the neuron and
# once in each pulse generator; the bias slice is read from its block
SYNAPSE_DEVICES = ["Mpre", "Mtau", "Mcn", "Mcp", "Mhys", "Mdn", "Mdp", "Msyn", "Mw"]
NEURON_DEVICES  = ["Mleak", "Mi1n", "Mi1p"]
TRIP_DEVICES    = ["Mtn", "Mtp"]
NODES           = ["syn", "son", "sw", "x", "mem"]
CAP_NODES       = [*NODES, "ramp"]

# the MiM on each timing node
TIMING_MIM = {
    "syn":  ("dpi_synapse", "Csyn"),
    "ramp": ("pulse_gen",   "Cp"),
    "mem":  ("lif_neuron",  "Cmem"),
}


class SizingError(ValueError):
    pass


def device(cell, name):
    for row in CELLS[cell].DEVICES:
        if row[0] == name:
            return row
    raise SizingError(f"no device {name} in {cell}")


def geometry(cell, name):
    _, kind, _, w, l = device(cell, name)
    return kind, w, l


def fingers(cell, name):
    """Finger count and finger width of a device as its block draws it."""
    w = device(cell, name)[3]
    count = getattr(CELLS[cell], "FINGERS", {}).get(name, 1)
    if not (isinstance(count, int) and not isinstance(count, bool) and count >= 1):
        raise SizingError(f"{cell}.{name}: finger count {count!r} is not a whole number")
    return count, round(w / count, 3)


def instances(label, nets, cell, name):
    """Kit instances of a device as drawn, one a finger, as the block netlists it."""
    kind, _, l = geometry(cell, name)
    count, width = fingers(cell, name)
    labels = [label] if count == 1 else [f"{label}_{k + 1}" for k in range(count)]
    return [f"{item} {' '.join(nets)} sky130_fd_pr__{kind} w={width:g} l={l:g}" for item in labels]


def bias_diode(label, net, cell, name, total):
    """Bias diode of a device: one of its fingers at its current over the finger count."""
    kind, _, l = geometry(cell, name)
    count, width = fingers(cell, name)
    rail = "vdd" if kind.startswith("pfet") else "0"
    source = f"{net:<5} 0   " if kind.startswith("pfet") else f"vdd   {net:<5}"
    return [f"xb{label:<4}{net:<5} {net:<5} {rail:<4} {rail:<4} sky130_fd_pr__{kind} w={width:g} l={l:g}",
            f"i{label:<5}{source} {total / count:.6e}"]


def mim_cap(w, l):
    """Kit MiM: area term plus the edge growth of both sides."""
    if not (is_number(w) and is_number(l) and w > 0 and l > 0):
        raise SizingError(f"MiM {w!r} x {l!r} um is not a plate")
    return MIM_CA * (w * l + MIM_DW * (w + l) + MIM_DW ** 2)


def node_cap(node, caps=None):
    caps = NODE_CAPS if caps is None else caps
    if node not in caps or not caps[node]:
        raise SizingError(f"no fitted capacitances for node {node}; run --fit")
    if node in TIMING_MIM:
        total = mim_cap(*device(*TIMING_MIM[node])[3:])
    else:
        total = 0.0
    for label, value in caps[node].items():
        if not (is_number(value) and value >= 0):
            raise SizingError(f"capacitance {node}.{label} = {value!r} is not a positive number")
        total += value
    return total


# ------------------------------------------------------------------------------
# EKV currents
# ------------------------------------------------------------------------------

def _softplus_sq(x):
    s = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
    return s * s


def _ekv(kind, ratio, p, vg, vs, vd, vb, softplus_sq, absolute, shift=0.0):
    if kind.startswith("pfet"):
        vg, vs, vd = vb - vg, vb - vs, vb - vd
    else:
        vg, vs, vd = vg - vb, vs - vb, vd - vb
    vds = vd - vs
    vp = (vg - p["vt0"] - shift + p["sigma"] * absolute(vds)) / p["n"]
    forward = softplus_sq((vp - vs) / (2 * U_T))
    reverse = softplus_sq((vp - vd) / (2 * U_T))
    return p["i_sq"] * ratio * (forward - reverse) * (1 + p["lam"] * absolute(vds))


def current(name, vg, vs, vd, vb, params=None, shift=0.0):
    """Channel current, drain to source for nfet and source to drain for pfet.

    shift raises the magnitude of the threshold, so a positive shift weakens
    either kind of device.
    """
    kind, w, l = geometry(OWNER[name], name)
    return _ekv(kind, w / l, (params or EKV)[name], vg, vs, vd, vb, _softplus_sq, abs, shift)


def finger_current(kind, w, l, params, vg, vs, vd, vb, shift=0.0):
    """Channel current of one finger of w / l, with the constants of a fitted size."""
    return _ekv(kind, w / l, params, vg, vs, vd, vb, _softplus_sq, abs, shift)


def current_array(kind, ratio, params, vg, vs, vd, vb):
    return _ekv(kind, ratio, params, vg, vs, vd, vb, lambda x: np.logaddexp(0, x) ** 2, np.abs)


# ------------------------------------------------------------------------------
# Pelgrom
# ------------------------------------------------------------------------------

def kit_matching(path=None):
    """Threshold matching constants of nfet_01v8 and pfet_01v8 in V um."""
    path = path or os.path.join(kit_root(), "libs.tech", "combined", "continuous",
                                "models_global.spice")
    if not os.path.isfile(path):
        raise SizingError(f"{path}: no kit matching file")
    found = {}
    for line in open(path):
        for kind in ("nfet_01v8", "pfet_01v8"):
            key = f"sw_mm_vth0_sky130_fd_pr__{kind}"
            fields = line.replace("+", " ").replace("=", " ").split()
            if fields[:1] == [key]:
                try:
                    found[kind] = float(fields[1]) if kind not in found else found[kind]
                except (IndexError, ValueError):
                    raise SizingError(f"{path}: unparsed matching line {line.strip()!r}") from None
    for kind in ("nfet_01v8", "pfet_01v8"):
        if not (kind in found and found[kind] > 0):
            raise SizingError(f"{path}: no threshold matching constant for {kind}")
    return found


def kit_mim_matching(path=None):
    """Relative area matching constant of cap_mim_m3_1 in um."""
    path = path or os.path.join(kit_root(), "libs.tech", "combined", "continuous",
                                "models_global.spice")
    if not os.path.isfile(path):
        raise SizingError(f"{path}: no kit matching file")
    found = []
    for line in open(path):
        fields = line.replace("+", " ").replace("=", " ").split()
        if fields[:1] == ["sw_mm_cmim"]:
            try:
                found.append(float(fields[1]))
            except (IndexError, ValueError):
                raise SizingError(f"{path}: unparsed matching line {line.strip()!r}") from None
    if len(found) != 1 or not found[0] > 0:
        raise SizingError(f"{path}: {len(found)} MiM matching constants sw_mm_cmim, one positive expected")
    return found[0]


def sigma_vt(kind, w, l, matching):
    """One device's threshold sigma, with the kit's small-geometry factors.

    The nfet_01v8 card scales its mismatch term by three geometry factors
    (its delvto line); the pfet_01v8 card adds the term unscaled.
    """
    if not (is_number(w) and is_number(l) and w > 0 and l > 0):
        raise SizingError(f"{kind} {w!r} / {l!r} um has no area")
    base = matching[kind] / math.sqrt(w * l)
    if kind == "nfet_01v8":
        return base * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return base


# ------------------------------------------------------------------------------
# Detector model
# ------------------------------------------------------------------------------

REQUIRED = ("i_w", "i_tau", "i_leak", "t_p")


class Detector:
    """Two synapses and the membrane, integrated in time.

    shifts maps (site, device) to a threshold shift in V, where site is
    "a", "b", "neuron" or "bias"; widths maps a synapse device to a width
    factor in both synapses, and pulses a synapse to a pulse width factor.
    extra maps a node to a capacitance in F added to it, such as the
    excess of an extracted node over the model's.
    """

    def __init__(self, point=None, params=None, caps=None, shifts=None, widths=None, pulses=None,
                 extra=None):
        point = dict(WORKING if point is None else point)
        for key in REQUIRED:
            if key not in point:
                raise SizingError(f"working point lacks {key}")
            value = point[key]
            if not (is_number(value) and value > 0):
                raise SizingError(f"working point {key} = {value!r} is not a positive number")
        self.point  = point
        self.params = EKV if params is None else params
        self.shifts = dict(shifts or {})
        self.widths = dict(widths or {})
        self.pulses = dict(pulses or {})
        self.caps   = {node: node_cap(node, caps) for node in NODES}
        self.extra  = dict(extra or {})
        for node, value in self.extra.items():
            if node not in NODES:
                raise SizingError(f"capacitance added to {node!r}, which is no modelled node")
            if not is_number(value):
                raise SizingError(f"capacitance added to {node} = {value!r} is not a number")
            self.caps[node] += value
            if self.caps[node] <= 0:
                raise SizingError(f"node {node} holds {self.caps[node]:g} F with {value:g} F added")
        for node, levels in LEVELS.items():
            table = TABLES.get(node, [])
            if len(table) != len(levels) or not all(is_number(c) and c > 0 for c in table):
                raise SizingError(f"no capacitance table for node {node}; run --fit")
        self.c_mim_mem = mim_cap(*device("lif_neuron", "Cmem")[3:])
        self.c_syn  = self.caps["syn"]
        self.c_mem  = self.caps["mem"]

        for name in OWNER:
            if name not in self.params:
                raise SizingError(f"no EKV constants for {name}; run --fit")

        # replica biases; one finger at I/N has the whole device's current density
        def replica(name, vb, target, low, high):
            return brentq(lambda v: self.i(name, "bias", v, vb, v, vb) - target, low, high)
        self.v_w    = replica("Mw", 0.0, point["i_w"], 0.0, VDD)
        self.v_tau  = replica("Mtau", 0.0, point["i_tau"], 0.0, VDD)
        self.v_leak = brentq(lambda v: self.i("Mleak", "bias", v, VDD, v, VDD) - point["i_leak"],
                             0.0, VDD)

        # trip points
        self.v_trip = brentq(lambda v: self.i("Mi1n", "neuron", v, 0, v, 0)
                             - self.i("Mi1p", "neuron", v, VDD, v, VDD), 0.2, VDD - 0.2)
        self.v_switch = brentq(lambda v: self.i("Mcn", "a", v, 0, v, 0)
                               - self.i("Mcp", "a", v, VDD, v, VDD), 0.2, VDD - 0.2)

        # rest: syn discharged, the stretcher off, mem held up by the leak
        self.mem_rest = brentq(lambda m: self.i_leak(m) - 2 * self.i("Msyn", "a", 0.0, 0.0, m, 0.0),
                               self.v_trip, VDD)
        self.q_th = self.charge(self.v_trip, self.mem_rest)

    def i(self, name, site, vg, vs, vd, vb):
        shift = self.shifts.get((site, name), 0.0)
        scale = self.widths.get(name, 1.0) if site in ("a", "b") else 1.0
        return scale * current(name, vg, vs, vd, vb, self.params, shift)

    def node_slopes(self, into, x):
        caps = [self.caps["syn"], self.caps["son"], self.caps["sw"], self.cap_at("x", x)]
        return [current / cap for current, cap in zip(into, caps)]

    def cap_at(self, node, v):
        table = float(np.interp(v, LEVELS[node], TABLES[node]))
        return table + (self.c_mim_mem if node == "mem" else 0.0) + self.extra.get(node, 0.0)

    def charge(self, low, high):
        """Charge that moves mem from low to high."""
        grid = np.linspace(low, high, 201)
        return float(np.trapezoid([self.cap_at("mem", v) for v in grid], grid))

    def i_leak(self, m):
        return self.i("Mleak", "neuron", self.v_leak, VDD, m, VDD)

    def synapse(self, site, y, gate, mem):
        """Node currents of one synapse, and the current it sinks from mem.

        gate is pre_n and its slope; the slope couples into syn through Mpre.
        """
        syn, son, sw, x = y
        i = self.i
        into_syn = (i("Mpre", site, gate[0], VDD, syn, VDD) - i("Mtau", site, self.v_tau, 0.0, syn, 0.0)
                    + KICK * gate[1])
        into_son = (i("Mcp", site, syn, VDD, son, VDD) + i("Mhys", site, sw, VDD, son, VDD)
                    - i("Mcn", site, syn, 0.0, son, 0.0))
        into_sw = i("Mdp", site, son, VDD, sw, VDD) - i("Mdn", site, son, 0.0, sw, 0.0)
        post = i("Msyn", site, sw, x, mem, 0.0)
        into_x = post - i("Mw", site, self.v_w, 0.0, x, 0.0)
        return [into_syn, into_son, into_sw, into_x], post

    # --------------------------------------------------------------- waveforms

    def run(self, starts, t_end=None, stop_at_trip=False):
        """Pulse synapse k at starts[k] (None for idle).

        Returns t, the node voltages (syn, son, sw, x of A, then of B, then
        mem), the current A sinks from mem, and whether mem tripped.
        """
        widths = [self.point["t_p"] * self.pulses.get(site, 1.0) for site in ("a", "b")]
        active = [t for t in starts if t is not None]
        t_end = (max(active) if active else 0) + T_TAIL if t_end is None else t_end
        corners = [t for s, w in zip(starts, widths) if s is not None
                   for t in (s, s + T_SLEW, s + w, s + w + T_SLEW)]
        edges = sorted({0.0, t_end, *corners})
        edges = [t for t in edges if t <= t_end]

        def gate(k, t):
            """pre_n of synapse k and its slope, the bench's 30 ps ramps."""
            s, w = starts[k], widths[k]
            if s is None or t < s or t >= s + w + T_SLEW:
                return VDD, 0.0
            if t < s + T_SLEW:
                return VDD * (1 - (t - s) / T_SLEW), -VDD / T_SLEW
            if t < s + w:
                return 0.0, 0.0
            return VDD * (t - s - w) / T_SLEW, VDD / T_SLEW

        def slopes(t, y, on):
            mem = y[8]
            into_a, post_a = self.synapse("a", y[0:4], gate(0, t), mem)
            into_b, post_b = self.synapse("b", y[4:8], gate(1, t), mem)
            into_mem = self.i_leak(mem) - post_a - post_b
            return (self.node_slopes(into_a, y[3]) + self.node_slopes(into_b, y[7])
                    + [into_mem / self.cap_at("mem", mem)])

        def trip(t, y, on):
            return y[8] - self.v_trip
        trip.terminal  = True
        trip.direction = -1

        y = list(self.rest_state())
        tripped = False
        ts, ys = [np.array([0.0])], [np.array(y)[:, None]]
        for t0, t1 in zip(edges[:-1], edges[1:]):
            mid = 0.5 * (t0 + t1)
            on = [s is not None and s <= mid < s + w + T_SLEW for s, w in zip(starts, widths)]
            step = min(STEP_PULSE if any(on) or t1 - t0 < 4e-9 else STEP_IDLE, t1 - t0)
            sol = solve_ivp(slopes, (t0, t1), y, method="LSODA", args=(on,), rtol=1e-6,
                            atol=1e-8, max_step=step, events=trip if stop_at_trip else None)
            if not sol.success:
                raise SizingError(f"integration failed: {sol.message}")
            ts.append(sol.t[1:])
            ys.append(sol.y[:, 1:])
            y = sol.y[:, -1]
            if sol.status == 1:
                tripped = True
                break
        t = np.concatenate(ts)
        y = np.concatenate(ys, axis=1)
        post_a = np.array([self.i("Msyn", "a", sw, x, m, 0.0) for sw, x, m in zip(y[2], y[3], y[8])])
        tripped = tripped or bool(y[8].min() <= self.v_trip)
        return t, y, post_a, tripped

    def rest_state(self):
        """Node voltages at rest, by settling an idle run of both synapses."""
        if not hasattr(self, "_rest"):
            low = [0.0, VDD, 0.0, 0.0]
            y0 = low + low + [self.mem_rest]

            def slopes(t, y):
                into_a, post_a = self.synapse("a", y[0:4], (VDD, 0.0), y[8])
                into_b, post_b = self.synapse("b", y[4:8], (VDD, 0.0), y[8])
                return (self.node_slopes(into_a, y[3]) + self.node_slopes(into_b, y[7])
                        + [(self.i_leak(y[8]) - post_a - post_b) / self.cap_at("mem", y[8])])
            sol = solve_ivp(slopes, (0, 5e-9), y0, method="LSODA", rtol=1e-6, atol=1e-8)
            if not sol.success:
                raise SizingError(f"rest integration failed: {sol.message}")
            self._rest = sol.y[:, -1]
        return self._rest

    def starts(self, separation=0.0, single=False):
        """Pulse times, A leading for a positive separation."""
        if single:
            return [T_FIRST, None]
        if separation >= 0:
            return [T_FIRST, T_FIRST + separation]
        return [T_FIRST - separation, T_FIRST]

    def fires(self, separation=0.0, single=False):
        return self.run(self.starts(separation, single), stop_at_trip=True)[3]

    def peak(self, separation=0.0, single=False):
        """Membrane excursion in units of Q_th, with the regenerative loop open."""
        mem = self.run(self.starts(separation, single))[1][8]
        return self.charge(mem.min(), self.mem_rest) / self.q_th

    def edge(self, sign=+1, tol=EDGE_TOL):
        if not self.fires(0.0):
            return 0.0
        if self.fires(single=True):
            return math.inf
        return edge_search(lambda s: self.fires(sign * s), 0.0, SEP_MAX, tol)

    # --------------------------------------------------------------- figures

    def single_spike(self):
        """Charge one spike delivers, and how long its current lasts."""
        t, y, post_a, _ = self.run([T_FIRST, None], t_end=T_FIRST + T_TAIL)
        excess = post_a - post_a[0]
        q1 = np.trapezoid(excess, t)
        return q1, on_time(t, excess, self.point["i_w"])

    def leak_rate(self):
        """Net restoring current at the trip point, in Q_th per ns."""
        net = self.i_leak(self.v_trip) - 2 * self.i("Msyn", "a", 0.0, 0.0, self.v_trip, 0.0)
        return net * 1e-9 / self.q_th


def on_time(t, current, i_w):
    """First rise to last fall of the synaptic current through half the weight current.

    The start is not taken at half the peak, because the switch-on spike
    that charges the limiter's drain is several times the weight current.
    """
    spans = waves.spans(t, current, i_w / 2)
    if not spans:
        raise SizingError(f"synaptic current never reaches {i_w / 2 * 1e6:g} uA")
    return spans[-1][1] - spans[0][0]


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def edge_search(fires, lo, hi, tol):
    """First value past the firing threshold, within tol; fires(lo) and not fires(hi)."""
    if not fires(lo):
        raise SizingError(f"no firing at the lower bound {lo:g}")
    if fires(hi):
        raise SizingError(f"still firing at the upper bound {hi:g}")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if fires(mid):
            lo = mid
        else:
            hi = mid
    return hi


def scale_search(ok, lo, hi, tol=SCALE_TOL):
    """Scale where ok(scale) changes, by bisection in log scale."""
    a, b = ok(lo), ok(hi)
    if a == b:
        raise SizingError(f"no change between scales {lo:g} and {hi:g}")
    while math.log(hi / lo) > tol:
        mid = math.sqrt(lo * hi)
        if ok(mid) == a:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def window(lower, upper):
    """Tightest ends: the highest lower bound and the lowest upper bound."""
    for label, value in {**lower, **upper}.items():
        if not is_number(value):
            raise SizingError(f"window bound {label} = {value!r} is not a number")
    low = max(lower.items(), key=lambda item: item[1])
    high = min(upper.items(), key=lambda item: item[1])
    if low[1] >= high[1]:
        raise SizingError(f"empty window: {low[0]} {low[1]:g} above {high[0]} {high[1]:g}")
    return low, high


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def scaled(point, **factors):
    out = dict(point)
    for key, factor in factors.items():
        out[key] = point[key] * factor
    return out


def report(point=None, block=None):
    point = dict(WORKING if point is None else point)
    detector = Detector(point)
    q1, on = detector.single_spike()
    r = q1 / detector.q_th
    edge = detector.edge()
    lines = {
        "c_syn_fF":          detector.c_syn * 1e15,
        "c_mem_fF":          detector.c_mem * 1e15,
        "v_switch":          detector.v_switch,
        "v_trip":            detector.v_trip,
        "v_rest_mem":        detector.mem_rest,
        "q_th_fC":           detector.q_th * 1e15,
        "q1_fC":             q1 * 1e15,
        "r":                 r,
        "t_p_ns":            point["t_p"] * 1e9,
        "on_time_ns":        on * 1e9,
        "ramp_ns":           ramp_time(detector) * 1e9,
        "leak_qth_per_ns":   detector.leak_rate(),
        "pair_peak_qth":     detector.peak(0.0),
        "single_peak_qth":   detector.peak(single=True),
        "edge_ns":           edge * 1e9,
    }
    lines["start_share"] = 1 - lines["ramp_ns"] * point["i_w"] * 1e-9 / q1

    # window of r, by scaling the weight current
    def fires_at(separation, single=False):
        return lambda k: Detector(scaled(point, i_w=k)).fires(separation, single)

    def r_at(k):
        other = Detector(scaled(point, i_w=k))
        return other.single_spike()[0] / other.q_th

    lower = {
        "edge_0p5ns":   scale_search(fires_at(EDGE_LIMITS[0]), *SCALE_RANGE),
        "pair_stops":   scale_search(fires_at(0.0), *SCALE_RANGE),
    }
    upper = {
        "edge_4ns":     scale_search(fires_at(EDGE_LIMITS[1]), *SCALE_RANGE),
        "single_fires": scale_search(fires_at(0.0, single=True), *SCALE_RANGE),
    }
    (low_name, low_k), (high_name, high_k) = window(lower, upper)
    lines.update({
        "window_r_low":      r_at(low_k),
        "window_low_by":     low_name,
        "window_r_high":     r_at(high_k),
        "window_high_by":    high_name,
        "window_iw_low_uA":  low_k * point["i_w"] * 1e6,
        "window_iw_high_uA": high_k * point["i_w"] * 1e6,
    })

    # sensitivities of the edge
    step = SENSE_STEP
    for label, key in (("r", "i_w"), ("leak", "i_leak"), ("i_tau", "i_tau")):
        up = Detector(scaled(point, **{key: step}))
        down = Detector(scaled(point, **{key: 1 / step}))
        if label == "r":
            d_x = math.log((up.single_spike()[0] / up.q_th) / (down.single_spike()[0] / down.q_th))
        elif label == "leak":
            d_x = math.log(up.leak_rate() / down.leak_rate())
        else:
            d_x = 2 * math.log(step)
        edges = (up.edge(), down.edge())
        if not all(0 < e < math.inf for e in edges):
            lines[f"dln_edge_dln_{label}"] = f"undefined (edge {edges[0]:g} s and {edges[1]:g} s at +-10 %)"
            continue
        lines[f"dln_edge_dln_{label}"] = math.log(edges[0] / edges[1]) / d_x

    # M_tau twice as wide in both synapses
    doubled = Detector(point, widths={"Mtau": 2.0})
    lines["tau_doubled_pair_fires"] = int(doubled.fires(0.0))
    lines["tau_doubled_edge_ns"] = doubled.edge() * 1e9
    lines.update(matching_report(point, detector, edge, lines["dln_edge_dln_r"], block))
    return lines


# ------------------------------------------------------------------------------
# Bias slice
# ------------------------------------------------------------------------------

# the benches' iref
I_REF = 1e-6

# EKV constants of one finger of each mirror size that the bias slice draws
# or drew (ee9a125), and of the ramp source; refit with --fit.
FINGER_EKV = {
    ("nfet_01v8", 0.5, 2.0): dict(i_sq=2.6707e-07, vt0=0.5508, n=1.0220, sigma=+0.0107, lam=-0.0106),  # rms ln error 0.036
    ("nfet_01v8", 1.0, 4.0): dict(i_sq=2.8924e-07, vt0=0.5450, n=1.0453, sigma=+0.0054, lam=-0.0227),  # rms ln error 0.028
    ("pfet_01v8", 0.5, 0.5): dict(i_sq=1.2160e-07, vt0=0.8366, n=1.4266, sigma=-0.0056, lam=+0.2186),  # rms ln error 0.046
    ("pfet_01v8", 0.5, 2.0): dict(i_sq=1.2504e-07, vt0=0.8930, n=1.2697, sigma=-0.0043, lam=+0.0753),  # rms ln error 0.020
    ("pfet_01v8", 1.0, 4.0): dict(i_sq=1.2149e-07, vt0=0.9337, n=1.2801, sigma=-0.0030, lam=+0.0491),  # rms ln error 0.017
    ("pfet_01v8", 1.5, 6.0): dict(i_sq=1.2007e-07, vt0=0.9640, n=1.2596, sigma=-0.0023, lam=+0.0362),  # rms ln error 0.014
}

# The vtau pair at vtau = VDD/2: d ln I_A / d ln I_tail for the tail on each
# source, and I_A over the sa tail. The triode link Mg1, Mg2 passes a small
# part of one tail's change to the other side.
PAIR = {"sa": 0.8879, "sb": 0.1268, "share": 0.9864}

# d ln t_p / d ln (C V_sw / I_p), the share of the pulse width set by the ramp;
# the rest is the delay of the set and output gates. Refit with --fit.
RAMP_SHARE = 0.633

# Master diodes and their mirror outputs, found by net: iref feeds pm (the
# weight line's pfet master), the leak, refractory and ramp lines and the
# two tails of the vtau pair, whose A side feeds tp (the tau line's master).
# The ramp line vp has its outputs in the pulse generators.
MASTERS    = ("iref", "pm", "tp", "vp")
PAIR_TAILS = ("sa", "sb")
PAIR_DRAIN = "tp"
PAIR_NETS  = ("sa", "sb", "sg", "vref", "tp")
LINES      = {"vw": "i_w", "gtau": "i_tau", "vleak": "i_leak", "ramp": "i_p"}
REPLICA_OF = {"vw": "Mw", "gtau": "Mtau", "vleak": "Mleak"}
# the refractory line sets no charge
OFF_PATH   = ("vrfr",)
RAMP       = ("pulse_gen", "Mps")

BiasDevice = namedtuple("BiasDevice", "name kind nets w l count")


def bias_devices(block=None):
    """The bias slice's MOS devices by name, as its block draws them, without decoupling."""
    block = bias_slice if block is None else block
    table = getattr(block, "DEVICES", None)
    if not isinstance(table, (list, tuple)) or not table:
        raise SizingError(f"bias slice {getattr(block, '__name__', block)!r} has no device table")
    counts = getattr(block, "FINGERS", {})
    found, names = {}, set()
    for row in table:
        if not (isinstance(row, (list, tuple)) and len(row) == 5):
            raise SizingError(f"bias slice row {row!r} is not (name, kind, nets, w, l)")
        name, kind, nets, w, l = row
        if name in names:
            raise SizingError(f"bias slice {name} is listed twice")
        names.add(name)
        if kind == "cap_mim_m3_1":
            continue
        if kind not in ("nfet_01v8", "pfet_01v8"):
            raise SizingError(f"bias slice {name}: unknown kind {kind!r}")
        if not (isinstance(nets, (list, tuple)) and len(nets) == 4 and all(isinstance(n, str) for n in nets)):
            raise SizingError(f"bias slice {name}: nets {nets!r} are not drain, gate, source and bulk")
        if not (is_number(w) and is_number(l) and w > 0 and l > 0):
            raise SizingError(f"bias slice {name}: {w!r} / {l!r} um is not a device")
        count = counts.get(name, 1)
        if not (isinstance(count, int) and not isinstance(count, bool) and count >= 1):
            raise SizingError(f"bias slice {name}: finger count {count!r} is not a whole number")
        # end dummies have gate, source and bulk on the rail and carry no current
        if nets[0] != nets[2] and not nets[1] == nets[2] == nets[3]:
            found[name] = BiasDevice(name, kind, tuple(nets), round(w / count, 3), l, count)
    stray = sorted(set(counts) - names)
    if stray:
        raise SizingError(f"bias slice fingers name {', '.join(stray)}, which the device table lacks")
    return found


def load_block(path):
    """A bias slice block module read from a file, such as an earlier commit's."""
    if not os.path.isfile(path):
        raise SizingError(f"{path}: no block file")
    spec = importlib.util.spec_from_file_location(f"bias_slice_at_{abs(hash(os.path.abspath(path)))}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise SizingError(f"{path}: {type(error).__name__}: {error}") from None
    return module


def finger_params(kind, w, l, params=None):
    params = FINGER_EKV if params is None else params
    key = (kind, w, l)
    if key not in params:
        raise SizingError(f"no EKV constants for a {kind} finger of {w:g} / {l:g} um; run --fit")
    return params[key]


class BiasSlice:
    """Mirrors and replicas of the bias slice at the currents that iref sets.

    gain holds each mirror device's gm / I at its own current, and line_gains
    a device's d ln I of every line per volt of threshold rise.
    """

    def __init__(self, block=None, i_ref=I_REF, params=None, pair=None):
        if not (is_number(i_ref) and i_ref > 0):
            raise SizingError(f"iref {i_ref!r} is not a positive number")
        self.devices = bias_devices(block)
        self.params = FINGER_EKV if params is None else params
        self.pair = PAIR if pair is None else pair
        for net in PAIR_TAILS:
            if not is_number(self.pair.get(net)):
                raise SizingError(f"no pair gain for the tail at {net}; run --fit")
        if not (is_number(self.pair.get("share")) and self.pair["share"] > 0):
            raise SizingError("no share of the vtau pair; run --fit")

        self.masters, self.outputs, self.replicas = {}, {}, {}
        for device in self.devices.values():
            drain, gate = device.nets[:2]
            if gate in MASTERS and drain == gate:
                if gate in self.masters:
                    raise SizingError(f"bias slice: {gate} has two diodes, {self.masters[gate].name} and {device.name}")
                self.masters[gate] = device
            elif gate in MASTERS:
                self.outputs.setdefault(gate, []).append(device)
            elif gate in REPLICA_OF:
                self.replicas.setdefault(gate, []).append(device)
        kind, _, l = geometry(*RAMP)
        count, width = fingers(*RAMP)
        self.ramp = BiasDevice(RAMP[1], kind, ("ramp", "vp", "vdd", "vdd"), width, l, count)
        self.outputs.setdefault("vp", []).append(self.ramp)
        for outputs in self.outputs.values():
            outputs.sort(key=lambda d: d.name)

        self.current, self.gain, self.rise = {}, {}, {}
        self._solve("iref", i_ref)
        unfed = sorted(net for net in self.masters if self.masters[net].name not in self.current)
        if unfed:
            raise SizingError(f"bias slice: no mirror feeds {', '.join(unfed)}")

    # --------------------------------------------------------------- currents

    def _rail(self, device):
        return VDD if device.kind.startswith("pfet") else 0.0

    def _gate(self, device, u):
        return self._rail(device) + (-u if device.kind.startswith("pfet") else u)

    def finger(self, device, u, shift=0.0):
        """One finger's current with its gate and drain u from its rail."""
        rail = self._rail(device)
        v = self._gate(device, u)
        return finger_current(device.kind, device.w, device.l,
                              finger_params(device.kind, device.w, device.l, self.params),
                              v, rail, v, rail, shift)

    def diode(self, device, total, shift=0.0):
        """Gate of a diode device carrying total, as its distance from the rail."""
        return brentq(lambda u: device.count * self.finger(device, u, shift) - total, 0.0, VDD, xtol=1e-12)

    def _solve(self, net, total):
        if net not in self.masters:
            raise SizingError(f"bias slice: no diode sets {net}")
        master = self.masters[net]
        if master.name in self.current:
            raise SizingError(f"bias slice: {net} is fed twice, or through a loop")
        u = self.diode(master, total)
        self.current[master.name] = total
        self.gain[master.name] = self._gm(master, u)
        rise = self.diode(master, total, VT_STEP) - self.diode(master, total, -VT_STEP)
        self.rise[master.name] = rise / (2 * VT_STEP)
        for device in self.outputs.get(net, []):
            if device.kind != master.kind:
                raise SizingError(f"bias slice: {device.name} and its master {master.name} differ in kind")
            self.current[device.name] = device.count * self.finger(device, u)
            self.gain[device.name] = self._gm(device, u)
        for drain in sorted({d.nets[0] for d in self.outputs.get(net, [])}):
            if drain in self.masters:
                self._solve(drain, self.node(drain))
            elif drain == PAIR_TAILS[0]:
                self._solve(PAIR_DRAIN, self.pair["share"] * self.node(drain))

    def _gm(self, device, u):
        up = self.finger(device, u, -VT_STEP)
        down = self.finger(device, u, VT_STEP)
        return math.log(up / down) / (2 * VT_STEP)

    def node(self, net):
        """Current that the mirror outputs drive into net."""
        return sum(self.current[d.name] for outputs in self.outputs.values() for d in outputs if d.nets[0] == net)

    # --------------------------------------------------------------- gains

    def transfer(self, net):
        """d ln of each line's current per d ln of the current into net."""
        if net in LINES:
            return {LINES[net]: 1.0}
        if net in OFF_PATH:
            return {}
        if net in PAIR_TAILS:
            return {line: self.pair[net] * value for line, value in self.transfer(PAIR_DRAIN).items()}
        if net in self.masters:
            master = self.masters[net]
            total = {}
            for device in self.outputs.get(net, []):
                for line, value in self.output_transfer(device).items():
                    total[line] = total.get(line, 0.0) + value * self.gain[device.name] / self.gain[master.name]
            return total
        raise SizingError(f"bias slice: net {net} leads to no bias line")

    def output_transfer(self, device):
        drain = device.nets[0]
        share = self.current[device.name] / self.node(drain)
        return {line: share * value for line, value in self.transfer(drain).items()}

    def role(self, name):
        if name not in self.devices:
            raise SizingError(f"no device {name!r} in the bias slice")
        device = self.devices[name]
        if self.masters.get(device.nets[1]) is device:
            return "master"
        if device in self.outputs.get(device.nets[1], []):
            return "output"
        if device.nets[1] in self.replicas:
            return "replica"
        return "other"

    def line_gains(self, name):
        """d ln I of each line per volt of threshold rise on one mirror device."""
        role = self.role(name)
        device = self.devices[name]
        if role == "output":
            return {line: -self.gain[name] * value for line, value in self.output_transfer(device).items()}
        if role == "master":
            total = {}
            for output in self.outputs.get(device.nets[1], []):
                for line, value in self.output_transfer(output).items():
                    total[line] = total.get(line, 0.0) + self.rise[name] * self.gain[output.name] * value
            return total
        raise SizingError(f"bias slice {name} is no mirror device")

    def mirrors(self):
        """Names of the mirror devices that move a line on the charge path."""
        names = [name for name in self.devices if self.role(name) in ("master", "output")]
        return [name for name in names if any(abs(v) > 0 for v in self.line_gains(name).values())]

    # --------------------------------------------------------------- replicas

    def stack(self, line):
        """Levels of a line's replica from the line down to the rail."""
        devices = self.replicas.get(line, [])
        if not devices:
            raise SizingError(f"bias slice: no replica on {line}")
        by_drain = {}
        for device in devices:
            if device.nets[0] in by_drain:
                raise SizingError(f"bias slice: {by_drain[device.nets[0]].name} and {device.name} "
                                  f"of the {line} replica share a drain")
            by_drain[device.nets[0]] = device
        levels, net = [], line
        while net in by_drain:
            levels.append(by_drain.pop(net))
            net = levels[-1].nets[2]
        rail = "vdd" if levels and levels[0].kind.startswith("pfet") else "vss"
        if by_drain or net != rail or len({d.kind for d in levels}) != 1:
            raise SizingError(f"bias slice: the {line} replica is not one chain of "
                              f"{', '.join(d.name for d in devices)} from {line} to {rail}")
        return levels

    def stack_gate(self, levels, params, total, shifts):
        """Gate of a series replica carrying total, as its distance from the rail."""
        ordered = list(zip(levels, shifts))[::-1]
        first = levels[0]
        rail = self._rail(first)

        def volt(u):
            return self._gate(first, u)

        def level_current(device, u_gate, u_source, u_drain, shift):
            return device.count * finger_current(device.kind, device.w, device.l, params,
                                                 volt(u_gate), volt(u_source), volt(u_drain), rail, shift)

        def excess(u_gate):
            # drains from the rail up; the top one must sit at the gate
            u_source = 0.0
            for device, shift in ordered:
                top = 2 * VDD
                if level_current(device, u_gate, u_source, top, shift) < total:
                    return top - u_gate
                u_source = brentq(lambda x: level_current(device, u_gate, u_source, x, shift) - total,
                                  u_source, top, xtol=1e-13)
            return u_source - u_gate

        return brentq(excess, 1e-3, VDD, xtol=1e-12)

    def replica_rows(self, matching):
        """Each replica device with the device it copies, its sigma and its weight in the line's level."""
        rows = []
        for line, name in REPLICA_OF.items():
            levels = self.stack(line)
            if levels[0].kind != geometry(OWNER[name], name)[0]:
                raise SizingError(f"bias slice: the {line} replica is {levels[0].kind}, its {name} is not")
            params = EKV[name]
            total = self.node(line)
            weights = []
            for k in range(len(levels)):
                up = [VT_STEP if j == k else 0.0 for j in range(len(levels))]
                down = [-v for v in up]
                weights.append((self.stack_gate(levels, params, total, up)
                                - self.stack_gate(levels, params, total, down)) / (2 * VT_STEP))
            for device, weight in zip(levels, weights):
                sigma = sigma_vt(device.kind, device.w, device.l, matching) / math.sqrt(device.count)
                rows.append((device.name, name, sigma, weight))
        return rows

    def sigma(self, name, matching):
        device = self.ramp if name == self.ramp.name else self.devices.get(name)
        if device is None:
            raise SizingError(f"no device {name!r} in the bias slice")
        return sigma_vt(device.kind, device.w, device.l, matching) / math.sqrt(device.count)


def line_factors(gains, shift):
    """Working point factors for the line gains of a threshold rise of shift V.

    The pulse width goes as the inverse of the ramp current, over the share
    of it that the ramp sets.
    """
    factors = {}
    for line, gain in gains.items():
        if line == "i_p":
            factors["t_p"] = math.exp(-ramp_share() * gain * shift)
        elif line in WORKING:
            factors[line] = math.exp(gain * shift)
        else:
            raise SizingError(f"unknown bias line {line!r}")
    return factors


def ramp_share():
    if not (is_number(RAMP_SHARE) and 0 < RAMP_SHARE <= 1):
        raise SizingError(f"ramp share {RAMP_SHARE!r} is not in (0, 1]; run --fit")
    return RAMP_SHARE


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

TARGETS = {
    "r_share":        0.015,
    "width_spread":   0.10,
    "centre_sigma_s": 75e-12,
}
PULSE_STEP = 0.01


def matched_devices():
    """Every (site, device) of the synapses and the neuron on the charge path.

    Each comes with its kind, finger width, length and finger count.
    """
    rows = []
    for site, names in (("a", SYNAPSE_DEVICES), ("neuron", NEURON_DEVICES)):
        for name in names:
            kind, _, l = geometry(OWNER[name], name)
            count, width = fingers(OWNER[name], name)
            rows.append((site, name, kind, width, l, count))
    return rows


def edge_peaks(detector, edge):
    """Open-loop peaks at both nominal edges, for a linear edge estimate."""
    return detector.peak(edge), detector.peak(-edge)


class Shares:
    """Changes of r, the kernel width and its centre, linear about the nominal edges."""

    def __init__(self, point=None, detector=None, edge=None):
        self.point = dict(WORKING if point is None else point)
        detector = Detector(self.point) if detector is None else detector
        self.edge = detector.edge() if edge is None else edge
        if not 0 < self.edge < math.inf:
            raise SizingError(f"no kernel edge to share ({self.edge:g} s)")
        self.base = edge_peaks(detector, self.edge)
        step = 20e-12
        # peak falls as the separation grows; the slope is the same for both signs
        self.slope = (detector.peak(self.edge + step) - detector.peak(self.edge - step)) / (2 * step)
        if not self.slope < 0:
            raise SizingError(f"peak does not fall with separation at the edge (slope {self.slope:g} per s)")
        self.r0 = detector.single_spike()[0] / detector.q_th

    def of(self, shifts=None, pulses=None, factors=None, scale=1.0):
        """d r / r, d width / width and d centre in s, times scale."""
        other = Detector(scaled(self.point, **(factors or {})), shifts=shifts, pulses=pulses)
        pos, neg = edge_peaks(other, self.edge)
        d_pos = -(pos - self.base[0]) / self.slope * scale
        d_neg = -(neg - self.base[1]) / self.slope * scale
        d_r = (other.single_spike()[0] / other.q_th - self.r0) / self.r0 * scale
        return d_r, (d_pos + d_neg) / (2 * self.edge), (d_pos - d_neg) / 2


def mirror_row(shares, slice_, name, sigma):
    """Budget row of one bias mirror device at a threshold sigma in V."""
    if not (is_number(sigma) and sigma >= 0):
        raise SizingError(f"{name}: sigma {sigma!r} is not a number of volts")
    factors = line_factors(slice_.line_gains(name), VT_STEP)
    return (f"{name}_bias", 1, sigma, *shares.of(factors=factors, scale=sigma / VT_STEP))


def trip_level(shifts=None):
    """Switching level of the pulse generator's trip inverter."""
    shifts = shifts or {}
    n, p = TRIP_DEVICES
    return brentq(lambda v: current(n, v, 0.0, v, 0.0, shift=shifts.get(n, 0.0))
                  - current(p, v, VDD, v, VDD, shift=shifts.get(p, 0.0)), 0.2, VDD - 0.2)


def pulse_rows(slice_, matching, mim):
    """Each pulse generator device on its width, with its sigma and d ln t_p per unit of it.

    The ramp runs from ground to the switching level, so the pulse width
    goes as C_p V_sw / I_p over the ramp share. C_p is taken as the whole
    ramp node, which makes its row an upper bound.
    """
    share = ramp_share()
    rows = []
    sigma = slice_.sigma(RAMP[1], matching)
    rows.append((f"{RAMP[1]}_pulse_gen", sigma, sigma, share * slice_.gain[RAMP[1]]))
    level = trip_level()
    for name in TRIP_DEVICES:
        kind, _, l = geometry(OWNER[name], name)
        count, width = fingers(OWNER[name], name)
        sigma = sigma_vt(kind, width, l, matching) / math.sqrt(count)
        slope = (trip_level({name: VT_STEP}) - trip_level({name: -VT_STEP})) / (2 * VT_STEP)
        rows.append((f"{name}_pulse_gen", sigma, sigma, share * slope / level))
    w, l = device("pulse_gen", "Cp")[3:]
    spread = mim / math.sqrt(w * l) * MIM_CA * w * l / mim_cap(w, l)
    rows.append(("Cp_pulse_gen", None, spread, share))
    return rows


def matching_rows(shares, block=None, matching=None, mim=None):
    """Budget rows of every modelled device, each with its group."""
    matching = kit_matching() if matching is None else matching
    mim = kit_mim_matching() if mim is None else mim
    rows = []

    # synapse and neuron; each finger is its own draw, with the kit's small-geometry factors at its width
    for site, name, kind, w, l, count in matched_devices():
        sigma = sigma_vt(kind, w, l, matching) / math.sqrt(count)
        group = "synapse" if site == "a" else site
        row = (f"{name}_{group}", 2 if site == "a" else 1, sigma,
               *shares.of(shifts={(site, name): VT_STEP}, scale=sigma / VT_STEP))
        rows.append((group, row))

    # bias replicas, each level as a shift of the one-finger replica
    slice_ = BiasSlice(block)
    for name, owner, sigma, weight in slice_.replica_rows(matching):
        row = (f"{name}_bias", 1, sigma, *shares.of(shifts={("bias", owner): VT_STEP},
                                                    scale=weight * sigma / VT_STEP))
        rows.append(("bias_replicas", row))

    # bias mirrors, through the lines they set; the diode that the ramp sources mirror is vp's replica
    for name in slice_.mirrors():
        gate = slice_.devices[name].nets[1]
        group = "bias_replicas" if slice_.ramp in slice_.outputs.get(gate, []) else "bias_mirrors"
        rows.append((group, mirror_row(shares, slice_, name, slice_.sigma(name, matching))))

    # pulse generators, one at a time
    for label, sigma, amount, per_unit in pulse_rows(slice_, matching, mim):
        row = (label, 2, sigma, *shares.of(pulses={"a": math.exp(PULSE_STEP)},
                                           scale=amount * per_unit / PULSE_STEP))
        rows.append(("pulse_gen", row))
    return rows


def group_spreads(rows):
    """Root-sum-square width share of each group, both copies of a per-synapse row counted."""
    found = {}
    for group, (_, count, _, _, d_width, _) in rows:
        found[group] = found.get(group, 0.0) + count * d_width ** 2
    return {f"mm_group_{group}_width_pct": math.sqrt(value) * 100 for group, value in found.items()}


def matching_report(point, detector, edge, sensitivity, block=None):
    """Each device's one-sigma share of r, of the width spread and of the centre."""
    rows = matching_rows(Shares(point, detector, edge), block)
    lines = budget([row for _, row in rows], sensitivity)
    lines.update(group_spreads(rows))
    return lines


def budget(rows, sensitivity):
    """Sum one-sigma shares against the targets.

    Each row is (label, count, sigma_vt, d_r, d_width, d_centre), with count
    the number of independent copies (two for a per-synapse device). The
    leak and the trip point move the edges without moving r, so each row is
    also held to the r that would move the edges as far.
    """
    if not (is_number(sensitivity) and sensitivity > 0):
        raise SizingError(f"edge sensitivity to r {sensitivity!r} is not a positive number")
    if not rows:
        raise SizingError("no device to sum")
    lines = {}
    width_sq = centre_sq = 0.0
    worst = None
    for label, count, sigma, d_r, d_width, d_centre in rows:
        for value in (d_r, d_width, d_centre):
            if not is_number(value):
                raise SizingError(f"{label}: share {value!r} is not a number")
        if sigma is not None:
            lines[f"mm_{label}_sigma_vt_mV"] = sigma * 1e3
        lines[f"mm_{label}_r_pct"] = abs(d_r) * 100
        lines[f"mm_{label}_width_pct"] = math.sqrt(count) * abs(d_width) * 100
        lines[f"mm_{label}_centre_ps"] = math.sqrt(count) * abs(d_centre) * 1e12
        width_sq += count * d_width ** 2
        centre_sq += count * d_centre ** 2
        as_r = max(abs(d_r), abs(d_width) / sensitivity)
        lines[f"mm_{label}_r_equivalent_pct"] = as_r * 100
        if sigma is not None and (worst is None or as_r > worst[1]):
            worst = (label, as_r)
    if worst is None:
        raise SizingError("no device row, only stated shares")

    lines["mm_worst_r_device"] = worst[0]
    lines["mm_worst_r_pct"] = worst[1] * 100
    lines["mm_width_spread"] = math.sqrt(width_sq)
    lines["mm_centre_sigma_ps"] = math.sqrt(centre_sq) * 1e12
    lines["mm_meets_r_share"] = int(worst[1] <= TARGETS["r_share"])
    lines["mm_meets_width_spread"] = int(math.sqrt(width_sq) <= TARGETS["width_spread"])
    lines["mm_meets_centre_sigma"] = int(math.sqrt(centre_sq) <= TARGETS["centre_sigma_s"])
    return lines


# ------------------------------------------------------------------------------
# Synapse alone at the corners
# ------------------------------------------------------------------------------

# process, supply and temperature of the CI corners; the MiM and resistor
# corners are left typical, because C_syn and C_mem move together
CORNERS = {
    "tt":      ("tt", 1.80,  27.0),
    "ss_hot":  ("ss", 1.60, 125.0),
    "ff_cold": ("ff", 1.95, -40.0),
}
CORNER_START  = 2e-9
CORNER_STOP   = 12e-9
CORNER_LEVELS = 14

# Probe mem at 100 MHz, near the time scale of a spike. At 1 MHz the
# one-finger vleak diode is softer than its decoupling, so mem's coupling
# through Mleak's gate comes back six times over through the mirror and
# Q_th reads 30 % high; on the ns scale the decoupling holds vleak.
CORNER_PROBE  = 100e6


def corner_deck(corner, point=None):
    """The synapse alone, its post held at two thirds of the supply, with trip replicas.

    A second membrane, the open-loop neuron with two idle synapses, is held
    by a source whose AC current gives mem's capacitance over its swing.
    """
    point = dict(WORKING if point is None else point)
    process, vdd, temp = CORNERS[corner]
    open_neuron = [line for line in lif_neuron.schematic().splitlines()
                   if line.split()[0] not in ("XMfb", "XMfe", "XMrst")]
    open_neuron = "\n".join(open_neuron).replace(".subckt lif_neuron ", ".subckt lif_neuron_open ").replace(
        ".ends lif_neuron", ".ends lif_neuron_open")
    levels = corner_levels(vdd)
    sweep = [f"alter vm dc = {level:.4f}\nac lin 1 {CORNER_PROBE:g} {CORNER_PROBE:g}\n"
             f"let c_mem{k} = -imag(i(vm))/(2*pi*{CORNER_PROBE:g})\nprint c_mem{k}\ndestroy"
             for k, level in enumerate(levels)]
    replicas = []
    for label, cell, n_name, p_name in (("s", "dpi_synapse", "Mcn", "Mcp"),
                                        ("t", "lif_neuron", "Mi1n", "Mi1p")):
        replicas += instances(f"xn{label}", [f"o{label}", "in", "0", "0"], cell, n_name)
        replicas += instances(f"xp{label}", [f"o{label}", "in", "vdd", "vdd"], cell, p_name)
    t_p, slew = point["t_p"], T_SLEW
    pulse = (f"0 {vdd} {CORNER_START:.6e} {vdd} {CORNER_START + slew:.6e} 0 "
             f"{CORNER_START + t_p:.6e} 0 {CORNER_START + t_p + slew:.6e} {vdd}")
    lines = [
        f"* synapse corner check {corner}",
        f".lib {kit_lib()} {process}",
        f".temp {temp:g}",
        dpi_synapse.schematic(),
        open_neuron,
        f"vdd   vdd  0 {vdd}",
        *bias_diode("w", "vw", "dpi_synapse", "Mw", point["i_w"]),
        "cdw   vw    0    300f",
        *bias_diode("t", "vtau", "dpi_synapse", "Mtau", point["i_tau"]),
        "cdt   vtau  0    300f",
        f"va    pa   0    pwl({pulse})",
        "xa    pa   post vw vtau vdd 0 dpi_synapse",
        f"vpost post 0    {2 * vdd / 3:.4f}",
        "vin   in   0    0.9",
        *replicas,
        *bias_diode("l", "vleak", "lif_neuron", "Mleak", point["i_leak"]),
        "cdl   vleak vdd  300f",
        *bias_diode("f", "vrfr", "lif_neuron", "Mrfp", I_RFR),
        f"vm    mem  0    {vdd} ac 1",
        "xma   vdd  mem  vw vtau vdd 0 dpi_synapse",
        "xmb   vdd  mem  vw vtau vdd 0 dpi_synapse",
        "xn    mem  out  0 vleak vrfr vdd 0 lif_neuron_open",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 2p {CORNER_STOP:.6e} 0 5p",
        "wrdata {work}/corner.txt v(xa.syn) i(vpost)",
        "dc vin 0.2 1.6 1m",
        "meas dc v_switch when v(os)=v(in)",
        "meas dc v_trip when v(ot)=v(in)",
        *sweep,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def corner_levels(vdd):
    return list(np.linspace(0.5, vdd, CORNER_LEVELS))


def corner_figures(corner, point=None):
    """Charge, ramp, start share and r of the synapse alone at one corner."""
    point = dict(WORKING if point is None else point)
    vdd = CORNERS[corner][1]
    stdout, data = ngspice(corner_deck(corner, point), ["corner.txt"])
    levels = corner_levels(vdd)
    found = measures(stdout, ["v_switch", "v_trip", *[f"c_mem{k}" for k in range(len(levels))]])
    table = data["corner.txt"]
    if table.ndim != 2 or table.shape[1] != 3:
        raise SizingError(f"corner {corner}: wave table has shape {table.shape}")
    t, syn, current = table[:, 0], table[:, 1], -table[:, 2]
    excess = current - current[np.searchsorted(t, CORNER_START) - 1]
    q1 = float(np.trapezoid(excess, t))
    end = CORNER_START + point["t_p"] + T_SLEW
    after = t >= end
    below = np.nonzero(syn[after] < found["v_switch"])[0]
    if below.size == 0:
        raise SizingError(f"corner {corner}: syn never falls to {found['v_switch']:.3f} V")
    ramp = float(t[after][below[0]] - end)
    c_mem = [found[f"c_mem{k}"] for k in range(len(levels))]
    if not all(c > 0 for c in c_mem):
        raise SizingError(f"corner {corner}: mem capacitance {c_mem} is not positive")
    grid = np.linspace(found["v_trip"], vdd, 201)
    q_th = float(np.trapezoid(np.interp(grid, levels, c_mem), grid))
    return {
        "v_switch":    found["v_switch"],
        "v_trip":      found["v_trip"],
        "syn_top":     float(syn.max()),
        "q_th_fC":     q_th * 1e15,
        "q1_fC":       q1 * 1e15,
        "ramp_ns":     ramp * 1e9,
        "on_time_ns":  on_time(t, excess, point["i_w"]) * 1e9,
        "start_share": 1 - point["i_w"] * ramp / q1,
        "r":           q1 / q_th,
    }


def corner_report(point=None):
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda c: corner_figures(c, point), CORNERS)))
    lines = {}
    for corner, figures in runs.items():
        for name, value in figures.items():
            lines[f"{corner}_{name}"] = value
    for corner in CORNERS:
        lines[f"{corner}_r_move_pct"] = (runs[corner]["r"] / runs["tt"]["r"] - 1) * 100
    return lines


def ramp_time(detector):
    """Time the timing node takes from the end of the pulse down to the switching level."""
    t, y, _, _ = detector.run([T_FIRST, None], t_end=T_FIRST + T_TAIL)
    end = T_FIRST + detector.point["t_p"]
    after = t >= end
    below = np.nonzero(y[0][after] < detector.v_switch)[0]
    if below.size == 0:
        raise SizingError("timing node never falls to the switching level")
    return t[after][below[0]] - end


# ------------------------------------------------------------------------------
# MiM of the timing nodes after extraction
# ------------------------------------------------------------------------------

MIM_KIT  = rules.DEVICES["cap_mim_m3_1"]
MIM_GRID = rules.rule("x.1b")

MimSize = namedtuple("MimSize", "net cell old side wiring devices mim need target total share reached")


def mim_square(farads):
    """Side in um of the square MiM nearest to farads, on the grid and inside the kit's sizes."""
    if not is_number(farads):
        raise SizingError(f"MiM of {farads!r} F is not a number")
    low, high = (round(side / MIM_GRID) for side in (MIM_KIT.w_min, MIM_KIT.w_max))
    exact = (math.sqrt(farads / MIM_CA) - MIM_DW) / MIM_GRID if farads > 0 else 0.0
    steps = {min(high, max(low, step)) for step in (math.floor(exact), math.ceil(exact))}
    best = min(steps, key=lambda k: (abs(mim_cap(k * MIM_GRID, k * MIM_GRID) - farads), k))
    return round(best * MIM_GRID, 3)


def attofarads(value):
    return round(value * 1e18)


def size_mim(net, wiring, devices, target=None):
    """Square MiM that brings an extracted timing node to the total of the working point.

    The target is the schematic's MiM with the model's devices. It counts as
    reached when the MiM it leaves lies between the kit's smallest and
    largest plate, to the aF; otherwise the side is the nearer of the two.
    """
    if net not in TIMING_MIM:
        raise SizingError(f"{net!r} is no timing node, which is one of {', '.join(TIMING_MIM)}")
    cell, name = TIMING_MIM[net]
    old = tuple(device(cell, name)[3:])
    target = node_cap(net) if target is None else target
    for label, value in (("wiring", wiring), ("device", devices), ("target", target)):
        if not (is_number(value) and value >= 0):
            raise SizingError(f"{net}: {label} capacitance {value!r} is not a figure")
    if target <= 0:
        raise SizingError(f"{net}: no working point capacitance")

    need = target - wiring - devices
    side = mim_square(need)
    mim = mim_cap(side, side)
    total = wiring + devices + mim
    smallest, largest = (mim_cap(edge, edge) for edge in (MIM_KIT.w_min, MIM_KIT.w_max))
    reached = attofarads(smallest) <= attofarads(need) <= attofarads(largest)
    return MimSize(net, cell, old, side, wiring, devices, mim, need, target, total, wiring / total, reached)


def pulse_factor(ratio):
    """Pulse width over the working point's, for a ramp node of ratio times its target.

    The ramp's share of the width follows the node and the gate delays stay.
    """
    if not (is_number(ratio) and ratio > 0):
        raise SizingError(f"ramp node ratio {ratio!r} is not a positive number")
    share = ramp_share()
    return 1 - share + share * ratio


def mim_loads(sizes):
    """Capacitance added to syn and mem, and the pulse width factor, of nodes at their new totals."""
    extra, factor = {}, 1.0
    for size in sizes:
        if size.net == "ramp":
            factor = pulse_factor(size.total / size.target)
        else:
            extra[size.net] = size.total - size.target
    return extra, factor


def extracted_sizes(folder, terminals=None):
    """Each timing node of an extraction folder, sized; terminals as the wiring check takes them."""
    from inilay import wiring

    folder = Path(folder)
    if not folder.is_dir():
        raise SizingError(f"{folder}: no extraction folder")
    blocks = {}
    for cell, _ in TIMING_MIM.values():
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SizingError(f"{folder}: no {path.name}")
        block = wiring.read_netlist(path)
        if block.cell != cell:
            raise SizingError(f"{path}: holds {block.cell}, not {cell}")
        blocks[cell] = block

    # the extraction must hold the MiM that the block table draws
    for net, (cell, name) in TIMING_MIM.items():
        block = blocks[cell]
        plates = [item for item in block.devices if item.model == wiring.MIM and net in item.nets]
        if len(plates) != 1:
            raise SizingError(f"{block.path}: {len(plates)} MiM plates on {net}, one expected")
        drawn = [float(plates[0].params[key]) for key in ("w", "l")]
        w, l = device(cell, name)[3:]
        if not (math.isclose(drawn[0], w, abs_tol=1e-6) and math.isclose(drawn[1], l, abs_tol=1e-6)):
            raise SizingError(f"{block.path}: the MiM on {net} is {drawn[0]:g} x {drawn[1]:g} um, "
                              f"but {cell} draws {name} at {w:g} x {l:g} um; extract the present layout")

    figures = wiring.probe_terminals if terminals is None else terminals
    figures = figures(blocks) if callable(figures) else figures
    sizes = []
    for net, (cell, _) in TIMING_MIM.items():
        node = wiring.timing_node(blocks[cell], wiring.wiring(blocks[cell]), figures)
        sizes.append(size_mim(net, node.wiring, node.devices))
    return sizes


def edge_text(edge):
    if edge == 0.0:
        return "no firing at zero separation"
    if edge == math.inf:
        return "a single spike fires"
    return f"{edge * 1e9:.3f}"


def mim_edges(sizes, point=None):
    """Model edges at tt: the working point, each node out of reach at its best, and every node at its new side."""
    cases = [("working point", [])]
    cases += [(f"{size.net} at {size.total * 1e15:.2f} fF", [size]) for size in sizes if not size.reached]
    if len(cases) > 1:
        cases.append(("every node at its new side", sizes))
    found = []
    for label, changed in cases:
        extra, factor = mim_loads(changed)
        detector = Detector(point, extra=extra, pulses={"a": factor, "b": factor})
        found.append((label, detector.edge()))
    return found


def mim_lines(sizes, point=None, edges=None):
    """Report lines and misses of the sized nodes, with the edges of mim_edges if given."""
    from inilay.wiring import SHARE_LIMIT, printed

    point = dict(WORKING if point is None else point)
    lines = [f"  {'node':<6}{'cell':<13}{'old um':>8}{'new um':>8}{'wiring fF':>11}{'devices fF':>12}"
             f"{'MiM fF':>8}{'total fF':>10}{'target fF':>11}{'share':>8}"]
    notes, misses = [], []
    for size in sizes:
        w, l = size.old
        old = f"{w:.3f}" if w == l else f"{w:g}x{l:g}"
        over = printed(size.share, 4) > SHARE_LIMIT
        if not size.reached:
            verdict = "out of reach"
        elif over:
            verdict = f"share over {SHARE_LIMIT:.4f}"
        else:
            verdict = ""
        if verdict:
            misses.append(size.net)
        figures = (size.wiring, size.devices, size.mim, size.total, size.target)
        lines.append(f"  {size.net:<6}{size.cell:<13}{old:>8}{size.side:>8.3f}"
                     + "".join(f"{value * 1e15:>{width}.2f}" for value, width in zip(figures, (11, 12, 8, 10, 11)))
                     + f"{size.share:>8.4f}" + (f"   {verdict}" if verdict else ""))

        # why a node misses
        held = size.wiring + size.devices
        target = f"{size.target * 1e15:.2f} fF"
        if size.reached and over:
            notes.append(f"{size.net}: the MiM reaches the working point, but the wiring is {size.share:.4f} "
                         f"of the node, over {SHARE_LIMIT:.4f}. The quarter holds with at most "
                         f"{SHARE_LIMIT * size.target * 1e15:.2f} fF of wiring.")
        elif not size.reached:
            if size.wiring > size.target:
                why = f"its wiring alone, {size.wiring * 1e15:.2f} fF, is above the {target} of the working point"
            elif held >= size.target:
                why = f"wiring and devices, {held * 1e15:.2f} fF, are above the {target} of the working point"
            elif size.need > size.mim:
                why = (f"the working point leaves {size.need * 1e15:.3f} fF for the MiM, more than the "
                       f"largest plate's {size.mim * 1e15:.3f} fF ({size.side:g} um)")
            else:
                why = (f"wiring and devices hold {held * 1e15:.2f} fF, which leaves {size.need * 1e15:.3f} fF "
                       f"of the {target} working point for the MiM, less than the smallest plate's "
                       f"{size.mim * 1e15:.3f} fF ({size.side:g} um)")
            notes.append(f"{size.net}: no MiM reaches the working point, because {why}. The best is a "
                         f"{size.side:g} um side, which gives {size.total * 1e15:.2f} fF "
                         f"({(size.total - size.target) * 1e15:+.2f} fF) at a wiring share of {size.share:.4f}.")
            room = size.target - size.devices - mim_cap(MIM_KIT.w_min, MIM_KIT.w_min)
            if size.need < size.mim and room > 0:
                notes.append(f"{size.net}: the smallest plate reaches the working point with at most "
                             f"{room * 1e15:.2f} fF of wiring.")
            elif size.need < size.mim:
                notes.append(f"{size.net}: the devices and the smallest plate alone are above the working point.")
        if size.net == "ramp":
            width = point["t_p"] * pulse_factor(size.total / size.target)
            notes.append(f"ramp: the model's pulse width is {width * 1e9:.4f} ns at {size.total * 1e15:.2f} fF, "
                         f"against {point['t_p'] * 1e9:.4f} ns at the working point.")
    lines += [""] + notes
    if edges:
        lines += ["", "model edge at tt", f"  {'case':<32}{'edge ns':>10}"]
        lines += [f"  {label:<32}{edge_text(edge):>10}" for label, edge in edges]
    return lines, misses


def mim_report(folder, point=None, terminals=None, edges=True):
    """Report text and exit status of the MiM sizing of an extraction folder."""
    sizes = extracted_sizes(folder, terminals)
    found = mim_edges(sizes, point) if edges else None
    lines, misses = mim_lines(sizes, point, found)
    head = f"MiM of the timing nodes in {folder}, against the working point at tt"
    verdict = "MIM MISS " + " ".join(misses) if misses else "MIM PASS"
    return "\n".join([head, *lines, "", verdict]) + "\n", 1 if misses else 0


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A")


def kit_lib():
    return os.path.join(kit_root(), "libs.tech", "combined", "sky130.lib.spice")


def ngspice(deck, outputs=()):
    """Run one deck in batch mode; returns stdout and the named data files."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "deck.sp")
        with open(path, "w") as f:
            f.write(deck.replace("{work}", work))
        try:
            run = subprocess.run(["ngspice", "-b", path], cwd=work, env=env,
                                 capture_output=True, text=True)
        except FileNotFoundError:
            raise SizingError("ngspice is not on the PATH") from None
        if run.returncode != 0:
            raise SizingError(f"ngspice failed:\n{run.stderr[-2000:]}")
        data = {}
        for name in outputs:
            file = os.path.join(work, name)
            if not os.path.exists(file):
                raise SizingError(f"ngspice wrote no {name}:\n{run.stdout[-2000:]}")
            data[name] = np.loadtxt(file)
    return run.stdout, data


def measures(stdout, names):
    names = [n.lower() for n in names]
    found = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            name = parts[0].lower()
            if name in found:
                raise SizingError(f"measure {name} printed twice: {found[name]:g}, then {line!r}")
            try:
                found[name] = float(parts[2])
            except ValueError:
                raise SizingError(f"unparsed measure line: {line!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SizingError(f"measures missing from ngspice output: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# source, drain ("diode" ties it to the gate) and the current range kept
FIT_CASES = {
    "Mpre":  ([(1.8, 1.79), (1.8, 1.7), (1.8, 1.4), (1.8, 1.0), (1.8, 0.5),
               (1.8, 0.0)],                                               (1e-9, 2e-3)),
    "Mtau":  ([(0.0, "diode"), (0.0, 0.3), (0.0, 0.6), (0.0, 1.0),
               (0.0, 1.8)],                                               (0.1e-6, 40e-6)),
    "Mcn":   ([(0.0, "diode"), (0.0, 0.1), (0.0, 0.4), (0.0, 0.9),
               (0.0, 1.4), (0.0, 1.8)],                                   (1e-9, 300e-6)),
    "Mcp":   ([(1.8, "diode"), (1.8, 1.7), (1.8, 1.4), (1.8, 0.9),
               (1.8, 0.4), (1.8, 0.0)],                                   (1e-9, 300e-6)),
    "Mhys":  ([(1.8, 1.7), (1.8, 1.4), (1.8, 0.9), (1.8, 0.4),
               (1.8, 0.0)],                                               (1e-9, 300e-6)),
    "Mdn":   ([(0.0, "diode"), (0.0, 0.1), (0.0, 0.4), (0.0, 0.9),
               (0.0, 1.4), (0.0, 1.8)],                                   (1e-9, 500e-6)),
    "Mdp":   ([(1.8, "diode"), (1.8, 1.7), (1.8, 1.4), (1.8, 0.9),
               (1.8, 0.4), (1.8, 0.0)],                                   (1e-9, 300e-6)),
    "Msyn":  ([(0.0, 0.2), (0.0, 0.6), (0.0, 1.2), (0.3, 0.6), (0.3, 1.2),
               (0.5, 0.9), (0.5, 1.8)],                                   (1e-9, 500e-6)),
    "Mw":    ([(0.0, "diode"), (0.0, 0.2), (0.0, 0.4), (0.0, 0.8),
               (0.0, 1.2)],                                               (0.1e-6, 60e-6)),
    "Mleak": ([(1.8, "diode"), (1.8, 1.79), (1.8, 1.77), (1.8, 1.7),
               (1.8, 1.5), (1.8, 1.2), (1.8, 0.9)],                       (0.1e-6, 20e-6)),
    "Mi1n":  ([(0.0, "diode")],                                           (1e-6, 300e-6)),
    "Mi1p":  ([(1.8, "diode")],                                           (1e-6, 300e-6)),
    "Mtn":   ([(0.0, "diode"), (0.0, 0.1), (0.0, 0.4), (0.0, 0.9),
               (0.0, 1.4), (0.0, 1.8)],                                   (1e-9, 300e-6)),
    "Mtp":   ([(1.8, "diode"), (1.8, 1.7), (1.8, 1.4), (1.8, 0.9),
               (1.8, 0.4), (1.8, 0.0)],                                   (1e-9, 300e-6)),
}

# representative node voltages for the capacitance fit; the pulse
# generator's are those halfway through its ramp, as the wiring probe holds them
CAP_BIAS = {
    "vdd": 1.8, "vss": 0.0, "syn": 0.9, "son": 0.9, "sw": 0.9, "x": 0.9, "mem": 1.3,
    "post": 1.3, "pre_n": 1.8, "vw": 0.86, "vtau": 1.01, "n1": 0.0, "n2": 1.8, "fb": 0.0,
    "out": 0.0, "rf": 1.8, "rst": 0.0, "vleak": 0.43, "vrfr": 0.6,
    "ramp": 0.6, "xs": 1.45, "qb": 0.0, "set_n": 0.0, "a": 0.0, "c1": 0.0, "t_n": 1.8,
}


def fit_lines(title, kind, cases, instance):
    """ngspice DC deck of one device per fit case; instance(label, nets) gives its kit lines."""
    bulk = "vdd" if kind.startswith("pfet") else "0"
    lines = [f"* {title}", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}", f"vdd vdd 0 {VDD}", "vg g 0 0.9"]
    for k, (source, drain) in enumerate(cases):
        lines.append(f"vs{k} s{k} 0 {source}")
        if drain == "diode":
            lines.append(f"vd{k} g d{k} 0")
        else:
            lines.append(f"vd{k} d{k} 0 {drain}")
        lines += instance(f"xm{k}", [f"d{k}", "g", f"s{k}", bulk])
    vectors = " ".join(f"i(vd{k})" for k in range(len(cases)))
    lines += [".control", "set wr_singlescale", "dc vg 0 1.8 0.005",
              f"wrdata {{work}}/fit.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_deck(name):
    """The device as drawn, its fingers in parallel, at each fit case."""
    kind, w, l = geometry(OWNER[name], name)
    count, _ = fingers(OWNER[name], name)
    return fit_lines(f"ekv fit {name} {kind} {w:g}/{l:g} in {count}", kind, FIT_CASES[name][0],
                     lambda label, nets: instances(label, nets, OWNER[name], name))


def fit_curves(kind, ratio, cases, limits, table):
    """EKV constants of a device of w / l = ratio from the table of a fit deck."""
    i_low, i_high = limits
    vg = table[:, 0]
    columns = []
    for k, (source, drain) in enumerate(cases):
        vd = vg if drain == "diode" else np.full_like(vg, drain)
        columns.append((vg, np.full_like(vg, source), vd, np.abs(table[:, k + 1])))
    vg, vs, vd, i = (np.concatenate(x) for x in zip(*columns))
    keep = (i > i_low) & (i < i_high)
    vg, vs, vd, i = vg[keep], vs[keep], vd[keep], i[keep]
    vb = VDD if kind.startswith("pfet") else 0.0

    def unpack(x):
        return dict(i_sq=math.exp(x[0]), vt0=x[1], n=x[2], sigma=x[3], lam=x[4])

    def residual(x):
        model = current_array(kind, ratio, unpack(x), vg, vs, vd, vb)
        return np.log(np.maximum(model, 1e-30)) - np.log(i)

    start = [math.log(3e-7 if kind.startswith("nfet") else 6e-8), 0.5, 1.3, 0.02, 0.1]
    low, high = [-30, 0.0, 1.0, -0.2, -0.5], [0, 1.2, 3.0, 0.3, 2.0]
    fit = least_squares(residual, start, bounds=(low, high))
    return unpack(fit.x), float(np.sqrt(np.mean(fit.fun ** 2)))


def fit_device(name):
    kind, w, l = geometry(OWNER[name], name)
    cases, limits = FIT_CASES[name]
    _, data = ngspice(fit_deck(name), ["fit.txt"])
    return fit_curves(kind, w / l, cases, limits, data["fit.txt"])


# one finger of a bias mirror: diode and saturated cases over its current range
FINGER_CASES = {
    "nfet_01v8": ([(0.0, "diode"), (0.0, 0.3), (0.0, 0.9), (0.0, 1.8)], (5e-8, 20e-6)),
    "pfet_01v8": ([(1.8, "diode"), (1.8, 1.5), (1.8, 0.9), (1.8, 0.0)], (5e-8, 20e-6)),
}
FIT_STEP = 0.02


def fit_finger(key):
    kind, w, l = key
    cases, limits = FINGER_CASES[kind]
    deck = fit_lines(f"ekv fit {kind} finger {w:g}/{l:g}", kind, cases,
                     lambda label, nets: [f"{label} {' '.join(nets)} sky130_fd_pr__{kind} w={w:g} l={l:g}"])
    _, data = ngspice(deck, ["fit.txt"])
    return fit_curves(kind, w / l, cases, limits, data["fit.txt"])


class _AnyParams(dict):
    """Rough constants for any finger size, to find the devices before a fit."""

    def __contains__(self, key):
        return True

    def __getitem__(self, key):
        if key[0].startswith("pfet"):
            return dict(i_sq=6e-8, vt0=0.75, n=1.4, sigma=0.0, lam=0.0)
        return dict(i_sq=3e-7, vt0=0.5, n=1.3, sigma=0.0, lam=0.0)


def finger_keys(block=None):
    """Finger sizes of the bias slice's mirrors and of the ramp source, with those already fitted."""
    slice_ = BiasSlice(block, params=_AnyParams(), pair={"sa": 1.0, "sb": 0.0, "share": 1.0})
    keys = {(d.kind, d.w, d.l) for d in slice_.devices.values() if slice_.role(d.name) in ("master", "output")}
    keys.add((slice_.ramp.kind, slice_.ramp.w, slice_.ramp.l))
    return sorted(keys | set(FINGER_EKV))


def bias_lines(device, nets):
    return [f"x{device.name}_{k + 1} {' '.join(nets)} sky130_fd_pr__{device.kind} w={device.w:g} l={device.l:g}"
            for k in range(device.count)]


def pair_deck(block=None):
    """The vtau pair and its vref stack from the block, its tails ideal, its A side into tp."""
    slice_ = BiasSlice(block, params=_AnyParams(), pair={"sa": 1.0, "sb": 0.0, "share": 1.0})
    tails = {net: slice_.node(net) for net in PAIR_TAILS}
    lines = ["* vtau pair fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}",
             f"vdd vdd 0 {VDD}", f"vtau vtau 0 {VDD / 2:g}", "vss vss 0 0"]
    for net, total in tails.items():
        lines.append(f"it_{net} {net} vss {total:.6e}")
    lines.append(f"vma {PAIR_DRAIN} {PAIR_DRAIN}_a 0")
    kept = 0
    for device in slice_.devices.values():
        drain, gate = device.nets[:2]
        if gate == "iref" or (gate == PAIR_DRAIN and drain != PAIR_DRAIN):
            continue
        if not set(device.nets) & set(PAIR_NETS):
            continue
        nets = list(device.nets)
        if gate == "vtau":
            nets[0] = f"{PAIR_DRAIN}_a"
            kept += 1
        lines += bias_lines(device, nets)
    if kept != 1:
        raise SizingError(f"bias slice: {kept} devices take vtau at the gate, 1 expected")
    lines += [".control", "set wr_singlescale"]
    for net, total in tails.items():
        lines += [f"dc it_{net} {total * (1 - FIT_STEP):.6e} {total * (1 + FIT_STEP):.6e} {total * FIT_STEP / 4:.6e}",
                  f"wrdata {{work}}/{net}.txt i(vma)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tails


def fit_pair(block=None):
    deck, tails = pair_deck(block)
    _, data = ngspice(deck, [f"{net}.txt" for net in tails])
    found = {}
    for net, total in tails.items():
        table = data[f"{net}.txt"]
        if table.ndim != 2 or table.shape[0] < 5:
            raise SizingError(f"pair fit: table of the {net} tail has shape {table.shape}")
        tail, side = table[:, 0], np.abs(table[:, 1])
        found[net] = float(np.polyfit(np.log(tail), np.log(side), 1)[0])
        if net == PAIR_TAILS[0]:
            found["share"] = float(np.interp(total, tail, side) / total)
    return found


def ramp_deck(block=None):
    """Both pulse generators on the bias slice's vp, one of them fired, at iref / (1 + step) and iref (1 + step)."""
    block = bias_slice if block is None else block
    low, high = I_REF / (1 + FIT_STEP), I_REF * (1 + FIT_STEP)
    lines = ["* ramp share fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}",
             block.schematic(), pulse_gen.schematic(),
             f".param ir={I_REF:g}", f"vdd vdd 0 {VDD}", f"iref vdd iref {{ir}}", f"vtau vtau 0 {VDD / 2:g}",
             f"vrst rst 0 pwl(0 {VDD} 1n {VDD} 1.03n 0)",
             f"vin in 0 pwl(0 0 3n 0 3.03n {VDD} 4n {VDD} 4.03n 0)",
             "xbs iref vtau vw gtau vleak vrfr vp vdd 0 bias_slice",
             "xpa in pa rst vp vdd 0 pulse_gen",
             "xpb 0 pb rst vp vdd 0 pulse_gen",
             ".control", "set num_threads=1"]
    for label, value in (("low", low), ("high", high)):
        lines += [f"alterparam ir = {value:.6e}", "reset", "tran 1p 6n",
                  f"meas tran fall_{label} when v(pa)={VDD / 2:g} fall=1",
                  f"meas tran rise_{label} when v(pa)={VDD / 2:g} rise=1",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", low, high


def fit_ramp(block=None):
    """Ramp share of the pulse width, from its change with iref, which scales I_p."""
    deck, low, high = ramp_deck(block)
    stdout, _ = ngspice(deck)
    found = measures(stdout, ["fall_low", "rise_low", "fall_high", "rise_high"])
    t_low = found["rise_low"] - found["fall_low"]
    t_high = found["rise_high"] - found["fall_high"]
    if not (t_low > 0 and t_high > 0):
        raise SizingError(f"ramp fit: pulse widths {t_low:g} s and {t_high:g} s")
    return -math.log(t_high / t_low) / math.log(high / low), 0.5 * (t_low + t_high)


def cap_deck(bias=None, nodes=None):
    """Each device on a modelled node alone, its node driven for AC, the rest at bias."""
    bias = {**CAP_BIAS, **(bias or {})}
    lines = ["* node capacitance fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}"]
    for net, value in bias.items():
        if net != "vss":
            lines.append(f"vb_{net} b_{net} 0 {value}")
    probes = []
    sites = [(node, "dpi_synapse", node, 1) for node in NODES[:4]]
    sites += [("mem", "lif_neuron", "mem", 1), ("mem", "dpi_synapse", "post", 2),
              ("ramp", "pulse_gen", "ramp", 1)]
    if nodes is not None:
        sites = [site for site in sites if site[0] in nodes]
    for node, cell, alias, count in sites:
        for name, kind, nets, _, _ in CELLS[cell].DEVICES:
            if kind.startswith("cap") or alias not in nets:
                continue
            label = f"{node}_{name}"
            mapped = [f"t_{label}" if n == alias else ("0" if n == "vss" else f"b_{n}") for n in nets]
            lines.append(f"vt_{label} t_{label} 0 {bias[node]} ac 1")
            lines += instances(f"x_{label}", mapped, cell, name)
            probes.append((label, node, name, count))
    lines += [".control", "ac lin 1 1e6 1e6"]
    for label, *_ in probes:
        lines.append(f"let c_{label} = -imag(i(vt_{label}))/(2*pi*1e6)")
        lines.append(f"print c_{label}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def fit_kick():
    """Capacitance from pre_n into syn, with Mpre halfway through its turn-off."""
    deck = "\n".join([
        "* pulse coupling fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}",
        f"vdd vdd 0 {VDD}", "vs syn 0 1.8", f"vg g 0 {VDD / 2} ac 1",
        *instances("xm", ["syn", "g", "vdd", "vdd"], "dpi_synapse", "Mpre"),
        ".control", "ac lin 1 1e6 1e6", "let c_kick = imag(i(vs))/(2*pi*1e6)", "print c_kick",
        ".endc", ".end"]) + "\n"
    stdout, _ = ngspice(deck)
    return measures(stdout, ["c_kick"])["c_kick"]


def fit_caps(bias=None, nodes=None):
    deck, probes = cap_deck(bias, nodes)
    stdout, _ = ngspice(deck)
    values = measures(stdout, [f"c_{p[0]}" for p in probes])
    caps = {node: {} for node in (CAP_NODES if nodes is None else nodes)}
    for label, node, name, count in probes:
        caps[node][name if count == 1 else f"{count}x{name}"] = count * values[f"c_{label}".lower()]
    return caps


def fit(block=None):
    keys = finger_keys(block)
    with ThreadPoolExecutor(6) as pool:
        caps = pool.submit(fit_caps)
        kick = pool.submit(fit_kick)
        pair = pool.submit(fit_pair, block)
        ramp = pool.submit(fit_ramp, block)
        tables = {node: pool.map(lambda v, n=node: sum(fit_caps({n: v}, [n])[n].values()), levels)
                  for node, levels in LEVELS.items()}
        fits = list(pool.map(fit_device, OWNER))
        finger_fits = list(pool.map(fit_finger, keys))
        caps = caps.result()
        tables = {node: list(values) for node, values in tables.items()}
    print("EKV = {")
    for name, (p, rms) in zip(OWNER, fits):
        head = f'    "{name}":'
        body = (f"dict(i_sq={p['i_sq']:.4e}, vt0={p['vt0']:.4f}, n={p['n']:.4f}, "
                f"sigma={p['sigma']:+.4f}, lam={p['lam']:+.4f}),")
        print(f"{head:<13}{body}  # rms ln error {rms:.3f}")
    print("}")
    print()
    print("NODE_CAPS = {")
    for node, table in caps.items():
        items = ", ".join(f'"{k}": {v:.3e}' for k, v in table.items())
        print(f'    "{node}": {{{items}}},')
    print("}")
    print()
    print(f"KICK = {kick.result():.3e}")
    print()
    print("TABLES = {")
    for node, values in tables.items():
        print(f'    "{node}": [' + ", ".join(f"{c:.3e}" for c in values) + "],")
    print("}")
    print()
    print("FINGER_EKV = {")
    for key, (p, rms) in zip(keys, finger_fits):
        body = (f"dict(i_sq={p['i_sq']:.4e}, vt0={p['vt0']:.4f}, n={p['n']:.4f}, "
                f"sigma={p['sigma']:+.4f}, lam={p['lam']:+.4f}),")
        print(f'    ("{key[0]}", {key[1]}, {key[2]}): {body}  # rms ln error {rms:.3f}')
    print("}")
    print()
    pair = pair.result()
    print("PAIR = {" + ", ".join(f'"{k}": {pair[k]:.4f}' for k in (*PAIR_TAILS, "share")) + "}")
    print()
    print(f"RAMP_SHARE = {ramp.result()[0]:.3f}")


def working_point(text):
    """WORKING with the entries of NAME=VALUE,... (SI units) changed."""
    point = dict(WORKING)
    for item in text.split(","):
        name, equals, value = item.partition("=")
        name = name.strip()
        if not equals or name not in WORKING:
            raise SizingError(f"--point {item!r}: expected NAME=VALUE with NAME one of {', '.join(WORKING)}")
        try:
            number = float(value)
        except ValueError:
            raise SizingError(f"--point {item!r}: {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise SizingError(f"--point {item!r}: {name} must be a positive number")
        point[name] = number
    return point


USAGE = """\
usage: python3 -m inilay.sizing [--point NAME=VALUE,...] [--bias BLOCK] [--corners | --fit | --extracted FOLDER]

  without an option    working point, window of r, edge sensitivities and matching budget at tt
  --point NAME=VALUE   working point entries changed (i_w, i_tau, i_leak, t_p), in SI units
  --bias BLOCK         bias slice read from another block file, such as an earlier commit's
  --corners            the synapse alone at the three CI corners
  --fit                refit the EKV constants, node capacitances and bias figures in ngspice
  --extracted FOLDER   MiM sides that bring syn, ramp and mem of FOLDER/CELL.spice to the working point
"""


def main(argv):
    if "--help" in argv or "-h" in argv:
        sys.stdout.write(USAGE)
        return
    block = None
    if "--bias" in argv:
        index = argv.index("--bias")
        if index + 1 >= len(argv):
            raise SizingError("--bias needs the path of a bias slice block")
        block = load_block(argv[index + 1])
    if "--fit" in argv:
        fit(block)
        return
    point = None
    if "--point" in argv:
        index = argv.index("--point")
        if index + 1 >= len(argv):
            raise SizingError("--point needs NAME=VALUE,...")
        point = working_point(argv[index + 1])
    if "--extracted" in argv:
        index = argv.index("--extracted")
        if index + 1 >= len(argv):
            raise SizingError("--extracted needs the folder of the extracted netlists")
        # SizingError and WiringError are both ValueErrors, also when this
        # module runs as __main__ beside the copy that inilay.wiring imports
        try:
            text, status = mim_report(argv[index + 1], point)
        except ValueError as error:
            sys.exit(f"sizing: {error}")
        sys.stdout.write(text)
        sys.exit(status)
    lines = corner_report(point) if "--corners" in argv else report(point, block)
    for name, value in lines.items():
        if isinstance(value, str):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])

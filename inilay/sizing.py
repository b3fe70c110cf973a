# ==============================================================================
# inilay/sizing.py   hand sizing of the coincidence detector
# ==============================================================================

import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from inilay.blocks import dpi_synapse, lif_neuron
from inilay import waves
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
}

NODE_CAPS = {
    "syn": {"Mpre": 1.321e-15, "Mtau": 8.566e-16, "Mcn": 1.245e-15, "Mcp": 2.157e-15},
    "son": {"Mcn": 3.860e-16, "Mcp": 3.757e-16, "Mhys": 9.130e-17, "Mdn": 1.245e-15, "Mdp": 1.625e-15},
    "sw": {"Mhys": 4.336e-16, "Mdn": 3.860e-16, "Mdp": 2.816e-16, "Msyn": 1.541e-15},
    "x": {"Msyn": 7.757e-16, "Mw": 1.205e-15},
    "mem": {"Mleak": 1.447e-15, "Mi1n": 2.990e-15, "Mi1p": 3.545e-15, "Mfb": 3.661e-16, "Mrst": 5.013e-16, "2xMsyn": 1.465e-15},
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

CELLS = {"dpi_synapse": dpi_synapse, "lif_neuron": lif_neuron}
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
}

# where each modelled device sits: one per synapse, once in the neuron, and
# the bias replicas that set vw, vtau and vleak
SYNAPSE_DEVICES = ["Mpre", "Mtau", "Mcn", "Mcp", "Mhys", "Mdn", "Mdp", "Msyn", "Mw"]
NEURON_DEVICES  = ["Mleak", "Mi1n", "Mi1p"]
REPLICAS        = ["Mw", "Mtau", "Mleak"]
NODES           = ["syn", "son", "sw", "x", "mem"]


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
    if node == "syn":
        total = mim_cap(*device("dpi_synapse", "Csyn")[3:])
    elif node == "mem":
        total = mim_cap(*device("lif_neuron", "Cmem")[3:])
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


def _ekv(name, p, vg, vs, vd, vb, softplus_sq, absolute, shift=0.0):
    kind, w, l = geometry(OWNER[name], name)
    if kind.startswith("pfet"):
        vg, vs, vd = vb - vg, vb - vs, vb - vd
    else:
        vg, vs, vd = vg - vb, vs - vb, vd - vb
    vds = vd - vs
    vp = (vg - p["vt0"] - shift + p["sigma"] * absolute(vds)) / p["n"]
    forward = softplus_sq((vp - vs) / (2 * U_T))
    reverse = softplus_sq((vp - vd) / (2 * U_T))
    return p["i_sq"] * (w / l) * (forward - reverse) * (1 + p["lam"] * absolute(vds))


def current(name, vg, vs, vd, vb, params=None, shift=0.0):
    """Channel current, drain to source for nfet and source to drain for pfet.

    shift raises the magnitude of the threshold, so a positive shift weakens
    either kind of device.
    """
    return _ekv(name, (params or EKV)[name], vg, vs, vd, vb, _softplus_sq, abs, shift)


def current_array(name, params, vg, vs, vd, vb):
    return _ekv(name, params, vg, vs, vd, vb, lambda x: np.logaddexp(0, x) ** 2, np.abs)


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
    """

    def __init__(self, point=None, params=None, caps=None, shifts=None, widths=None, pulses=None):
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
        return table + (self.c_mim_mem if node == "mem" else 0.0)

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


def report(point=None):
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
    lines.update(matching_report(point, detector, edge, lines["dln_edge_dln_r"]))
    return lines


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

# Each pulse generator's width is C_p * V_sw / I_p. Its ramp current,
# capacitor and switching level are drawn with the pulse generator, so
# their spread is a stated budget here, not a sum over devices.
PULSE_SPREAD = 0.015

TARGETS = {
    "r_share":        0.015,
    "width_spread":   0.10,
    "centre_sigma_s": 75e-12,
}


def matched_devices():
    """Every (site, device) on the charge path with its kind, finger size and finger count.

    A bias replica is one finger of the device it biases.
    """
    rows = []
    for site, names in (("a", SYNAPSE_DEVICES), ("neuron", NEURON_DEVICES), ("bias", REPLICAS)):
        for name in names:
            kind, _, l = geometry(OWNER[name], name)
            count, width = fingers(OWNER[name], name)
            rows.append((site, name, kind, width, l, 1 if site == "bias" else count))
    return rows


def edge_peaks(detector, edge):
    """Open-loop peaks at both nominal edges, for a linear edge estimate."""
    return detector.peak(edge), detector.peak(-edge)


def matching_report(point, detector, edge, sensitivity):
    """Each device's one-sigma share of r, of the width spread and of the centre."""
    matching = kit_matching()
    base_pos, base_neg = edge_peaks(detector, edge)
    step = 20e-12
    # peak falls as the separation grows; the slope is the same for both signs
    slope = (detector.peak(edge + step) - detector.peak(edge - step)) / (2 * step)
    if not slope < 0:
        raise SizingError(f"peak does not fall with separation at the edge (slope {slope:g} per s)")
    r0 = detector.single_spike()[0] / detector.q_th
    width = 2 * edge

    def shares(shifts=None, pulses=None, scale=1.0):
        other = Detector(point, shifts=shifts, pulses=pulses)
        pos, neg = edge_peaks(other, edge)
        d_pos = -(pos - base_pos) / slope * scale
        d_neg = -(neg - base_neg) / slope * scale
        d_r = (other.single_spike()[0] / other.q_th - r0) / r0 * scale
        return d_r, (d_pos + d_neg) / width, (d_pos - d_neg) / 2

    # each finger is its own draw, with the kit's small-geometry factors at its width
    rows = []
    for site, name, kind, w, l, count in matched_devices():
        sigma = sigma_vt(kind, w, l, matching) / math.sqrt(count)
        d_r, d_width, d_centre = shares(shifts={(site, name): VT_STEP}, scale=sigma / VT_STEP)
        label = f"{name}_{'synapse' if site == 'a' else site}"
        rows.append((label, 2 if site == "a" else 1, sigma, d_r, d_width, d_centre))
    d_r, d_width, d_centre = shares(pulses={"a": 1 + PULSE_SPREAD})
    rows.append(("pulse_gen", 2, None, d_r, d_width, d_centre))
    return budget(rows, sensitivity)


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
}

# representative node voltages for the capacitance fit
CAP_BIAS = {
    "vdd": 1.8, "vss": 0.0, "syn": 0.9, "son": 0.9, "sw": 0.9, "x": 0.9, "mem": 1.3,
    "post": 1.3, "pre_n": 1.8, "vw": 0.86, "vtau": 1.01, "n1": 0.0, "n2": 1.8, "fb": 0.0,
    "out": 0.0, "rf": 1.8, "rst": 0.0, "vleak": 0.43, "vrfr": 0.6,
}


def fit_deck(name):
    """The device as drawn, its fingers in parallel, at each fit case."""
    kind, w, l = geometry(OWNER[name], name)
    count, _ = fingers(OWNER[name], name)
    bulk = "vdd" if kind.startswith("pfet") else "0"
    lines = [f"* ekv fit {name} {kind} {w:g}/{l:g} in {count}", f".lib {kit_lib()} {CORNER}",
             f".temp {TEMP:g}", f"vdd vdd 0 {VDD}", "vg g 0 0.9"]
    cases = FIT_CASES[name][0]
    for k, (source, drain) in enumerate(cases):
        lines.append(f"vs{k} s{k} 0 {source}")
        if drain == "diode":
            lines.append(f"vd{k} g d{k} 0")
        else:
            lines.append(f"vd{k} d{k} 0 {drain}")
        lines += instances(f"xm{k}", [f"d{k}", "g", f"s{k}", bulk], OWNER[name], name)
    vectors = " ".join(f"i(vd{k})" for k in range(len(cases)))
    lines += [".control", "set wr_singlescale", "dc vg 0 1.8 0.005",
              f"wrdata {{work}}/fit.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_device(name):
    kind = geometry(OWNER[name], name)[0]
    cases, (i_low, i_high) = FIT_CASES[name]
    _, data = ngspice(fit_deck(name), ["fit.txt"])
    table = data["fit.txt"]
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
        model = current_array(name, unpack(x), vg, vs, vd, vb)
        return np.log(np.maximum(model, 1e-30)) - np.log(i)

    start = [math.log(3e-7 if kind.startswith("nfet") else 6e-8), 0.5, 1.3, 0.02, 0.1]
    low, high = [-30, 0.0, 1.0, -0.2, -0.5], [0, 1.2, 3.0, 0.3, 2.0]
    fit = least_squares(residual, start, bounds=(low, high))
    return unpack(fit.x), float(np.sqrt(np.mean(fit.fun ** 2)))


def cap_deck(bias=None, nodes=None):
    """Each device on a modelled node alone, its node driven for AC, the rest at bias."""
    bias = {**CAP_BIAS, **(bias or {})}
    lines = ["* node capacitance fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}"]
    for net, value in bias.items():
        if net != "vss":
            lines.append(f"vb_{net} b_{net} 0 {value}")
    probes = []
    sites = [(node, "dpi_synapse", node, 1) for node in NODES[:4]]
    sites += [("mem", "lif_neuron", "mem", 1), ("mem", "dpi_synapse", "post", 2)]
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
    caps = {node: {} for node in (NODES if nodes is None else nodes)}
    for label, node, name, count in probes:
        caps[node][name if count == 1 else f"{count}x{name}"] = count * values[f"c_{label}".lower()]
    return caps


def fit():
    with ThreadPoolExecutor(6) as pool:
        caps = pool.submit(fit_caps)
        kick = pool.submit(fit_kick)
        tables = {node: pool.map(lambda v, n=node: sum(fit_caps({n: v}, [n])[n].values()), levels)
                  for node, levels in LEVELS.items()}
        fits = list(pool.map(fit_device, OWNER))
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


def main(argv):
    if "--fit" in argv:
        fit()
        return
    point = None
    if "--point" in argv:
        index = argv.index("--point")
        if index + 1 >= len(argv):
            raise SizingError("--point needs NAME=VALUE,...")
        point = working_point(argv[index + 1])
    lines = corner_report(point) if "--corners" in argv else report(point)
    for name, value in lines.items():
        if isinstance(value, str):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])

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
from inilay.rules import is_number

# ------------------------------------------------------------------------------
# Conditions and working point
# ------------------------------------------------------------------------------

CORNER = "tt"
VDD    = 1.8
TEMP   = 27.0
U_T    = 8.617333e-5 * (TEMP + 273.15)

WORKING = {
    "i_w":    110e-6,
    "i_leak": 8e-6,
    "i_thr":  0.05e-6,
    "i_rest": 0.05e-6,
    "i_tau":  2e-6,
    "t_p":    0.25e-9,
}

EDGE_LIMITS = (0.5e-9, 4e-9)
EDGE_TOL    = 1e-12
SCALE_TOL   = 1e-3
SCALE_RANGE = (0.2, 2.5)
SEP_MAX     = 10e-9
T_FIRST     = 1e-9
T_TAIL      = 15e-9
STEP_PULSE  = 5e-12
STEP_IDLE   = 20e-12
SENSE_STEP  = 1.1

# MiM per area and edge growth, from the kit's cap_mim_m3_1 card
# (sw_cap_mim_ca, sw_cap_mim_dw in parameters_cap_nom.spice).
MIM_CA = 2e-15
MIM_DW = 0.15

# ------------------------------------------------------------------------------
# Fitted devices
# ------------------------------------------------------------------------------

# EKV constants at tt, 27 C, each device at its size and bias range in the
# cell tables; node capacitances in F at syn 0.6 V, mem 1.3 V. Re-fit both
# with `python3 -m inilay.sizing --fit` (ngspice DC and AC) and paste here.
EKV = {
    "Mpre":  dict(i_sq=1.1032e-07, vt0=0.7593, n=1.7328, sigma=+0.2297, lam=+0.2976),  # rms ln error 0.035
    "Mw":    dict(i_sq=1.0651e-07, vt0=0.7497, n=1.5061, sigma=+0.1335, lam=+0.1024),  # rms ln error 0.113
    "Mdif":  dict(i_sq=1.5123e-06, vt0=0.6674, n=1.3722, sigma=-0.0454, lam=-0.5000),  # rms ln error 0.016
    "Msyn":  dict(i_sq=5.6729e-07, vt0=0.6785, n=1.4192, sigma=+0.0127, lam=+0.0347),  # rms ln error 0.051
    "Mtau":  dict(i_sq=3.5744e-07, vt0=0.5985, n=1.4505, sigma=+0.0494, lam=+0.6092),  # rms ln error 0.038
    "Mleak": dict(i_sq=1.2683e-07, vt0=0.9128, n=1.6174, sigma=-0.0341, lam=+1.0270),  # rms ln error 0.042
    "Mi1n":  dict(i_sq=5.8958e-07, vt0=0.6905, n=1.2439, sigma=+0.0077, lam=-0.3589),  # rms ln error 0.017
    "Mi1p":  dict(i_sq=2.2702e-07, vt0=0.5699, n=1.3890, sigma=-0.1251, lam=-0.2105),  # rms ln error 0.002
}

NODE_CAPS = {
    "a": {"Mpre": 2.380e-15, "Mw": 6.427e-15},
    "syn": {"Mw": 1.379e-15, "Mthr": 8.623e-17, "Mdif": 2.361e-15, "Msyn": 3.112e-15, "Mtau": 1.718e-16},
    "mem": {"Mleak": 5.108e-16, "Mi1n": 6.274e-16, "Mi1p": 9.574e-16, "Mfb": 1.538e-16, "Mrst": 5.013e-16, "2xMsyn": 1.455e-15},
}

# ------------------------------------------------------------------------------
# Cell facts
# ------------------------------------------------------------------------------

CELLS = {"dpi_synapse": dpi_synapse, "lif_neuron": lif_neuron}
OWNER = {
    "Mpre":  "dpi_synapse",
    "Mw":    "dpi_synapse",
    "Mdif":  "dpi_synapse",
    "Msyn":  "dpi_synapse",
    "Mtau":  "dpi_synapse",
    "Mleak": "lif_neuron",
    "Mi1n":  "lif_neuron",
    "Mi1p":  "lif_neuron",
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


def _ekv(name, p, vg, vs, vd, vb, softplus_sq, absolute):
    kind, w, l = geometry(OWNER[name], name)
    if kind.startswith("pfet"):
        vg, vs, vd = vb - vg, vb - vs, vb - vd
    else:
        vg, vs, vd = vg - vb, vs - vb, vd - vb
    vds = vd - vs
    vp = (vg - p["vt0"] + p["sigma"] * absolute(vds)) / p["n"]
    forward = softplus_sq((vp - vs) / (2 * U_T))
    reverse = softplus_sq((vp - vd) / (2 * U_T))
    return p["i_sq"] * (w / l) * (forward - reverse) * (1 + p["lam"] * absolute(vds))


def current(name, vg, vs, vd, vb, params=None):
    """Channel current, drain to source for nfet and source to drain for pfet."""
    return _ekv(name, (params or EKV)[name], vg, vs, vd, vb, _softplus_sq, abs)


def current_array(name, params, vg, vs, vd, vb):
    return _ekv(name, params, vg, vs, vd, vb, lambda x: np.logaddexp(0, x) ** 2, np.abs)


# ------------------------------------------------------------------------------
# Detector model
# ------------------------------------------------------------------------------

REQUIRED = ("i_w", "i_leak", "i_thr", "i_rest", "i_tau", "t_p")


class Detector:
    """Two synapse nodes and the membrane, integrated in time."""

    def __init__(self, point=None, params=None, caps=None):
        point = dict(WORKING if point is None else point)
        for key in REQUIRED:
            if key not in point:
                raise SizingError(f"working point lacks {key}")
            value = point[key]
            if not (is_number(value) and value > 0):
                raise SizingError(f"working point {key} = {value!r} is not a positive number")
        self.point  = point
        self.params = EKV if params is None else params
        self.c_syn  = node_cap("syn", caps)
        self.c_mem  = node_cap("mem", caps)
        self.c_a    = node_cap("a", caps)

        for name in OWNER:
            if name not in self.params:
                raise SizingError(f"no EKV constants for {name}; run --fit")

        # replica biases
        i = self.i
        self.v_rest = brentq(lambda v: i("Mdif", v, 0, v, 0) - point["i_rest"], 0, VDD)
        self.v_tau  = brentq(lambda v: i("Mtau", v, self.v_rest, v, 0) - point["i_tau"],
                             self.v_rest, VDD)
        self.v_leak = brentq(lambda v: i("Mleak", v, VDD, v, VDD) - point["i_leak"], 0, VDD)
        self.v_w    = brentq(lambda v: i("Mw", v, VDD, v, VDD) - point["i_w"], 0, VDD)

        # rest state and threshold
        self.syn_rest = brentq(lambda v: point["i_thr"] - self.i_node(v), 0, VDD)
        self.a_rest = brentq(lambda a: self.i_switch(a, False) - self.i_weight(a, self.syn_rest),
                             self.syn_rest, VDD)
        self.mem_rest = brentq(lambda m: self.i_leak(m) - 2 * self.i_post(self.syn_rest, m),
                               0.5, VDD)
        self.v_trip = brentq(lambda v: i("Mi1n", v, 0, v, 0)
                             - i("Mi1p", v, VDD, v, VDD), 0.2, VDD - 0.2)
        self.q_th = self.c_mem * (self.mem_rest - self.v_trip)

    def i(self, name, vg, vs, vd, vb):
        return current(name, vg, vs, vd, vb, self.params)

    def i_node(self, s):
        """Current the diode and the decay device sink from syn."""
        return self.i("Mdif", s, 0, s, 0) + self.i("Mtau", self.v_tau, self.v_rest, s, 0)

    def i_switch(self, a, on):
        """Mpre from vdd into node a, its gate low while the pulse is on."""
        return self.i("Mpre", 0.0 if on else VDD, VDD, a, VDD)

    def i_weight(self, a, s):
        """Mw from node a into syn."""
        return self.i("Mw", self.v_w, a, s, VDD)

    def i_post(self, s, m):
        return self.i("Msyn", s, 0, m, 0)

    def i_leak(self, m):
        return self.i("Mleak", self.v_leak, VDD, m, VDD)

    # --------------------------------------------------------------- waveforms

    def run(self, starts, t_end=None, stop_at_trip=False):
        """Pulse synapse k at starts[k] (None for idle); returns t, syn_a, syn_b, mem, tripped."""
        p = self.point
        t_p, i_thr = p["t_p"], p["i_thr"]
        active = [t for t in starts if t is not None]
        t_end = (max(active) if active else 0) + T_TAIL if t_end is None else t_end
        edges = sorted({0.0, t_end, *active, *[t + t_p for t in active]})
        edges = [t for t in edges if t <= t_end]

        def slopes(t, y, on):
            tail_a, tail_b, syn_a, syn_b, mem = y
            weight_a, weight_b = self.i_weight(tail_a, syn_a), self.i_weight(tail_b, syn_b)
            into_tail_a = self.i_switch(tail_a, on[0]) - weight_a
            into_tail_b = self.i_switch(tail_b, on[1]) - weight_b
            into_syn_a = weight_a + i_thr - self.i_node(syn_a)
            into_syn_b = weight_b + i_thr - self.i_node(syn_b)
            into_mem = self.i_leak(mem) - self.i_post(syn_a, mem) - self.i_post(syn_b, mem)
            return [into_tail_a / self.c_a, into_tail_b / self.c_a, into_syn_a / self.c_syn,
                    into_syn_b / self.c_syn, into_mem / self.c_mem]

        def trip(t, y, on):
            return y[4] - self.v_trip
        trip.terminal  = True
        trip.direction = -1

        y = [self.a_rest, self.a_rest, self.syn_rest, self.syn_rest, self.mem_rest]
        tripped = False
        ts, ys = [np.array([0.0])], [np.array(y)[:, None]]
        for t0, t1 in zip(edges[:-1], edges[1:]):
            mid = 0.5 * (t0 + t1)
            on = [s is not None and s <= mid < s + t_p for s in starts]
            step = min(STEP_PULSE if any(on) else STEP_IDLE, t1 - t0)
            sol = solve_ivp(slopes, (t0, t1), y, method="LSODA", args=(on,), rtol=1e-7,
                            atol=1e-9, max_step=step, events=trip if stop_at_trip else None)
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
        tripped = tripped or bool(y[4].min() <= self.v_trip)
        return t, y[2], y[3], y[4], tripped

    def fires(self, separation=0.0, single=False):
        starts = [T_FIRST, None if single else T_FIRST + separation]
        return self.run(starts, stop_at_trip=True)[4]

    def peak(self, separation=0.0, single=False):
        """Membrane excursion in units of Q_th, with the regenerative loop open."""
        m = self.run([T_FIRST, None if single else T_FIRST + separation])[3]
        return (self.mem_rest - m.min()) / (self.mem_rest - self.v_trip)

    def edge(self, tol=EDGE_TOL):
        if not self.fires(0.0):
            return 0.0
        if self.fires(single=True):
            return math.inf
        return edge_search(self.fires, 0.0, SEP_MAX, tol)

    # --------------------------------------------------------------- figures

    def single_spike(self):
        """Charge one spike delivers, and the decay time of its current."""
        t, syn_a, _, m, _ = self.run([T_FIRST, None], t_end=T_FIRST + T_TAIL)
        excess = np.array([self.i_post(s, v) - self.i_post(self.syn_rest, v)
                           for s, v in zip(syn_a, m)])
        q1 = np.trapezoid(excess, t)
        k_end = np.searchsorted(t, T_FIRST + self.point["t_p"])
        k_peak = k_end + int(np.argmax(excess[k_end:]))
        below = np.nonzero(excess[k_peak:] < excess[k_peak] / math.e)[0]
        if below.size == 0:
            raise SizingError("synaptic current does not decay within the run")
        decay = t[k_peak + below[0]] - t[k_peak]
        return q1, decay

    def leak_rate(self):
        """Net restoring current at the trip point, in Q_th per ns."""
        net = self.i_leak(self.v_trip) - 2 * self.i_post(self.syn_rest, self.v_trip)
        return net * 1e-9 / self.q_th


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
    q1, decay = detector.single_spike()
    r = q1 / detector.q_th
    edge = detector.edge()
    lines = {
        "c_syn_fF":          detector.c_syn * 1e15,
        "c_mem_fF":          detector.c_mem * 1e15,
        "v_rest_syn":        detector.syn_rest,
        "v_rest_mem":        detector.mem_rest,
        "v_trip":            detector.v_trip,
        "q_th_fC":           detector.q_th * 1e15,
        "q1_fC":             q1 * 1e15,
        "r":                 r,
        "t_p_ns":            point["t_p"] * 1e9,
        "decay_ns":          decay * 1e9,
        "leak_qth_per_ns":   detector.leak_rate(),
        "pair_peak_qth":     detector.peak(0.0),
        "single_peak_qth":   detector.peak(single=True),
        "edge_ns":           edge * 1e9,
    }

    # window of r, by scaling I_w
    def fires_at(separation, single=False):
        return lambda k: Detector(scaled(point, i_w=k)).fires(separation, single)

    def r_at(k):
        return Detector(scaled(point, i_w=k)).single_spike()[0] / detector.q_th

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

    # sensitivities of the edge, and of the decay to I_tau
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
            lines["dln_decay_dln_i_tau"] = (math.log(up.single_spike()[1] / down.single_spike()[1])
                                            / d_x)
        edges = (up.edge(), down.edge())
        if not all(0 < e < math.inf for e in edges):
            lines[f"dln_edge_dln_{label}"] = f"undefined (edge {edges[0]:g} s and {edges[1]:g} s at +-10 %)"
            continue
        lines[f"dln_edge_dln_{label}"] = math.log(edges[0] / edges[1]) / d_x
    return lines


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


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
    "Mpre":  ([(1.8, 1.79), (1.8, 1.77), (1.8, 1.74), (1.8, 1.7)],        (1e-6, 2e-3)),
    "Mw":    ([(1.8, "diode"), (1.8, 1.4), (1.8, 1.2), (1.8, 1.0),
               (1.8, 0.8), (1.75, 1.0), (1.75, 0.8)],                      (1e-6, 250e-6)),
    "Mdif":  ([(0.0, "diode")],                                           (0.02e-6, 200e-6)),
    "Msyn":  ([(0.0, 0.9), (0.0, 1.2), (0.0, 1.5), (0.0, 1.8)],           (0.05e-6, 200e-6)),
    "Mtau":  ([(0.45, "diode"), (0.45, 0.5), (0.45, 0.6), (0.45, 0.8),
               (0.45, 1.0)],                                              (0.02e-6, 10e-6)),
    "Mleak": ([(1.8, "diode"), (1.8, 1.79), (1.8, 1.77), (1.8, 1.7),
               (1.8, 1.5), (1.8, 1.2), (1.8, 0.9)],                       (0.1e-6, 12e-6)),
    "Mi1n":  ([(0.0, "diode")],                                           (1e-6, 200e-6)),
    "Mi1p":  ([(1.8, "diode")],                                           (1e-6, 200e-6)),
}

# representative node voltages for the capacitance fit
CAP_BIAS = {
    "vdd": 1.8, "vss": 0.0, "syn": 0.6, "mem": 1.3, "post": 1.3, "a": 1.7, "pre_n": 1.8,
    "vw": 0.9, "vthr": 1.3, "vtau": 1.0, "vrest": 0.45, "n1": 0.0, "n2": 1.8,
    "out": 0.0, "rf": 1.8, "rst": 0.0, "vleak": 0.9, "vrfr": 1.2,
}


def fit_deck(name):
    kind, w, l = geometry(OWNER[name], name)
    bulk = "vdd" if kind.startswith("pfet") else "0"
    lines = [f"* ekv fit {name} {kind} {w:g}/{l:g}", f".lib {kit_lib()} {CORNER}",
             f".temp {TEMP:g}", f"vdd vdd 0 {VDD}", "vg g 0 0.9"]
    cases = FIT_CASES[name][0]
    for k, (source, drain) in enumerate(cases):
        lines.append(f"vs{k} s{k} 0 {source}")
        if drain == "diode":
            lines.append(f"vd{k} g d{k} 0")
        else:
            lines.append(f"vd{k} d{k} 0 {drain}")
        lines.append(f"xm{k} d{k} g s{k} {bulk} sky130_fd_pr__{kind} w={w:g} l={l:g}")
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


def cap_deck():
    """Each device on syn and mem alone, its node driven for AC, the rest at bias."""
    lines = ["* node capacitance fit", f".lib {kit_lib()} {CORNER}", f".temp {TEMP:g}"]
    for net, value in CAP_BIAS.items():
        if net != "vss":
            lines.append(f"vb_{net} b_{net} 0 {value}")
    probes = []
    for node, cell, aliases, count in (("a", "dpi_synapse", ("a",), 1),
                                       ("syn", "dpi_synapse", ("syn",), 1),
                                       ("mem", "lif_neuron", ("mem",), 1),
                                       ("mem", "dpi_synapse", ("post",), 2)):
        for name, kind, nets, w, l in CELLS[cell].DEVICES:
            if kind.startswith("cap") or not any(n in aliases for n in nets):
                continue
            label = f"{node}_{name}"
            mapped = [f"t_{label}" if n in aliases else ("0" if n == "vss" else f"b_{n}")
                      for n in nets]
            lines.append(f"vt_{label} t_{label} 0 {CAP_BIAS[node]} ac 1")
            lines.append(f"x_{label} {' '.join(mapped)} sky130_fd_pr__{kind} w={w:g} l={l:g}")
            probes.append((label, node, name, count))
    lines += [".control", "ac lin 1 1e6 1e6"]
    for label, *_ in probes:
        lines.append(f"let c_{label} = -imag(i(vt_{label}))/(2*pi*1e6)")
        lines.append(f"print c_{label}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def fit_caps():
    deck, probes = cap_deck()
    stdout, _ = ngspice(deck)
    values = measures(stdout, [f"c_{p[0]}" for p in probes])
    caps = {"a": {}, "syn": {}, "mem": {}}
    for label, node, name, count in probes:
        caps[node][name if count == 1 else f"{count}x{name}"] = count * values[f"c_{label}".lower()]
    return caps


def fit():
    with ThreadPoolExecutor(4) as pool:
        caps = pool.submit(fit_caps)
        fits = list(pool.map(fit_device, OWNER))
        caps = caps.result()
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


def main(argv):
    if "--fit" in argv:
        fit()
        return
    for name, value in report().items():
        if isinstance(value, str):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])

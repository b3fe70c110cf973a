# ==============================================================================
# tests/support.py   shared traces and bench script loading
# ==============================================================================

import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STEP  = 1e-12
SLEW  = 20e-12


def bench_module(name):
    """A post script of benches/ as a module, since benches/ is no package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trace(*pulses, end=2e-9):
    """Trapezoids (start, plateau, peak) on a 1 ps grid; the width at half peak is plateau + SLEW."""
    t = np.arange(0.0, end + STEP / 2, STEP)
    v = np.zeros_like(t)
    for start, plateau, peak in pulses:
        corners = [start, start + SLEW, start + SLEW + plateau, start + 2 * SLEW + plateau]
        v = np.maximum(v, np.interp(t, corners, [0.0, peak, peak, 0.0], left=0.0, right=0.0))
    return t, v


def deck_counts(folder, deck):
    """count and fired that a small spike-count deck prints; any ngspice error or warning fails."""
    path = Path(folder) / "count.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=60)
    found = re.findall(r"(?m)^(count|fired) = (\S+)$", done.stdout)
    failed = re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr)
    assert done.returncode == 0 and not failed and len(found) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in found}

# ==============================================================================
# benches/delaytap.py   delays, width and edges of one delay tap
# ==============================================================================

import sys
from pathlib import Path

from inilay import cases, waves

COLUMNS  = ["v(src)", "v(in)", "v(out)", "v(next)", "v(pre_o)"]
FIELDS   = ["t_start", "t_w", "t_s", "t_stop"]
LOW      = 0.1
HIGH     = 0.9
EDGE_TOL = 1e-12

# Bounds that only a broken tap or a broken run reaches. None is a
# requirement of the line, which has no row yet.
DELAY_PS = (0.0, 250.0)
WIDTH_NS = (0.8, 1.2)
EDGE_PS  = (0.0, 150.0)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def full_pulse(name, t, v, vdd):
    """Rise and fall at half supply of the one pulse of v, which starts and ends low and swings fully.

    Also the 10 to 90 % rise and 90 to 10 % fall times.
    """
    found = waves.spans(t, v, vdd / 2)
    if len(found) != 1:
        raise waves.WaveError(f"{name}: {len(found)} pulses above {vdd / 2:g} V, 1 expected")
    if v[0] > LOW * vdd or v[-1] > LOW * vdd:
        raise waves.WaveError(f"{name}: starts at {v[0]:.4f} V and ends at {v[-1]:.4f} V, "
                              f"not both below {LOW * vdd:.4f} V")
    highs = waves.spans(t, v, HIGH * vdd)
    lows = waves.spans(t, v, LOW * vdd)
    if len(highs) != 1 or len(lows) != 1:
        raise waves.WaveError(f"{name}: {len(highs)} stretches above {HIGH * vdd:.4f} V and {len(lows)} "
                              f"above {LOW * vdd:.4f} V, 1 and 1 expected")
    rise, fall = found[0]
    return rise, fall, highs[0][0] - lows[0][0], lows[0][1] - highs[0][1]


def check_source(t, v, record, vdd):
    """The ideal pulse as the record asks, so that a stale or wrong wave cannot pass."""
    rise, fall, _, _ = full_pulse("src", t, v, vdd)
    start, width, slew = record["t_start"], record["t_w"], record["t_s"]
    if abs(rise - start - slew / 2) > EDGE_TOL or abs(fall - rise - width) > EDGE_TOL:
        raise waves.WaveError(f"src: pulse from {rise * 1e9:.4f} to {fall * 1e9:.4f} ns, not "
                              f"from {(start + slew / 2) * 1e9:.4f} to {(start + slew / 2 + width) * 1e9:.4f} ns")


def check_detector(t, pre_n, vdd):
    """The pulse generator on the tap's output gives exactly one pulse."""
    count = len(waves.lows(t, pre_n, vdd / 2))
    if pre_n[0] < HIGH * vdd or count != 1:
        raise waves.WaveError(f"pre_o: starts at {pre_n[0]:.4f} V with {count} pulses, "
                              f"1 pulse from rest above {HIGH * vdd:.4f} V expected")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(wave, vdd):
    """Delays of both edges, width and edges of out, from in to out of the tap under test."""
    t = wave["time"]
    in_rise, in_fall, _, _ = full_pulse("in", t, wave["v(in)"], vdd)
    out_rise, out_fall, rise_time, fall_time = full_pulse("out", t, wave["v(out)"], vdd)
    full_pulse("next", t, wave["v(next)"], vdd)
    check_detector(t, wave["v(pre_o)"], vdd)
    return {
        "tap_delay_ps":      (out_rise - in_rise) * 1e12,
        "tap_delay_fall_ps": (out_fall - in_fall) * 1e12,
        "tap_width_ns":      (out_fall - out_rise) * 1e9,
        "tap_rise_ps":       rise_time * 1e12,
        "tap_fall_ps":       fall_time * 1e12,
    }


def check_bounds(found):
    """Each figure above the lower end of its range and at most at its upper end."""
    bounds = {"tap_delay_ps": DELAY_PS, "tap_delay_fall_ps": DELAY_PS, "tap_width_ns": WIDTH_NS,
              "tap_rise_ps": EDGE_PS, "tap_fall_ps": EDGE_PS}
    for name, (least, most) in bounds.items():
        if not least < found[name] <= most:
            raise waves.WaveError(f"{name} = {found[name]:.4f} is outside {least:g} to {most:g}")


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record and source
    path = folder / "source.txt"
    record = cases.read_record(path, FIELDS)
    if list(record) != ["source"]:
        raise waves.WaveError(f"{path}: records {' '.join(record)}, source alone expected")
    record = record["source"]
    wave = waves.read(folder / "wave.txt", COLUMNS)
    waves.check_span("wave.txt", wave["time"], record["t_stop"])
    check_source(wave["time"], wave["v(src)"], record, vdd)

    # figures, printed before their bounds are judged
    found = figures(wave, vdd)
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")
    check_bounds(found)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"delaytap: {error}")

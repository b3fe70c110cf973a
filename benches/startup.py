# ==============================================================================
# benches/startup.py   output spikes of the start-up bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from inilay import cases, waves

T_RAMP    = 100e-9
T_RST_MIN = 2e-6
T_READY   = 6e-9
T_WIDTH   = 1e-9
T_PARK    = 1.0
T_TAIL    = 8e-9
FIELDS    = ["t_ramp", "t_rst", "t_a", "t_a2", "t_b", "t_w", "t_stop"]
COLUMNS   = ["v(out)", "v(ina)", "v(inb)", "v(rst)", "v(vdd)", "v(xdut.mem)"]
SLEW      = 30e-12
RAMP_TOL  = 1e-12
LEVEL_TOL = 1e-6

# A pulse, second A pulse and B pulse after t_first
CASES = {
    "quiet":    (0.0,    20e-9,  24e-9),
    "near_0":   (0.0,    T_PARK, 0.0),
    "near_pos": (0.0,    T_PARK, 0.5e-9),
    "near_neg": (0.5e-9, T_PARK, 0.0),
}
QUIET = "quiet"


def expected():
    t_rst = T_RAMP + T_RST_MIN
    t_first = t_rst + T_READY
    return {name: {"t_ramp": T_RAMP, "t_rst": t_rst, "t_a": t_first + delay_a, "t_a2": t_first + delay_a2,
                   "t_b": t_first + delay_b, "t_w": T_WIDTH,
                   "t_stop": t_first + delay_a + delay_b + T_WIDTH + T_TAIL}
            for name, (delay_a, delay_a2, delay_b) in CASES.items()}


def check_supplies(name, wave, case, vdd):
    """vdd ramps from 0 to its level by t_ramp, and rst follows it and falls once at t_rst."""
    t = wave["time"]
    ramp = vdd * np.minimum(t / case["t_ramp"], 1.0)
    if np.max(np.abs(wave["v(vdd)"] - ramp)) > LEVEL_TOL:
        raise waves.WaveError(f"{name}: vdd does not ramp from 0 to {vdd:g} V by {case['t_ramp'] * 1e9:g} ns")
    high = waves.spans(t, wave["v(rst)"], vdd / 2)
    if len(high) != 1:
        raise waves.WaveError(f"{name}: rst is high {len(high)} times, once expected")
    (rise, fall), = high
    if abs(rise - case["t_ramp"] / 2) > RAMP_TOL or abs(fall - case["t_rst"] - SLEW / 2) > RAMP_TOL:
        raise waves.WaveError(f"{name}: rst high from {rise * 1e9:.4f} to {fall * 1e9:.4f} ns, not "
                              f"{case['t_ramp'] / 2 * 1e9:.4f} to {(case['t_rst'] + SLEW / 2) * 1e9:.4f} ns")
    return fall


def case_figures(folder, name, case, vdd):
    """Excursions once the supply is up, firing spikes, excursions while rst is held, and the membrane's low.

    An input whose start the record puts at or past the stop time is parked.
    """
    wave = waves.read(Path(folder) / f"wave_{name}.txt", COLUMNS)
    t = wave["time"]
    waves.check_span(name, t, case["t_stop"])
    released = check_supplies(name, wave, case, vdd)
    stop = case["t_stop"]
    asked_a = [pulse for start in (case["t_a"], case["t_a2"]) for pulse in cases.asked_pulse(start, case["t_w"], stop)]
    asked_b = cases.asked_pulse(case["t_b"], case["t_w"], stop)
    cases.check_inputs(name, wave, asked_a, asked_b, vdd)
    held, up = t <= released, t >= case["t_ramp"]
    return {
        "excursions":      cases.excursions(t[up], wave["v(out)"][up], vdd),
        "full_spikes":     len(cases.spike_times(t, wave["v(out)"], vdd)),
        "rst_excursions":  cases.excursions(t[held], wave["v(out)"][held], vdd),
        "mem_min_v":       float(wave["v(xdut.mem)"][~held].min()),
    }


def near_miss(figures):
    """1 unless a near pair gave exactly one firing spike and nothing else above 0.2 VDD."""
    return int(figures["full_spikes"] != 1 or figures["excursions"] != 1)


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    table = expected()
    cases.check_record(folder / "cases.txt", cases.read_record(folder / "cases.txt", FIELDS), table)

    # excursions of the quiet case, and each near pair that did not fire once
    found = {name: case_figures(folder, name, case, vdd) for name, case in table.items()}
    near = {name: figures for name, figures in found.items() if name != QUIET}
    quiet = found[QUIET]["excursions"]
    misses = sum(near_miss(figures) for figures in near.values())
    print(f"spikes = {quiet + misses}")
    print(f"quiet_spikes = {quiet}")
    print(f"near_misses = {misses}")
    for name, figures in near.items():
        print(f"full_spikes_{name} = {figures['full_spikes']}")
    print(f"rst_excursions = {sum(figures['rst_excursions'] for figures in found.values())}")
    print(f"mem_min_quiet_v = {found[QUIET]['mem_min_v']:.4f}")
    print(f"t_rst_min_ns = {T_RST_MIN * 1e9:g}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"startup: {error}")

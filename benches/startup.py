# ==============================================================================
# benches/startup.py   output spikes of the start-up bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from inilay import cases, waves

T_RAMP    = 100e-9
T_RST_MIN = 500e-9
T_READY   = 6e-9
T_WIDTH   = 1e-9
T_PARK    = 1.0
T_TAIL    = 8e-9
FIELDS    = ["t_ramp", "t_rst", "t_a", "t_a2", "t_b", "t_w", "t_stop"]
COLUMNS   = ["v(out)", "v(ina)", "v(inb)", "v(rst)", "v(vdd)", "v(xdut.mem)"]
SLEW      = 30e-12
RAMP_TOL  = 1e-12
LEVEL_TOL = 1e-6

# second A pulse and the B pulse after the first A pulse
CASES = {
    "quiet": (20e-9, 24e-9),
    "near":  (T_PARK, 0.0),
}


def expected():
    t_rst = T_RAMP + T_RST_MIN
    t_first = t_rst + T_READY
    return {name: {"t_ramp": T_RAMP, "t_rst": t_rst, "t_a": t_first, "t_a2": t_first + delay_a2,
                   "t_b": t_first + delay_b, "t_w": T_WIDTH,
                   "t_stop": t_first + (0.0 if delay_a2 >= T_PARK else delay_b) + T_WIDTH + T_TAIL}
            for name, (delay_a2, delay_b) in CASES.items()}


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
    """Spikes over the whole run, excursions while rst is held and the membrane's low after it."""
    wave = waves.read(Path(folder) / f"wave_{name}.txt", COLUMNS)
    t = wave["time"]
    released = check_supplies(name, wave, case, vdd)
    asked_a = [(start, case["t_w"]) for start in (case["t_a"], case["t_a2"]) if start < t[-1]]
    asked_b = [(case["t_b"], case["t_w"])] if case["t_b"] < t[-1] else []
    cases.check_inputs(name, wave, asked_a, asked_b, vdd)
    held = t <= released
    return {
        "spikes":          len(cases.spike_times(name, t, wave["v(out)"])),
        "rst_excursions":  cases.excursions(t[held], wave["v(out)"][held], vdd),
        "mem_min_v":       float(wave["v(xdut.mem)"][~held].min()),
    }


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    table = expected()
    cases.check_record(folder / "cases.txt", cases.read_record(folder / "cases.txt", FIELDS), table)

    # spikes of each case
    found = {name: case_figures(folder, name, case, vdd) for name, case in table.items()}
    print(f"spikes = {found['quiet']['spikes']}")
    print(f"near_spikes = {found['near']['spikes']}")
    print(f"rst_excursions = {sum(figures['rst_excursions'] for figures in found.values())}")
    print(f"mem_min_quiet_v = {found['quiet']['mem_min_v']:.4f}")
    print(f"t_rst_min_ns = {T_RST_MIN * 1e9:g}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"startup: {error}")

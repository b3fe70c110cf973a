# ==============================================================================
# benches/static.py   static supply current of the detector
# ==============================================================================

import sys
from pathlib import Path

from inilay import cases, supply, waves

T_START  = 50e-9
T_END    = 250e-9
SETTLED  = 0.005
MEAS_TOL = 1e-4
FIELDS   = ["t_start", "t_end", "charge"]
COLUMNS  = ["i(vdd)", "v(out)", "v(ina)", "v(inb)", "v(rst)"]

# rst held high over the window, or released before it
STATES   = {"rst": True, "idle": False}


def check_rst(name, held, t, rst, vdd):
    """rst stays on the side of half supply that the run claims over the whole window."""
    inside = (t >= T_START) & (t <= T_END)
    if not inside.any():
        raise waves.WaveError(f"{name}: no sample inside the window")
    high = rst[inside] > vdd / 2
    if held and not high.all():
        raise waves.WaveError(f"{name}: rst is low inside the window, where it is held high")
    if not held and high.any():
        raise waves.WaveError(f"{name}: rst is high inside the window, after it has been released")


def static_current(state, wave, deck_charge, vdd):
    """Supply current averaged over the settled window, held against the deck's charge."""
    name = f"wave_{state}.txt"
    t = wave["time"]
    cases.check_inputs(name, wave, [], [], vdd)
    check_rst(name, STATES[state], t, wave["v(rst)"], vdd)
    spikes = cases.spike_times(t, wave["v(out)"], vdd)
    if spikes:
        raise waves.WaveError(f"{name}: {len(spikes)} output spikes with the inputs idle")
    current = supply.settled(t, -wave["i(vdd)"], T_START, T_END, SETTLED)
    deck = -deck_charge / (T_END - T_START)
    if abs(current - deck) > MEAS_TOL * current:
        raise waves.WaveError(f"{name}: {current * 1e6:.4f} uA over the window, the deck's charge gives "
                              f"{deck * 1e6:.4f} uA")
    return current


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    path = folder / "charge.txt"
    record = cases.read_record(path, FIELDS)
    cases.check_record(path, record, {state: {"t_start": T_START, "t_end": T_END} for state in STATES})

    # average over each window, the worse one as the figure
    currents = {}
    for state in STATES:
        wave = waves.read(folder / f"wave_{state}.txt", COLUMNS)
        currents[state] = static_current(state, wave, record[state]["charge"], vdd)
    for state, current in currents.items():
        print(f"current_{state}_ua = {current * 1e6:.4f}")
    print(f"current_ua = {max(currents.values()) * 1e6:.4f}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"static: {error}")

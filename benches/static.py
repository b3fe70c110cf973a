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
COLUMNS  = ["i(vdd)", "v(out)", "v(ina)", "v(inb)"]


def static_current(wave, deck_charge, vdd):
    """Supply current averaged over the settled window, held against the deck's charge."""
    name = "wave_idle.txt"
    t = wave["time"]
    cases.check_inputs(name, wave, [], [], vdd)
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
    cases.check_record(path, record, {"idle": {"t_start": T_START, "t_end": T_END}})

    # average over the window
    wave = waves.read(folder / "wave_idle.txt", COLUMNS)
    print(f"current_ua = {static_current(wave, record['idle']['charge'], vdd) * 1e6:.4f}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"static: {error}")

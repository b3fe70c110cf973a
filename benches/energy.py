# ==============================================================================
# benches/energy.py   supply energy per output spike above static
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from inilay import cases, supply, waves

PAIRS     = 20
T_FIRST   = 7e-9
T_PERIOD  = 20e-9
T_WIDTH   = 1e-9
T_START   = T_FIRST - 0.5e-9
T_END     = T_FIRST + PAIRS * T_PERIOD + 20e-9
T_STOP    = T_END + 1e-9
T_REST    = 2e-9
REST_TOL  = 0.01
MEAS_TOL  = 1e-4
FIELDS    = ["t_start", "t_end", "charge"]
COLUMNS   = ["i(vdd)", "v(out)", "v(ina)", "v(inb)"]


def charges(folder, record, vdd):
    """Supply charge of the idle and the burst run over the window, recounted from the waves."""
    found = {}
    for name in ("idle", "burst"):
        wave = waves.read(Path(folder) / f"wave_{name}.txt", COLUMNS)
        t, current = wave["time"], -wave["i(vdd)"]
        total = supply.charge(t, current, T_START, T_END)
        deck = -record[name]["charge"]
        if abs(total - deck) > MEAS_TOL * abs(total):
            raise waves.WaveError(f"wave_{name}.txt: {total * 1e12:.4f} pC over the window, "
                                  f"the deck measured {deck * 1e12:.4f} pC")
        found[name] = (wave, total)
    return found


def burst_spikes(wave, vdd):
    """Output spikes of the burst, which must give exactly one for each pair."""
    spikes, counts, early = cases.burst_figures("wave_burst.txt", wave, T_FIRST, T_PERIOD, T_WIDTH, PAIRS, vdd, T_STOP)
    missed = [str(k + 1) for k, count in enumerate(counts) if count != 1]
    if early or missed:
        raise waves.WaveError(f"wave_burst.txt: {early} spikes before the first pair, "
                              f"pairs {', '.join(missed) or 'none'} without exactly one spike")
    if any(spike > T_END - T_REST for spike in spikes):
        raise waves.WaveError("wave_burst.txt: a spike rises in the last 2 ns of the window")
    return len(spikes)


def check_rest(wave, static):
    """The burst run draws the static current again at the end of the window."""
    t, current = wave["time"], -wave["i(vdd)"]
    rest = supply.average(t, current, T_END - T_REST, T_END)
    if abs(rest - static) > REST_TOL * static:
        raise waves.WaveError(f"wave_burst.txt: {rest * 1e6:.3f} uA at the end of the window, "
                              f"not back at the static {static * 1e6:.3f} uA")
    return rest


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    path = folder / "charge.txt"
    record = cases.read_record(path, FIELDS)
    window = {"t_start": T_START, "t_end": T_END}
    cases.check_record(path, record, {"idle": window, "burst": window})

    # charges, inputs and spikes
    found = charges(folder, record, vdd)
    idle, idle_charge = found["idle"]
    burst, burst_charge = found["burst"]
    cases.check_inputs("wave_idle.txt", idle, [], [], vdd)
    waves.check_span("wave_idle.txt", idle["time"], T_STOP)
    if cases.excursions(idle["time"], idle["v(out)"], vdd):
        raise waves.WaveError("wave_idle.txt: out rises above 0.2 VDD with the inputs idle")
    spikes = burst_spikes(burst, vdd)

    # energy above static
    duration = T_END - T_START
    static = idle_charge / duration
    rest = check_rest(burst, static)
    energy = supply.energy_per_spike(burst_charge, static, duration, vdd, spikes)
    print(f"static_ua = {static * 1e6:.4f}")
    print(f"rest_ua = {rest * 1e6:.4f}")
    print(f"window_ns = {duration * 1e9:.3f}")
    print(f"burst_charge_pc = {burst_charge * 1e12:.5f}")
    print(f"idle_charge_pc = {idle_charge * 1e12:.5f}")
    print(f"spikes = {spikes}")
    print(f"per_spike_pj = {energy * 1e12:.5f}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"energy: {error}")

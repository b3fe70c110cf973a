# ==============================================================================
# benches/single.py   output spikes of lone spikes and runts
# ==============================================================================

import sys
from pathlib import Path

from inilay import cases, waves

T_FIRST = 0.5e-9
T_WIDTH = 1e-9
T_RUNT  = 50e-12
T_PARK  = 1.0
T_TAIL  = 8e-9
FIELDS  = ["t_a", "t_b", "t_wa", "t_wb", "t_stop"]
COLUMNS = [*cases.PAIR_COLUMNS, "v(xdut.pa)", "v(xdut.pb)"]

# start of A and B after t_first, and their widths
CASES = {
    "a":      (0.0,    T_PARK, T_WIDTH, T_WIDTH),
    "b":      (T_PARK, 0.0,    T_WIDTH, T_WIDTH),
    "runt_a": (0.0,    0.0,    T_RUNT,  T_WIDTH),
    "runt_b": (0.0,    0.0,    T_WIDTH, T_RUNT),
}
RUNTS = {"runt_a": "v(xdut.pa)", "runt_b": "v(xdut.pb)"}


def expected():
    return {name: {"t_a": T_FIRST + delay_a, "t_b": T_FIRST + delay_b, "t_wa": width_a, "t_wb": width_b,
                   "t_stop": T_FIRST + T_WIDTH + T_TAIL}
            for name, (delay_a, delay_b, width_a, width_b) in CASES.items()}


def generator_pulses(wave, port, vdd):
    """Active-low pulses that a pulse generator gave."""
    return len(cases.pulses(wave["time"], vdd - wave[port], vdd))


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    table = expected()
    cases.check_record(folder / "cases.txt", cases.read_record(folder / "cases.txt", FIELDS), table)

    # spikes of each case, and pulses that runts drew from their generators
    found, runt_pulses = {}, 0
    for name, case in table.items():
        wave, found[name] = cases.pair_figures(folder, name, case, vdd, COLUMNS)
        if name in RUNTS:
            runt_pulses += generator_pulses(wave, RUNTS[name], vdd)
    cases.print_totals(found)
    print(f"runt_pulses = {runt_pulses}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"single: {error}")

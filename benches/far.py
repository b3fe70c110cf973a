# ==============================================================================
# benches/far.py   output spikes of the far pair bench
# ==============================================================================

import sys
from pathlib import Path

from inilay import cases, waves

T_FIRST = 0.5e-9
T_WIDTH = 1e-9
T_TAIL  = 8e-9
FIELDS  = ["t_a", "t_b", "t_wa", "t_wb", "t_stop"]

# separation of each pair in ns, A leading
PAIRS = {
    "p4":    4.0,
    "p6":    6.0,
    "p10":  10.0,
    "p20":  20.0,
    "m4":   -4.0,
    "m6":   -6.0,
    "m10": -10.0,
    "m20": -20.0,
}


def expected():
    """What the deck should have applied in each case, in seconds."""
    table = {}
    for name, separation in PAIRS.items():
        lead = abs(separation) * 1e-9
        table[name] = {
            "t_a":    T_FIRST + (lead if separation < 0 else 0.0),
            "t_b":    T_FIRST + (lead if separation > 0 else 0.0),
            "t_wa":   T_WIDTH,
            "t_wb":   T_WIDTH,
            "t_stop": T_FIRST + lead + T_TAIL,
        }
    return table


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    table = expected()
    cases.check_record(folder / "cases.txt", cases.read_record(folder / "cases.txt", FIELDS), table)

    # spikes of each pair
    found = {name: cases.pair_figures(folder, name, case, vdd)[1] for name, case in table.items()}
    cases.print_totals(found)

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"far: {error}")

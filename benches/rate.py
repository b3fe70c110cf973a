# ==============================================================================
# benches/rate.py   highest rate of coincident pairs that each fire once
# ==============================================================================

import sys
from pathlib import Path

from inilay import cases, waves

RATES   = [50, 100, 200, 300, 400, 500, 600]
PAIRS   = 20
T_FIRST = 7e-9
T_WIDTH = 1e-9
T_TAIL  = 6e-9
LOW_MIN = 0.5e-9
FIELDS  = ["t_period", "t_w", "t_stop", "crossings"]
COLUMNS = ["v(out)", "v(ina)", "v(inb)"]


def expected(count):
    """What the deck should have applied in its first count bursts, crossings aside."""
    table = {}
    for rate in RATES[:count]:
        period = 1e-6 / rate
        table[f"r{rate}"] = {"t_period": period, "t_w": T_WIDTH, "t_stop": T_FIRST + PAIRS * period + T_TAIL}
    return table


def check_bursts(path, record):
    """The deck ran the rates in order and stopped at the first burst that did not cross once a pair."""
    if len(record) > len(RATES):
        raise waves.WaveError(f"{path}: {len(record)} bursts, at most {len(RATES)} expected")
    table = expected(len(record))
    cases.check_record(path, record, table)
    for name, values in table.items():
        if values["t_period"] - values["t_w"] < LOW_MIN:
            raise waves.WaveError(f"{name}: inputs low for {(values['t_period'] - values['t_w']) * 1e9:.3f} ns, "
                                  f"less than {LOW_MIN * 1e9:g} ns")

    crossings = [values["crossings"] for values in record.values()]
    for name, count in zip(record, crossings):
        if count < 0 or count != int(count):
            raise waves.WaveError(f"{path}: {name} crossing count {count:g} is no count")
    for name, count in zip(list(record)[:-1], crossings[:-1]):
        if count != PAIRS:
            raise waves.WaveError(f"{path}: the deck found {count:g} crossings at {name} and went on")
    if len(record) < len(RATES) and crossings[-1] == PAIRS:
        raise waves.WaveError(f"{path}: the deck stopped after {list(record)[-1]} with {PAIRS} crossings")
    return table


def max_rate(passed):
    """Highest rate below the first failing one, 0 when the lowest fails.

    passed holds (rate, every pair fired once) in rising order.
    """
    best = 0
    for rate, ok in passed:
        if not ok:
            return best
        best = rate
    return best


def burst(folder, name, case, crossings, vdd):
    """Pairs of one burst that gave exactly one spike, and spikes before the first pair.

    The deck's count of crossings is held against the wave's.
    """
    wave = waves.read(Path(folder) / f"wave_{name[1:]}.txt", COLUMNS)
    _, counts, early = cases.burst_figures(name, wave, T_FIRST, case["t_period"], case["t_w"], PAIRS, vdd,
                                         case["t_stop"])
    level = waves.SPIKE_HIGH * vdd
    found = len(waves.spans(wave["time"], wave["v(out)"], level))
    if found != crossings:
        raise waves.WaveError(f"{name}: the deck counted {crossings:g} crossings of {level:.4f} V, "
                              f"the wave holds {found}")
    return sum(count == 1 for count in counts), early


def main():
    folder = Path(waves.environment("SIGNOFF_DIR"))
    vdd = float(waves.environment("SIGNOFF_VDD"))

    # record of the deck
    path = folder / "bursts.txt"
    record = cases.read_record(path, FIELDS)
    table = check_bursts(path, record)

    # pairs that fired once in each burst
    passed = []
    for name, case in table.items():
        good, early = burst(folder, name, case, record[name]["crossings"], vdd)
        print(f"good_pairs_{name[1:]}mhz = {good}")
        print(f"early_spikes_{name[1:]}mhz = {early}")
        passed.append((int(name[1:]), good == PAIRS and early == 0))
    print(f"max_rate_mhz = {max_rate(passed)}")

    # simulation time
    start, end = waves.stamps(folder / "clock.txt", 2)
    print(f"sim_s = {end - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"rate: {error}")

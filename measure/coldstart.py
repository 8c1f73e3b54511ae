"""Cold start figures: the first power-good rise, and the store and shunt current around it."""

import sys

import numpy as np

from measure import waves
from measure.pgood import FLOOR_V

RELEASE_MIN_V = 1.0
AFTER_PG_S = 10e-6
SHUNT_WINDOW_S = 10e-9
SHUNT_BELOW_V = 1.0
TABLE = "coldstart.txt"
SHUNT = "ishunt"


def first_rise(time, store, pg):
    """Index of power-good's first rise: pg above half of store once store has passed 0.2 V."""
    armed = store >= FLOOR_V
    high = pg > 0.5 * store
    hits = np.flatnonzero(armed & high)
    return int(hits[0]) if hits.size else None


def after_rise(time, store, index):
    """Sag below the level at the rise over the next 10 us, and the level 10 us after the rise."""
    end = time[index] + AFTER_PG_S
    if time[-1] < end:
        raise waves.MeasureError(
            f"the run ends {(time[-1] - time[index]) * 1e6:.3f} us after pg rises, not {AFTER_PG_S * 1e6:g} us")
    inside = (time >= time[index]) & (time <= end)
    sag = float(store[index] - np.min(store[inside]))
    return sag, float(np.interp(end, time, store))


def window_means(time, values, width):
    """Mean of values over [t - width, t] for every sample time t at least width into the run,
    and the index of the sample at or before each window's start."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    ends = np.flatnonzero(time >= time[0] + width)
    starts = time[ends] - width
    before = np.searchsorted(time, starts, side="right") - 1
    at_start = np.interp(starts, time, values)
    charge_start = charge[before] + (starts - time[before]) * (values[before] + at_start) / 2
    return ends, before, (charge[ends] - charge_start) / width


def rise_shunt(time, store, shunt):
    """Largest 10 ns mean of the shunt current over windows in which store stays below 1.0 V."""
    ends, before, means = window_means(time, shunt, SHUNT_WINDOW_S)
    above = np.concatenate(([0], np.cumsum(store >= SHUNT_BELOW_V)))
    below = above[ends + 1] - above[before] == 0
    if not np.any(below):
        raise waves.MeasureError(f"no {SHUNT_WINDOW_S * 1e9:g} ns window with store below {SHUNT_BELOW_V} V")
    return float(np.max(means[below]))


def figures(table, after_pg=False):
    time, store, pg = table["time"], table["v(store)"], table["v(pg)"]
    index = first_rise(time, store, pg)
    if after_pg and index is None:
        raise waves.MeasureError("pg never rises")
    if not after_pg:
        yield "store_end_v", float(store[-1])
    if index is None:
        return
    level = float(store[index])
    yield "v_pg_v", level

    # An early power-good is a false start, so it gets no time.
    if level >= RELEASE_MIN_V:
        yield "t_pg_us", float(time[index]) * 1e6

    if after_pg:
        sag, end_level = after_rise(time, store, index)
        yield "sag_mv", sag * 1e3
        yield "v_end_v", end_level
        yield "rise_shunt_ua", rise_shunt(time, store, table[SHUNT]) * 1e6


def measure(after_pg=False):
    names = ["v(store)", "v(pg)"] + ([SHUNT] if after_pg else [])
    table = waves.read(waves.run_folder() / TABLE, names)
    return list(figures(table, after_pg))


def main(arguments):
    """With --after-pg, the figures of a run that goes on 10 us past the rise (coldstart0)."""
    if arguments not in ([], ["--after-pg"]):
        sys.exit("usage: python3 -m measure.coldstart [--after-pg]")
    waves.main(lambda: measure(bool(arguments)))


if __name__ == "__main__":
    main(sys.argv[1:])

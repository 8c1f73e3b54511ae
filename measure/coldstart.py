"""Cold start figures: time to the first power-good rise and the storage level there."""

import numpy as np

from measure import waves
from measure.pgood import FLOOR_V

RELEASE_MIN_V = 1.0


def first_rise(time, store, pg):
    """Index of power-good's first rise: pg above half of store once store has passed 0.2 V."""
    armed = store >= FLOOR_V
    high = pg > 0.5 * store
    hits = np.flatnonzero(armed & high)
    return int(hits[0]) if hits.size else None


def figures(table):
    time, store, pg = table["time"], table["v(store)"], table["v(pg)"]
    yield "store_end_v", float(store[-1])
    index = first_rise(time, store, pg)
    if index is None:
        return
    level = float(store[index])
    yield "v_pg_v", level

    # An early power-good is a false start, so it gets no time.
    if level >= RELEASE_MIN_V:
        yield "t_pg_us", float(time[index]) * 1e6


def measure():
    table = waves.read(waves.run_folder() / "coldstart.txt", ["v(store)", "v(pg)"])
    return figures(table)


if __name__ == "__main__":
    waves.main(measure)

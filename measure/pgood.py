"""Power-good rise and hysteresis from the storage ramp."""

import numpy as np

from measure import waves

FLOOR_V = 0.2


def _crossing(store, level, index):
    """Storage voltage where level (pg less half of store) changes sign between index - 1 and index."""
    share = level[index - 1] / (level[index - 1] - level[index])
    return store[index - 1] + share * (store[index] - store[index - 1])


def thresholds(store, pg):
    """Rise and fall of pg through half of store, as (rise_v, fall_v)."""
    level = pg - store / 2
    high = level > 0
    peak = int(np.argmax(store))
    if peak == len(store) - 1:
        raise waves.MeasureError("the storage ramp never turns down")

    # rise, counted from the floor on the up ramp
    above = np.nonzero(store[: peak + 1] >= FLOOR_V)[0]
    if len(above) == 0:
        raise waves.MeasureError(f"store never reaches {FLOOR_V} V")
    start = int(above[0])
    if start > 0:
        floor_level = np.interp(FLOOR_V, store[start - 1 : start + 1], level[start - 1 : start + 1])
    else:
        floor_level = level[0]
    if floor_level > 0:
        rise, rose = FLOOR_V, start
    else:
        ups = [k for k in range(start + 1, peak + 1) if high[k] and not high[k - 1]]
        if not ups:
            raise waves.MeasureError("pg never rises on the up ramp")
        rose = ups[0]
        rise = _crossing(store, level, rose)

    # pg must hold from its rise to the top of the ramp
    if not high[rose:peak + 1].all():
        raise waves.MeasureError("pg falls again on the up ramp")

    # fall, the first downward crossing on the down ramp
    downs = [k for k in range(peak + 1, len(store)) if high[k - 1] and not high[k]]
    if not downs or store[downs[0]] < FLOOR_V and store[downs[0] - 1] < FLOOR_V:
        raise waves.MeasureError(f"pg never falls on the down ramp above {FLOOR_V} V")
    fell = downs[0]
    fall = _crossing(store, level, fell)

    # no second rise while store is still above the floor
    later = np.nonzero(high[fell:] & (store[fell:] > FLOOR_V))[0]
    if len(later):
        raise waves.MeasureError(f"pg rises again on the down ramp at {store[fell + later[0]]:.3f} V")
    return rise, fall


def measure(folder=None):
    table = waves.read((folder or waves.run_folder()) / "pgood.txt", ["v(store)", "v(pg)"])
    rise, fall = thresholds(table["v(store)"], table["v(pg)"])
    yield "rise_v", rise
    yield "hyst_v", rise - fall


if __name__ == "__main__":
    waves.main(measure)

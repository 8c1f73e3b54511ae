"""Limiter thresholds from the limstatic bench's DC sweep of store."""

import numpy as np

from measure import waves

ONSET_A = 1e-6
CLAMP100_A = 100e-6
CLAMP_A = 1e-3

# A DC sweep may not step back by more than this: the shunt current rises with store.
BACKSTEP_A = 1e-9


def crossing(store, current, level):
    """Store voltage where the shunt current first reaches level, interpolated between steps."""
    above = np.flatnonzero(current >= level)
    if above.size == 0:
        raise waves.MeasureError(f"the shunt current never reaches {level:g} A (at most {current.max():.3g} A)")
    index = int(above[0])
    if index == 0:
        raise waves.MeasureError(f"the shunt current is already {current[0]:.3g} A at {store[0]:.3f} V, the start of the sweep")
    share = (level - current[index - 1]) / (current[index] - current[index - 1])
    return float(store[index - 1] + share * (store[index] - store[index - 1]))


def figures(table):
    store, shunt, hold, tail = table["v-sweep"], table["ishunt"], table["ihold"], table["itail"]
    steps = np.flatnonzero(np.diff(shunt) < -BACKSTEP_A)
    if steps.size:
        raise waves.MeasureError(f"the shunt current falls as store rises at {store[steps[0]]:.4f} V")
    if np.any(tail <= 0):
        raise waves.MeasureError("the tail current is not positive over the sweep")

    onset = crossing(store, shunt, ONSET_A)
    hold_at_onset = float(np.interp(onset, store, hold))
    tail_at_onset = float(np.interp(onset, store, tail))
    return [
        ("onset_v", onset),
        ("clamp100_v", crossing(store, shunt, CLAMP100_A)),
        ("clamp_v", crossing(store, shunt, CLAMP_A)),
        ("hold_onset_pct", 100 * hold_at_onset / tail_at_onset),
        ("hold_onset_na", hold_at_onset * 1e9),
        ("tail_onset_na", tail_at_onset * 1e9),
    ]


def measure(folder=None):
    table = waves.read((folder or waves.run_folder()) / "limstatic.txt", ["ishunt", "ihold", "itail"])
    return figures(table)


if __name__ == "__main__":
    waves.main(measure)

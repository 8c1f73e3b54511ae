"""Housekeeping current and shunt current from the iq bench."""

import numpy as np

from measure import waves

QUIESCENT = (200e-6, 300e-6)
SHUNT = (("ishunt_1v2_na", 350e-6, 400e-6), ("ishunt_1v1_na", 450e-6, 500e-6), ("ishunt_1v0_na", 550e-6, 600e-6))


def average(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], with the ends interpolated."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise waves.MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def measure(folder=None):
    table = waves.read((folder or waves.run_folder()) / "iq.txt", ["i(vsupply)", "i(vshunt)"])
    time = table["time"]

    # ngspice counts a source's current from its plus node through it, so drawn current is negative
    yield "iq_ua", -average(time, table["i(vsupply)"], *QUIESCENT) * 1e6
    for name, start, stop in SHUNT:
        yield name, average(time, table["i(vshunt)"], start, stop) * 1e9


if __name__ == "__main__":
    waves.main(measure)

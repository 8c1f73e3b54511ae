"""Housekeeping current, each block's share of it, and the shunt current from the iq bench."""

import numpy as np

from measure import waves

QUIESCENT = (200e-6, 300e-6)
SHUNT = (("ishunt_1v2_na", 350e-6, 400e-6), ("ishunt_1v1_na", 450e-6, 500e-6), ("ishunt_1v0_na", 550e-6, 600e-6))

# block and the zero-volt source in its store lead
SHARES = {
    "reference": "i(vreference)",
    "storage": "i(vstorage)",
    "divider": "i(vdivider)",
    "bias": "i(vbias)",
    "ota": "i(vota)",
    "shunt": "i(vshunt)",
    "pgood": "i(vpgood)",
    "load": "i(vload)",
}
SHARE_TOLERANCE_NA = 1.0


def average(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], with the ends interpolated."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise waves.MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def measure(folder=None):
    table = waves.read((folder or waves.run_folder()) / "iq.txt", ["i(vsupply)", *SHARES.values()])
    time = table["time"]

    # ngspice counts a source's current from its plus node through it, so drawn current is negative
    # in the supply and positive in the leads
    total = -average(time, table["i(vsupply)"], *QUIESCENT) * 1e9
    shares = {block: average(time, table[column], *QUIESCENT) * 1e9 for block, column in SHARES.items()}
    missing = total - sum(shares.values())
    if abs(missing) > SHARE_TOLERANCE_NA:
        raise waves.MeasureError(f"the blocks' shares add up to {total - missing:.1f} nA, not the {total:.1f} nA drawn")

    figures = [("iq_ua", total * 1e-3)]
    figures += [(f"iq_{block}_na", share) for block, share in shares.items()]
    for name, start, stop in SHUNT:
        figures.append((name, average(time, table["i(vshunt)"], start, stop) * 1e9))
    return figures


if __name__ == "__main__":
    waves.main(measure)

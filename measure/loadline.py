"""Held-store runs turned into operating points on a resistive load."""

import math
from dataclasses import dataclass

import numpy as np

from measure import pce, waves
from measure.model import source_peak, watts as available_watts

SOURCE_OHM = 50
WINDOW_CYCLES = 200
SETTLED_SHARE = 0.01
SETTLED_AMPS = 20e-9

HELD_COLUMNS = ["v(rf)", "i(v.xsource.vport)", "i(vhold)"]


def dbm(watts):
    if watts <= 0:
        raise waves.MeasureError("power is not positive")
    return 10 * math.log10(watts / 1e-3)


@dataclass(frozen=True)
class Held:
    level: float
    current: float
    early: float
    delivered: float
    impedance: complex

    @property
    def settled(self):
        return abs(self.early - self.current) <= SETTLED_SHARE * abs(self.current) + SETTLED_AMPS


def port_load(data, grid, window, frequency):
    """Power into the port and its impedance at the carrier, over a window of whole cycles."""
    delivered = float(np.mean(data["v(rf)"][window] * data["i(v.xsource.vport)"][window]))
    if delivered <= 0:
        raise waves.MeasureError("no power is delivered into the port")
    voltage = pce.fundamental(data["v(rf)"][window], frequency, grid[window])
    current = pce.fundamental(data["i(v.xsource.vport)"][window], frequency, grid[window])
    if abs(current) == 0:
        raise waves.MeasureError("no carrier current flows into the port")
    return delivered, complex(voltage / current)


def held(table, level, frequency):
    """Current into the held store over the last whole cycles, and over as many before them."""
    grid, data, points = pce.resample(table, frequency)
    cycles = len(grid) // points
    if cycles < 2 * WINDOW_CYCLES:
        raise waves.MeasureError(f"{cycles} carrier cycles recorded, {2 * WINDOW_CYCLES} needed")
    late = slice((cycles - WINDOW_CYCLES) * points, None)
    early = slice((cycles - 2 * WINDOW_CYCLES) * points, (cycles - WINDOW_CYCLES) * points)

    current = data["i(vhold)"]
    delivered, impedance = port_load(data, grid, late, frequency)
    return Held(level, float(np.mean(current[late])), float(np.mean(current[early])), delivered, impedance)


@dataclass(frozen=True)
class Point:
    store: float
    delivered: float
    impedance: complex
    settled: bool
    low: float
    high: float


def bracket(points, load):
    """The two neighbouring held levels between which the current meets store/load.

    The surplus current (held current less the load's) falls as the held level rises, so the
    operating point lies between the highest level with a surplus and the lowest without one.
    """
    ordered = sorted(points, key=lambda point: point.level)
    if len(ordered) < 1:
        raise waves.MeasureError("no held runs")
    levels = [point.level for point in ordered]
    if len(set(levels)) != len(levels):
        raise waves.MeasureError("two held runs at the same level")
    surplus = [point.current - point.level / load for point in ordered]
    below = [index for index, value in enumerate(surplus) if value > 0]
    above = [index for index, value in enumerate(surplus) if value <= 0]
    if not below:
        return None, ordered[0]
    if not above:
        return ordered[-1], None
    low, high = max(below), min(above)
    if low > high:
        raise waves.MeasureError(f"the surplus current into {load:.4g} ohm changes sign more than once")
    return ordered[low], ordered[high]


def crossing(low, high, load):
    """Where the straight line between two held runs meets store/load."""
    surplus_low = low.current - low.level / load
    surplus_high = high.current - high.level / load
    if not surplus_low > 0 >= surplus_high:
        raise waves.MeasureError("the two runs do not bracket the load line")
    share = surplus_low / (surplus_low - surplus_high)
    return Point(
        store=low.level + share * (high.level - low.level),
        delivered=low.delivered + share * (high.delivered - low.delivered),
        impedance=low.impedance + share * (high.impedance - low.impedance),
        settled=low.settled and high.settled,
        low=low.level,
        high=high.level,
    )


def reflection_db(impedance):
    if impedance.real <= 0:
        raise waves.MeasureError("the port's input resistance is not positive")
    gamma = (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)
    return 20 * math.log10(abs(gamma))


def efficiency_pct(store, load, watts):
    if watts <= 0:
        raise waves.MeasureError("power is not positive")
    return 100 * store**2 / load / watts


def transient(table, frequency, load):
    """Settled store, delivered power and port impedance of a plain run into a resistor."""
    grid, data, points = pce.resample(table, frequency)
    store = data["v(store)"]
    means = store.reshape(-1, points).mean(axis=1)
    first = pce.settle_start(means, frequency)
    window = slice(first * points, None)
    delivered, impedance = port_load(data, grid, window, frequency)
    level = math.sqrt(float(np.mean(store[window] ** 2)))
    return {
        "start": float(store[0]),
        "store": level,
        "delivered": delivered,
        "impedance": impedance,
        "drift_per_us": float(abs(means[-1] - means[first]) / means[-1] / ((len(means) - 1 - first) / frequency * 1e6)),
    }

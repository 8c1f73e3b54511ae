"""Settled efficiency, input impedance and reverse peaks of the RF benches."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from measure import waves


@dataclass(frozen=True)
class Bench:
    frequency: float
    load: float
    delivered_dbm: float = None
    available: bool = False
    design: bool = False
    vout: bool = False
    table: str = None


BENCHES = {
    "pce953": Bench(953e6, 20e3, delivered_dbm=-10, design=True),
    "band880": Bench(880e6, 20e3, available=True, table="band"),
    "band960": Bench(960e6, 20e3, available=True, table="band"),
    "load200k": Bench(953e6, 200e3, delivered_dbm=-12, vout=True),
}

SOURCE_OHM = 50
SETTLE_PER_US = 0.002
WINDOW_CYCLES = 100
DELIVERED_DB = 0.1
START_SHARE = 0.05

# anode, cathode of each rectifier device, as written by the decks
DEVICES = [
    ("gnd", "v(xrect.a1)"),
    ("v(xrect.a1)", "v(xrect.b1)"),
    ("v(xrect.b1)", "v(xrect.a2)"),
    ("v(xrect.a2)", "v(xrect.b2)"),
    ("v(xrect.b2)", "v(xrect.a3)"),
    ("v(xrect.a3)", "v(store)"),
]
WELLS = [f"v(w{number})" for number in range(1, 7)]


def resample(table, frequency, points=64):
    """Every column on a uniform grid of whole carrier cycles, from the first sample on."""
    time = table["time"]
    cycles = int(math.floor((time[-1] - time[0]) * frequency))
    if cycles < 2:
        raise waves.MeasureError("the run holds fewer than two carrier cycles")
    grid = time[0] + np.arange(cycles * points) / (points * frequency)
    return grid, {name: np.interp(grid, time, column) for name, column in table.items()}, points


def settle_start(store_cycle_means, frequency):
    """First cycle from which the store moves less than 0.2% per microsecond to the end."""
    period_us = 1e6 / frequency
    level = store_cycle_means
    if np.any(level <= 0):
        raise waves.MeasureError("the store is not above gnd")

    # Judge the drift over spans of 50 cycles, so that the ripple left in a cycle mean does not count.
    span = 50
    if len(level) <= span:
        raise waves.MeasureError("too few cycles to judge settling")
    drift = np.abs(level[span:] - level[:-span]) / level[span:] / (span * period_us)
    moving = np.nonzero(drift >= SETTLE_PER_US)[0]
    first = 0 if len(moving) == 0 else moving[-1] + 1
    if len(level) - first < WINDOW_CYCLES:
        raise waves.MeasureError("the store never settles")
    return first


def fundamental(signal, frequency, grid):
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency * grid))


def measure(name, table):
    bench = BENCHES[name]
    grid, data, points = resample(table, bench.frequency)
    store = data["v(store)"]
    means = store.reshape(-1, points).mean(axis=1)
    first = settle_start(means, bench.frequency)
    window = slice(first * points, None)
    final = means[-1]
    if abs(store[0] - final) > START_SHARE * final:
        raise waves.MeasureError(f"store starts at {store[0]:.4g} V, over 5% from {final:.4g} V")

    output = np.mean(store[window] ** 2) / bench.load
    delivered = np.mean(data["v(rf)"][window] * data["i(v.xsource.vport)"][window])
    if delivered <= 0:
        raise waves.MeasureError("no power is delivered into the port")

    if bench.delivered_dbm is not None:
        error_db = 10 * math.log10(delivered / 1e-3) - bench.delivered_dbm
        if abs(error_db) > DELIVERED_DB:
            raise waves.MeasureError(f"delivered power is {error_db:+.3f} dB from its target")
    if bench.vout:
        yield "vout_v", float(np.mean(store[window]))
        return
    if bench.available:
        available = np.mean(data["v(xsource.emf)"][window] ** 2) / (4 * SOURCE_OHM)
        yield "pce_avail_pct", 100 * output / available
        yield "s11_db", reflection_db(data, bench.frequency, grid, window)
        return

    yield "pce_pct", 100 * output / delivered
    if bench.design:
        rectifier_input = np.mean(data["v(rfin)"][window] * data["i(vin)"][window])
        if rectifier_input <= 0:
            raise waves.MeasureError("no power goes into the rectifier")
        yield "pce_rect_pct", 100 * output / rectifier_input
        voltage = fundamental(data["v(rfin)"][window], bench.frequency, grid[window])
        current = fundamental(data["i(vin)"][window], bench.frequency, grid[window])
        admittance = current / voltage
        if admittance.real <= 0:
            raise waves.MeasureError("the rectifier's input conductance is not positive")
        yield "rin_ohm", 1 / admittance.real
        yield "cin_ff", admittance.imag / (2 * np.pi * bench.frequency) * 1e15
        yield "vrev_max_v", reverse_peak(data, window)
        yield "well_min_v", float(min(np.min(data[well][window]) for well in WELLS))


def reflection_db(data, frequency, grid, window):
    """Reflection at the 50 ohm port from the carrier fundamentals of its voltage and current."""
    voltage = fundamental(data["v(rf)"][window], frequency, grid[window])
    current = fundamental(data["i(v.xsource.vport)"][window], frequency, grid[window])
    if abs(current) == 0:
        raise waves.MeasureError("no carrier current flows into the port")
    impedance = voltage / current
    if impedance.real <= 0:
        raise waves.MeasureError("the port's input resistance is not positive")
    gamma = (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)
    return 20 * math.log10(abs(gamma))


def reverse_peak(data, window):
    """Largest cathode-over-anode voltage of any device in the window."""
    zero = np.zeros_like(data["v(store)"][window])
    peaks = []
    for anode, cathode in DEVICES:
        high = data[cathode][window] if cathode != "gnd" else zero
        low = data[anode][window] if anode != "gnd" else zero
        peaks.append(np.max(high - low))
    return float(max(peaks))


def columns(name):
    bench = BENCHES[name]
    wanted = ["v(rf)", "i(v.xsource.vport)", "v(store)"]
    if bench.available:
        wanted.append("v(xsource.emf)")
    if bench.design:
        wanted += ["v(rfin)", "i(vin)"] + sorted({node for pair in DEVICES for node in pair} - {"gnd", "v(store)"})
        wanted += WELLS
    return wanted


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: pce.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    name = arguments[0]
    table = BENCHES[name].table or name
    waves.main(lambda: measure(name, waves.read(waves.run_folder() / f"{table}.txt", columns(name))))


if __name__ == "__main__":
    main(sys.argv[1:])

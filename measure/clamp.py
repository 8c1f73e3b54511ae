"""Storage and rectifier device peaks of the clamp bench."""

import re
from itertools import combinations

import numpy as np

from measure import waves

RUNS = ("start", "cold")
PORTS = {"rfin": "v(xdut.rfin)", "store": "v(store)", "gnd": None}
SETTLE_WINDOW_S = 500e-9
SETTLE_SPREAD = 0.01
START_BELOW = 0.05
COLD_START_V = 0.05


def rectifier_devices(netlist):
    """Terminal nets (d, g, s, b) of every sg13_lv_pmos in the rectifier subcircuit."""
    text = netlist.read_text() if netlist.is_file() else ""
    match = re.search(r"^\.subckt\s+rectifier\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise waves.MeasureError(f"{netlist}: no rectifier subcircuit")
    devices = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) >= 6 and words[5].lower() == "sg13_lv_pmos":
            devices[words[0].lower()] = [net.lower() for net in words[1:5]]
    if not devices:
        raise waves.MeasureError(f"{netlist}: the rectifier holds no sg13_lv_pmos")
    return devices


def probe(net):
    return PORTS[net] if net in PORTS else f"v(xdut.xrect.{net})"


def device_peak(table, devices):
    """Largest voltage across any two terminals of any device over the run."""
    worst = 0.0
    for terminals in devices.values():
        waves_at = [np.zeros_like(table["time"]) if probe(net) is None else table[probe(net)] for net in terminals]
        for first, second in combinations(waves_at, 2):
            worst = max(worst, float(np.max(np.abs(first - second))))
    return worst


def settled_level(table):
    time, store = table["time"], table["v(store)"]
    window = store[time >= time[-1] - SETTLE_WINDOW_S]
    level = float(np.mean(window))
    if len(window) < 2 or np.ptp(window) > SETTLE_SPREAD * level:
        raise waves.MeasureError(f"store has not settled: {np.ptp(window) * 1e3:.1f} mV over the last 500 ns")
    return level


def run(folder, name, devices):
    names = {"v(store)"} | {probe(net) for terminals in devices.values() for net in terminals if probe(net)}
    table = waves.read(folder / f"clamp_{name}.txt", sorted(names))
    # The cold start may still be rising at its end, since the restart near the final level
    # decides the peak from there on.
    level = settled_level(table) if name == "start" else float(table["v(store)"][-1])
    start = table["v(store)"][0]
    if name == "start" and not (1 - START_BELOW) * level <= start < level:
        raise waves.MeasureError(f"run one starts at {start:.3f} V, not within 5% below its {level:.3f} V")
    if name == "cold" and start > COLD_START_V:
        raise waves.MeasureError(f"run two starts at {start:.3f} V, not from an empty node")
    return float(np.max(table["v(store)"])), device_peak(table, devices), level


def measure(folder):
    devices = rectifier_devices(folder / "cells.spice")
    results = {name: run(folder, name, devices) for name in RUNS}
    figures = [
        ("vstore_max_v", max(result[0] for result in results.values())),
        ("vdev_max_v", max(result[1] for result in results.values())),
    ]
    for name, (store_peak, device, level) in results.items():
        figures += [(f"vstore_{name}_max_v", store_peak), (f"vdev_{name}_max_v", device), (f"vstore_{name}_end_v", level)]
    return figures


if __name__ == "__main__":
    waves.main(lambda: measure(waves.run_folder()))

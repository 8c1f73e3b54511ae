"""Storage, rectifier device and well peaks of the clamp bench, and the shunt's final current."""

import re
from itertools import combinations

import numpy as np

from measure import waves

RUNS = ("cold", "restart")
SHUNT = "ishunt"

# rectifier ports as the top level wires them; every other net is v(xdut.xrect.NET)
PORTS = {
    "rfin": "v(xdut.rfin)",
    "store": "v(store)",
    "gnd": None,
    **{f"w{k}": f"v(xdut.w{k})" for k in range(1, 7)},
}

SETTLE_WINDOW_S = 500e-9
SETTLE_SPREAD = 0.01
COLD_START_V = 0.05
RESTART_SHARE = 0.95
RESTART_TOLERANCE = 0.005


def rectifier_devices(*netlists):
    """Terminal nets (d, g, s, b) of every sg13_lv_pmos in the first rectifier subcircuit found.

    A configuration that lists the rectifier puts it in the run's cells.spice. One that does not
    (the shunt's own) leaves it in the deck, which the run folder holds as run.sp.
    """
    netlist = " or ".join(str(path) for path in netlists)
    text = "".join(path.read_text() for path in netlists if path.is_file())
    match = re.search(r"^\.subckt\s+rectifier\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise waves.MeasureError(f"{netlist}: no rectifier subcircuit")
    lines = match.group(1).splitlines()
    ports = [net.lower() for net in lines[0].split()]
    unknown = [net for net in ports if net not in PORTS]
    if unknown:
        raise waves.MeasureError(f"{netlist}: rectifier port {unknown[0]} has no probe in the clamp bench")
    devices = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 6 and words[5].lower() == "sg13_lv_pmos":
            devices[words[0].lower()] = [net.lower() for net in words[1:5]]
    if not devices:
        raise waves.MeasureError(f"{netlist}: the rectifier holds no sg13_lv_pmos")
    return devices


def probe(net):
    return PORTS[net] if net in PORTS else f"v(xdut.xrect.{net})"


def wave(table, net):
    name = probe(net)
    return np.zeros_like(table["time"]) if name is None else table[name]


def device_peak(table, devices):
    """Largest voltage across any two terminals of any device over the run."""
    worst = 0.0
    for terminals in devices.values():
        for first, second in combinations([wave(table, net) for net in terminals], 2):
            worst = max(worst, float(np.max(np.abs(first - second))))
    return worst


def end_window(table):
    return table["time"] >= table["time"][-1] - SETTLE_WINDOW_S


def settled_level(table, name):
    window = table["v(store)"][end_window(table)]
    level = float(np.mean(window))
    if len(window) < 2 or np.ptp(window) > SETTLE_SPREAD * level:
        raise waves.MeasureError(f"{name} run: store has not held within 1% over its last 500 ns ({np.ptp(window) * 1e3:.1f} mV)")
    return level


def run(folder, name, devices):
    wells = sorted({terminals[3] for terminals in devices.values()} - {"gnd"})
    names = {"v(store)", SHUNT} | {probe(net) for terminals in devices.values() for net in terminals if probe(net)}
    table = waves.read(folder / f"clamp_{name}.txt", sorted(names))
    well_min = min(float(np.min(wave(table, net))) for net in wells) if wells else 0.0
    return {
        "level": settled_level(table, name),
        "start": float(table["v(store)"][0]),
        "store_peak": float(np.max(table["v(store)"])),
        "device_peak": device_peak(table, devices),
        "well_min": well_min,
        "shunt_end": float(np.mean(table[SHUNT][end_window(table)])),
    }


def measure(folder):
    devices = rectifier_devices(folder / "cells.spice", folder / "run.sp")
    results = {name: run(folder, name, devices) for name in RUNS}
    cold, restart = results["cold"], results["restart"]
    if cold["start"] > COLD_START_V:
        raise waves.MeasureError(f"the cold start begins at {cold['start']:.3f} V, not from an empty node")
    target = RESTART_SHARE * cold["level"]
    if abs(restart["start"] - target) > RESTART_TOLERANCE * cold["level"]:
        raise waves.MeasureError(f"the restart begins at {restart['start']:.3f} V, not at 0.95 of {cold['level']:.3f} V")
    figures = [
        ("vstore_max_v", max(result["store_peak"] for result in results.values())),
        ("vdev_max_v", max(result["device_peak"] for result in results.values())),
        ("shunt_end_ua", restart["shunt_end"] * 1e6),
        ("well_min_v", min(result["well_min"] for result in results.values())),
    ]
    for name, result in results.items():
        figures += [
            (f"vstore_{name}_max_v", result["store_peak"]),
            (f"vdev_{name}_max_v", result["device_peak"]),
            (f"vstore_{name}_end_v", result["level"]),
        ]
    return figures


if __name__ == "__main__":
    waves.main(lambda: measure(waves.run_folder()))

"""Datasheet curves from the results of make datasheet-sweeps: doc/pce_power.png,
doc/pce_frequency.png and doc/store_power.png. Only settled points are drawn."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RESULTS = Path("build/signoff")
SIZE = (6.4, 4.2)
DPI = 100
CORNERS = ["tt", "ss_cold", "ff_hot"]


MISSING = []


def rows(bench, sweep, corner):
    """Settled points of one run, or None (noted, and the script fails at the end) without any."""
    path = RESULTS / f"datasheet.sim.{bench}" / "spec" / bench / corner / f"{sweep}.csv"
    if not path.is_file():
        MISSING.append(f"{path}: no such file (run make datasheet-sweeps first)")
        return None
    with path.open() as handle:
        found = [row for row in csv.DictReader(handle) if row["status"] == "settled"]
    if not found:
        MISSING.append(f"{path}: no settled point")
        return None
    return found


def column(found, name, scale=1.0):
    return [float(row[name]) * scale for row in found]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(f"doc/{name}.png", dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}.png")


def pce_power():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, ["C0", "C3", "C2"]):
        found = rows("pce_power", "power", corner)
        if found is None:
            continue
        axes.plot(column(found, "available_dbm"), column(found, "pce_available_pct"), "o-", color=colour,
                  label=f"{corner}, available")
        axes.plot(column(found, "delivered_dbm"), column(found, "pce_delivered_pct"), "s--", color=colour,
                  markerfacecolor="none", label=f"{corner}, delivered")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("PCE (%)")
    axes.set_title("PCE at 953 MHz into 20 kohm, extracted cores")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    save(figure, "pce_power")


def pce_frequency():
    found = rows("pce_frequency", "frequency", "tt")
    if found is None:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    frequency = column(found, "frequency_mhz")
    axes.plot(frequency, column(found, "pce_available_pct"), "o-", color="C0", label="PCE, available")
    axes.plot(frequency, column(found, "pce_delivered_pct"), "s--", color="C0", markerfacecolor="none",
              label="PCE, delivered")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("PCE (%)")
    reflection = axes.twinx()
    reflection.plot(frequency, column(found, "s11_db"), "^-", color="C1", label="s11")
    reflection.set_ylabel("large-signal s11 (dB)")
    lines = axes.get_lines() + reflection.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper center",
                bbox_to_anchor=(0.5, -0.14), ncol=3)
    axes.set_title("-10 dBm available into 20 kohm, tt, extracted cores")
    axes.grid(True, alpha=0.3)
    save(figure, "pce_frequency")


def store_power():
    figure, axes = plt.subplots(figsize=SIZE)
    found = rows("pce_power", "power", "tt")
    if found is not None:
        axes.plot(column(found, "available_dbm"), column(found, "store_v"), "o-", label="20 kohm")
    found = rows("store_power", "store", "tt") or []
    for load in sorted({row["load_kohm"] for row in found}, key=float):
        chosen = [row for row in found if row["load_kohm"] == load]
        label = "1 Mohm" if float(load) == 1000 else f"{float(load):g} kohm"
        axes.plot(column(chosen, "available_dbm"), column(chosen, "store_v"), "o-", label=label)
    axes.axhline(1.3, color="grey", linestyle=":", label="1.3 V limit")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("store (V)")
    axes.set_title("Store at 953 MHz, tt, extracted cores")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "store_power")


def main():
    pce_power()
    pce_frequency()
    store_power()
    if MISSING:
        sys.exit("\n".join(MISSING))


if __name__ == "__main__":
    main()

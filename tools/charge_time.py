"""Time to charge an external capacitor on store to power-good, from the Verilog-A model.

Reads the model card that the model bench fitted at tt, runs the model from an empty store at each
available power with 1 uF and 10 uF on store and no other load, and writes a table and a plot.
"""

import csv
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, pgood, waves
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CARD = ROOT / "build/signoff/harvester.sim.model/spec/model/tt/model_card.spice"
OSDI = ROOT / "build/model/harvester.osdi"
OUT = ROOT / "build/datasheet/charge"
POWERS = [float(p) for p in np.arange(-20, 0.01, 1.0)]
CAPACITORS = (1e-6, 10e-6)


def deck(card, dbm, farads):
    # Steps of a 25000th of a run that lasts 5 s a microfarad, past the longest charge found.
    stop = 5 * farads / 1e-6
    body = f"""{card.replace(" harvester ", f" harvester pav_dbm={dbm:g} ", 1)}
N1 store pg 0 hv
Cext store 0 {farads:g}
.ic v(store)=0
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
tran {stop / 25000:g} {stop:g} 0 {stop / 25000:g} uic
wrdata charge.txt v(store) v(pg)
echo charge_done = 1
.endc"""
    return ngspice.deck(f"charge {farads * 1e6:g} uF at {dbm:g} dBm", body, [])


def rise_time(path):
    """First time pg passes half of store above the 0.2 V floor, or nan if it never does."""
    table = waves.read(path, ["v(store)", "v(pg)"])
    time, store, pg = table["time"], table["v(store)"], table["v(pg)"]
    high = (pg > store / 2) & (store > pgood.FLOOR_V)
    if not high.any():
        return float("nan")
    index = int(np.argmax(high))
    if index == 0:
        raise MeasureError(f"{path}: pg is high from the start")
    before = pg[index - 1] - store[index - 1] / 2
    after = pg[index] - store[index] / 2
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def run():
    if not CARD.is_file() or not OSDI.is_file():
        raise MeasureError(f"run the model bench at tt first ({CARD.relative_to(ROOT)}), and make model")
    card = CARD.read_text().strip()
    rows = []
    for farads in CAPACITORS:
        for dbm in POWERS:
            name = f"c{farads * 1e6:g}u_{-dbm:g}dbm"
            ngspice.run(OUT / name, name, deck(card, dbm, farads), ["charge_done"])
            rows.append((farads, dbm, rise_time(OUT / name / "charge.txt")))
    return rows


def plot(rows, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for farads in CAPACITORS:
        points = [(dbm, s) for f, dbm, s in rows if f == farads and np.isfinite(s)]
        axes.semilogy([p for p, _ in points], [s for _, s in points], marker="o", label=f"{farads * 1e6:g} uF")
    axes.set_xlabel("available power (dBm), 953 MHz")
    axes.set_ylabel("time to power-good (s)")
    axes.set_title("Charging an external capacitor from 0 V (model, tt)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(picture)


def main():
    rows = run()
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "charge_time.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cext_uf", "pav_dbm", "t_pg_s"])
        for farads, dbm, seconds in rows:
            writer.writerow([f"{farads * 1e6:g}", f"{dbm:g}", "never" if not np.isfinite(seconds) else f"{seconds:.4g}"])
    plot(rows, ROOT / "doc" / "charge_time.png")
    for farads, dbm, seconds in rows:
        print(f"{farads * 1e6:g} uF at {dbm:g} dBm: {'never' if not np.isfinite(seconds) else f'{seconds:.4g} s'}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"charge_time: {error}", file=sys.stderr)
        sys.exit(1)

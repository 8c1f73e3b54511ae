"""pg against store over every mismatch sample of a pgood run, with its rise and fall levels.

Usage: python3 tools/pgood_plot.py BENCH_FOLDER CORNER SAMPLES PNG
BENCH_FOLDER is the run's spec/pgood, which holds a folder CORNER_sample_N for each sample.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import startup, waves  # noqa: E402

UP, DOWN = "tab:blue", "tab:orange"


def strip(axis, values, colour, title):
    low, mean, high = startup.spread(values)
    offsets = np.linspace(-0.3, 0.3, len(values))
    axis.plot(np.array(values) * 1e3, offsets, "o", color=colour, markersize=3, alpha=0.7)
    axis.axvline(mean * 1e3, color=colour, linewidth=0.8)
    axis.set_ylim(-0.6, 0.6)
    axis.set_yticks([])
    axis.set_xlabel("store (mV)")
    axis.set_title(f"{title}: min {low * 1e3:.1f}, mean {mean * 1e3:.1f}, max {high * 1e3:.1f} mV", fontsize=7)
    axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(5))
    axis.grid(True, axis="x", linewidth=0.3)


def main():
    if len(sys.argv) != 5 or not sys.argv[3].isdigit():
        sys.exit(__doc__.strip())
    folder, corner, samples, png = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3]), Path(sys.argv[4])

    try:
        runs = startup.sample_folders(folder, corner, samples)
        origin = startup.source(runs)
        tables = [startup.pgood_table(run) for run in runs]
        rises, falls = startup.pgood_levels(runs)
    except waves.MeasureError as error:
        sys.exit(f"no plot: {error}")

    plt.rcParams.update({"font.size": 8})
    figure = plt.figure(figsize=(6.4, 4.2), dpi=100)
    grid = figure.add_gridspec(2, 2, height_ratios=[3, 1])
    curves = figure.add_subplot(grid[0, :])
    fall_axis = figure.add_subplot(grid[1, 0])
    rise_axis = figure.add_subplot(grid[1, 1])

    for table in tables:
        store, pg = table["v(store)"], table["v(pg)"]
        peak = int(np.argmax(store))
        curves.plot(store[: peak + 1], pg[: peak + 1], color=UP, linewidth=0.5, alpha=0.5)
        curves.plot(store[peak:], pg[peak:], color=DOWN, linewidth=0.5, alpha=0.5)
    for rise in rises:
        curves.axvline(rise, ymin=0.0, ymax=0.04, color=UP, linewidth=0.6)
    for fall in falls:
        curves.axvline(fall, ymin=0.0, ymax=0.04, color=DOWN, linewidth=0.6)
    curves.plot([], [], color=UP, label="store rising")
    curves.plot([], [], color=DOWN, label="store falling")
    curves.legend(loc="upper left", frameon=False)
    curves.set_xlim(0, 1.25)
    curves.set_xlabel("store (V)")
    curves.set_ylabel("pg (V)")
    curves.set_title(f"{len(runs)} mismatch samples at {corner}, store ramped at 5 mV/us\n{origin}", fontsize=8)
    curves.grid(True, linewidth=0.3)

    strip(fall_axis, falls, DOWN, "fall")
    strip(rise_axis, rises, UP, "rise")

    figure.tight_layout(pad=0.4)
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

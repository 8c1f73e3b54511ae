"""Store, pg and shunt current of the 0 dBm cold start at each corner, for the datasheet.

Usage: python3 tools/coldstart_plot.py BENCH_FOLDER PNG [TABLE]
BENCH_FOLDER holds one run folder a corner (spec/startup0 of the datasheet runs); TABLE is
startup0.txt, or clamp_cold.txt for the clamp bench's cold run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import startup, waves  # noqa: E402

CORNERS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
BIN_S = 10e-9


def binned(time, values):
    """Means over 10 ns bins, which take out the replica's carrier-rate charging current."""
    index = np.floor(time / BIN_S).astype(int)
    counts = np.bincount(index)
    sums = np.bincount(index, weights=values)
    kept = counts > 0
    return (np.nonzero(kept)[0] + 0.5) * BIN_S, sums[kept] / counts[kept]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    table_name = sys.argv[3] if len(sys.argv) == 4 else "startup0.txt"

    try:
        runs = {corner: folder / corner for corner in CORNERS}
        origin = startup.source(runs.values())
        tables = {corner: startup.cold_table(run, table_name) for corner, run in runs.items()}
        found = {corner: startup.cold_start(table) for corner, table in tables.items()}
    except waves.MeasureError as error:
        sys.exit(f"no plot: {error}")

    plt.rcParams.update({"font.size": 8})
    figure, (store_axis, pg_axis, shunt_axis) = plt.subplots(
        3, 1, figsize=(6.4, 4.2), dpi=100, sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]}
    )

    for corner, colour in CORNERS.items():
        table, figures = tables[corner], found[corner]
        microseconds = table["time"] * 1e6
        store_axis.plot(microseconds, table["v(store)"], color=colour, linewidth=0.8, label=corner)
        store_axis.plot(figures["t_pg_us"], figures["v_pg_v"], "o", color=colour, markersize=3.5)
        pg_axis.plot(microseconds, table["v(pg)"], color=colour, linewidth=0.8)
        centres, shunt = binned(table["time"], table["ishunt"])
        shunt_axis.plot(centres * 1e6, shunt * 1e6, color=colour, linewidth=0.8)

    store_axis.set_ylabel("store (V)")
    store_axis.legend(loc="lower right", frameon=False, title="dot: pg rises")
    store_axis.set_title(f"0 dBm available, 1 Mohm, from 0 V ({origin})", fontsize=8)
    pg_axis.set_ylabel("pg (V)")
    shunt_axis.set_ylabel("shunt (uA)")
    shunt_axis.set_xlabel("time (us)")
    shunt_axis.set_xlim(0, max(table["time"][-1] for table in tables.values()) * 1e6)
    for axis in (store_axis, pg_axis, shunt_axis):
        axis.grid(True, linewidth=0.3)

    figure.align_ylabels()
    figure.tight_layout(pad=0.4)
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

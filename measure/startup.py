"""Datasheet figures of the 0 dBm cold start and of power-good over mismatch samples."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import clamp, waves
from measure.coldstart import RELEASE_MIN_V, first_rise
from measure.pgood import thresholds

COLD_COLUMNS = ["v(store)", "v(pg)", "ishunt"]
SLOPE_WINDOW_S = 2e-6
PGOOD_TABLE = "pgood.txt"


def cores(run_folder):
    """The cores that signoff gave a run extracted, from the run's cells.spice."""
    path = Path(run_folder) / "cells.spice"
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no such file")
    return sorted(re.findall(r"^\* (\w+), extracted by Magic$", path.read_text(), re.M))


def source(run_folders):
    """What a set of runs comes from, in the words of the README's results table."""
    found = {tuple(cores(folder)) for folder in run_folders}
    if len(found) != 1:
        raise waves.MeasureError("the runs do not all hold the same extracted cores")
    names = found.pop()
    if not names:
        return "schematic"
    return "extracted " + " and ".join(names) + ", other blocks schematic"


def cold_table(run_folder, name="startup0.txt"):
    """A cold start's table: startup0.txt of the datasheet deck, or the clamp bench's clamp_cold.txt."""
    return waves.read(Path(run_folder) / name, COLD_COLUMNS)


def cold_start(table):
    """Power-good's rise, the store's peak, its level and slope at the end, and the shunt's final current."""
    time, store, pg = table["time"], table["v(store)"], table["v(pg)"]
    index = first_rise(time, store, pg)
    if index is None:
        raise waves.MeasureError("pg never rises in the cold start")
    if store[index] < RELEASE_MIN_V:
        raise waves.MeasureError(f"pg rises with store at {store[index]:.3f} V, a false start")
    end = clamp.end_window(table)
    tail = time >= time[-1] - SLOPE_WINDOW_S
    slope = np.polyfit(time[tail], store[tail], 1)[0]
    return {
        "t_pg_us": float(time[index]) * 1e6,
        "v_pg_v": float(store[index]),
        "store_peak_v": float(np.max(store)),
        "store_end_v": clamp.settled_level(table, "cold"),
        "store_end_slope_mv_per_us": float(slope) * 1e-3,
        "shunt_end_ua": float(np.mean(table["ishunt"][end])) * 1e6,
    }


def sample_folders(bench_folder, corner, count):
    """The run folders of one corner's mismatch samples, in sample order; there must be count."""
    bench_folder = Path(bench_folder)
    found = {}
    for path in bench_folder.glob(f"{corner}_sample_*"):
        number = path.name.removeprefix(f"{corner}_sample_")
        if path.is_dir() and number.isdigit():
            found[int(number)] = path
    if len(found) != count:
        raise waves.MeasureError(f"{bench_folder}: {len(found)} sample runs at {corner}, not {count}")
    return [found[number] for number in sorted(found)]


def pgood_table(run_folder):
    return waves.read(Path(run_folder) / PGOOD_TABLE, ["v(store)", "v(pg)"])


def pgood_levels(folders):
    """Rise and fall of every sample, as two lists in the order of the folders."""
    rises, falls = [], []
    for folder in folders:
        table = pgood_table(folder)
        try:
            rise, fall = thresholds(table["v(store)"], table["v(pg)"])
        except waves.MeasureError as error:
            raise waves.MeasureError(f"{folder}: {error}") from None
        rises.append(rise)
        falls.append(fall)
    return rises, falls


def spread(values):
    if not values:
        raise waves.MeasureError("no values")
    return min(values), float(np.mean(values)), max(values)


def pgood_figures(bench_folder, corner, samples):
    rises, falls = pgood_levels(sample_folders(bench_folder, corner, samples))
    for edge, values in (("rise", rises), ("fall", falls)):
        for statistic, value in zip(("min", "mean", "max"), spread(values)):
            yield f"{edge}_{statistic}_v", value
    yield "hyst_min_v", min(rise - fall for rise, fall in zip(rises, falls))


def main(arguments):
    """With no arguments, the cold start of the run in SIGNOFF_DIR; with pgood FOLDER CORNER
    SAMPLES, the spread of power-good's levels over a pgood run's samples."""
    if not arguments:
        waves.main(lambda: cold_start(cold_table(waves.run_folder())).items())
        return
    if len(arguments) != 4 or arguments[0] != "pgood" or not arguments[3].isdigit():
        sys.exit("usage: python3 -m measure.startup [pgood BENCH_FOLDER CORNER SAMPLES]")
    folder, corner, samples = Path(arguments[1]), arguments[2], int(arguments[3])
    waves.main(lambda: pgood_figures(folder, corner, samples))


if __name__ == "__main__":
    main(sys.argv[1:])

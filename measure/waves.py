"""Reading ngspice's wrdata tables and printing figures for signoff."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(path, names=()):
    """Columns of a table written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0].split()
    if header[0] not in ("time", "frequency", "v-sweep"):
        raise MeasureError(f"{path}: header starts with {header[0]!r}, not a scale")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement and turn its failure into a non-zero exit, printing no figure."""
    try:
        figures = list(measure())
        for name, value in figures:
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{name} has no finite value")
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        emit(name, value)

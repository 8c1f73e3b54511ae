import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import clamp, waves

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(store)", "v(xdut.rfin)", "v(xdut.xrect.n1)", "v(xdut.w1)", "v(xdut.w2)", "ishunt"]


def write_run(folder, name, start, peak, final, swing, well=0.8, dip=0.5, shunt=50e-6, settled=True):
    """Store rises from start to peak at 1 us, falls to final by 1.5 us and holds to 3 us.

    rfin swings by swing around 0, n1 sits at 0.8 V, w1 at well with one dip to dip at 2 us,
    w2 at 1.0 V, and the shunt carries shunt from 1.5 us on.
    """
    time = np.linspace(0, 3e-6, 3001)
    store = np.where(time < 1e-6, start + (peak - start) * time / 1e-6, peak + (final - peak) * np.minimum(1, (time - 1e-6) / 0.5e-6))
    if not settled:
        store = store + 0.05 * np.sin(2 * np.pi * time / 200e-9) * (time > 2e-6)
    rfin = swing * np.sin(2 * np.pi * 953e6 * time)
    n1 = np.full_like(time, 0.8)
    w1 = np.where(np.abs(time - 2e-6) < 1e-9, dip, well)
    w2 = np.full_like(time, 1.0)
    ishunt = shunt * np.minimum(1, time / 1.5e-6)
    lines = [" time " + " ".join(COLUMNS)]
    for row in zip(time, store, rfin, n1, w1, w2, ishunt):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    (folder / f"clamp_{name}.txt").write_text("\n".join(lines) + "\n")


def folder_with(tmp_path, cells="clamp_cells.spice"):
    shutil.copy(CASES / cells, tmp_path / "cells.spice")
    return tmp_path


def write_pair(folder, **restart):
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4, shunt=30e-6)
    options = dict(start=0.95 * 1.26, peak=1.29, final=1.26, swing=0.5, shunt=120e-6)
    options.update(restart)
    write_run(folder, "restart", **options)


def test_figures_of_a_known_run(tmp_path):
    folder = folder_with(tmp_path)
    write_pair(folder, dip=-0.04)
    figures = dict(clamp.measure(folder))
    assert figures["vstore_max_v"] == pytest.approx(1.29, abs=1e-3)
    # XD1 and XS1 see n1 - rfin and w1 - rfin = 0.8 + 0.5; XD2 sees store - n1 = 1.29 - 0.8
    assert figures["vdev_max_v"] == pytest.approx(1.3, abs=2e-3)
    assert figures["shunt_end_ua"] == pytest.approx(120, abs=0.1)
    assert figures["well_min_v"] == pytest.approx(-0.04, abs=1e-6)
    assert figures["vstore_cold_end_v"] == pytest.approx(1.26, abs=1e-3)
    assert figures["vstore_restart_end_v"] == pytest.approx(1.26, abs=1e-3)


def test_well_terminal_counts(tmp_path):
    folder = folder_with(tmp_path)
    write_pair(folder, well=1.1)
    # w1 - rfin of XD1 reaches 1.1 + 0.5
    assert dict(clamp.measure(folder))["vdev_max_v"] == pytest.approx(1.6, abs=2e-3)


def test_ground_terminal_counts(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "cells.spice").write_text(".subckt rectifier rfin store w1 w2 w3 w4 w5 w6 gnd\nXD1 store n1 gnd w1 sg13_lv_pmos w=1u l=1u\n.ends\n")
    write_pair(folder, swing=0.1)
    assert dict(clamp.measure(folder))["vdev_max_v"] == pytest.approx(1.29, abs=1e-3)


@pytest.mark.parametrize("high", ["cold", "restart"])
def test_worst_of_both_runs(tmp_path, high):
    folder = folder_with(tmp_path)
    low = "restart" if high == "cold" else "cold"
    starts = {"cold": 0.0, "restart": 0.95 * 1.26}
    write_run(folder, high, starts[high], 1.34, 1.26, 0.9, dip=-0.07)
    write_run(folder, low, starts[low], 1.28, 1.26, 0.3, dip=-0.01)
    figures = dict(clamp.measure(folder))
    assert figures["vstore_max_v"] == pytest.approx(1.34, abs=1e-3)
    assert figures["vdev_max_v"] == pytest.approx(1.7, abs=2e-3)
    assert figures[f"vdev_{low}_max_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["well_min_v"] == pytest.approx(-0.07, abs=1e-6)


@pytest.mark.parametrize("name", ["cold", "restart"])
def test_run_that_never_settles_fails(tmp_path, name):
    folder = folder_with(tmp_path)
    write_pair(folder)
    start = 0.0 if name == "cold" else 0.95 * 1.26
    write_run(folder, name, start, 1.29, 1.26, 0.5, settled=False)
    with pytest.raises(waves.MeasureError, match="not held"):
        clamp.measure(folder)


@pytest.mark.parametrize("start", [0.90 * 1.26, 0.99 * 1.26])
def test_restart_away_from_095_fails(tmp_path, start):
    folder = folder_with(tmp_path)
    write_pair(folder, start=start)
    with pytest.raises(waves.MeasureError, match="restart begins"):
        clamp.measure(folder)


def test_cold_start_above_zero_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_pair(folder)
    write_run(folder, "cold", 0.3, 1.27, 1.26, 0.4)
    with pytest.raises(waves.MeasureError, match="empty node"):
        clamp.measure(folder)


def test_placeholder_rectifier_fails(tmp_path):
    folder = folder_with(tmp_path, "clamp_placeholder.spice")
    write_pair(folder)
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_unprobed_port_fails(tmp_path):
    folder = folder_with(tmp_path, "clamp_unknown_port.spice")
    write_pair(folder)
    with pytest.raises(waves.MeasureError, match="w7"):
        clamp.measure(folder)


@pytest.mark.parametrize("column", ["ishunt", "v(xdut.w1)", "v(xdut.xrect.n1)"])
def test_missing_column_fails(tmp_path, column):
    folder = folder_with(tmp_path)
    write_pair(folder)
    path = folder / "clamp_restart.txt"
    path.write_text(path.read_text().replace(column, "v(other)", 1))
    with pytest.raises(waves.MeasureError, match="no column"):
        clamp.measure(folder)


def test_missing_run_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_pair(folder)
    (folder / "clamp_restart.txt").unlink()
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_garbled_table_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_pair(folder)
    shutil.copy(CASES / "waves_garbled.txt", folder / "clamp_cold.txt")
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_rectifier_read_from_the_deck(tmp_path):
    """Under the shunt's configuration the rectifier stands in the deck, not in cells.spice."""
    folder = folder_with(tmp_path)
    (folder / "cells.spice").rename(folder / "run.sp")
    (folder / "cells.spice").write_text(".subckt shunt store gate gnd\n.ends\n")
    write_pair(folder, well=1.1)
    assert dict(clamp.measure(folder))["vdev_max_v"] == pytest.approx(1.6, abs=2e-3)


def test_no_rectifier_anywhere_fails(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "cells.spice").write_text(".subckt shunt store gate gnd\n.ends\n")
    write_pair(folder, well=1.1)
    with pytest.raises(waves.MeasureError):
        list(clamp.measure(folder))

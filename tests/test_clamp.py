import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import clamp, waves

CASES = Path(__file__).parent / "cases"


def write_run(folder, name, start, peak, final, swing, inner=0.8, settled=True):
    """Store rises from start to peak at 1 us and falls to final; rfin swings by swing around 0."""
    time = np.linspace(0, 3e-6, 3001)
    store = np.where(time < 1e-6, start + (peak - start) * time / 1e-6, peak + (final - peak) * np.minimum(1, (time - 1e-6) / 0.5e-6))
    if not settled:
        store = store + 0.05 * np.sin(2 * np.pi * time / 200e-9) * (time > 2e-6)
    rfin = swing * np.sin(2 * np.pi * 953e6 * time)
    n1 = np.full_like(time, inner)
    lines = [" time v(store) v(xdut.rfin) v(xdut.xrect.n1) v(pg)"]
    lines += [f" {t:.10e} {s:.8e} {r:.8e} {n:.8e} {s:.8e}" for t, s, r, n in zip(time, store, rfin, n1)]
    (folder / f"clamp_{name}.txt").write_text("\n".join(lines) + "\n")


def folder_with(tmp_path, cells="clamp_cells.spice"):
    shutil.copy(CASES / cells, tmp_path / "cells.spice")
    return tmp_path


def test_peaks_of_a_known_run(tmp_path):
    folder = folder_with(tmp_path)
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.5)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4)
    figures = dict(clamp.measure(folder))
    assert figures["vstore_max_v"] == pytest.approx(1.29, abs=1e-3)
    # XD1 sees n1 - rfin = 0.8 + 0.5, XD2 sees store - n1 = 1.29 - 0.8
    assert figures["vdev_max_v"] == pytest.approx(1.3, abs=2e-3)
    assert figures["vstore_start_end_v"] == pytest.approx(1.26, abs=1e-3)


@pytest.mark.parametrize("high", ["start", "cold"])
def test_worst_of_both_runs(tmp_path, high):
    folder = folder_with(tmp_path)
    low = "cold" if high == "start" else "start"
    starts = {"start": 1.21, "cold": 0.0}
    write_run(folder, high, starts[high], 1.34, 1.26, 0.9)
    write_run(folder, low, starts[low], 1.28, 1.26, 0.3)
    figures = dict(clamp.measure(folder))
    assert figures["vstore_max_v"] == pytest.approx(1.34, abs=1e-3)
    assert figures["vdev_max_v"] == pytest.approx(1.7, abs=2e-3)
    assert figures[f"vdev_{low}_max_v"] == pytest.approx(1.1, abs=2e-3)


def test_ground_terminal_counts(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "cells.spice").write_text(".subckt rectifier rfin store gnd\nXD1 store n1 gnd gnd sg13_lv_pmos w=1u l=1u\n.ends\n")
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.1, inner=0.2)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.1, inner=0.2)
    assert dict(clamp.measure(folder))["vdev_max_v"] == pytest.approx(1.29, abs=1e-3)


def test_unsettled_run_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.5, settled=False)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4)
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_start_too_far_below_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_run(folder, "start", 1.10, 1.29, 1.26, 0.5)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4)
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_placeholder_rectifier_fails(tmp_path):
    folder = folder_with(tmp_path, "clamp_placeholder.spice")
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.5)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4)
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_missing_inner_net_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.5)
    write_run(folder, "cold", 0.0, 1.27, 1.26, 0.4)
    path = folder / "clamp_cold.txt"
    path.write_text(path.read_text().replace("v(xdut.xrect.n1)", "v(xdut.xrect.n2)"))
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)


def test_garbled_table_fails(tmp_path):
    folder = folder_with(tmp_path)
    write_run(folder, "start", 1.21, 1.29, 1.26, 0.5)
    shutil.copy(CASES / "waves_garbled.txt", folder / "clamp_cold.txt")
    with pytest.raises(waves.MeasureError):
        clamp.measure(folder)

import numpy as np
import pytest

from measure import startup, waves

EXTRACTED = "* The cells of bench clamp\n* shunt, extracted by Magic\n* rectifier, extracted by Magic\n"


def write_table(path, columns):
    names = list(columns)
    lines = [" " + " ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def cold_columns(rise_v=1.1, end_v=1.25, peak_v=1.25, shunt=100e-6):
    """Store rises at 0.5 V/us to peak_v, settles to end_v by 4 us and holds to 6 us.

    pg follows store from rise_v on, and the shunt carries shunt from 4 us.
    """
    time = np.linspace(0, 6e-6, 6001)
    climb = 0.5e6 * time
    store = np.where(climb < peak_v, climb, peak_v + (end_v - peak_v) * np.clip((time - peak_v / 0.5e6) / 1e-6, 0, 1))
    pg = np.where(climb >= rise_v, store, 0.0)
    ishunt = np.where(time >= 4e-6, shunt, 0.0)
    return {"time": time, "v(store)": store, "v(pg)": pg, "ishunt": ishunt}


def test_cold_start_figures():
    found = startup.cold_start(cold_columns(end_v=1.2))
    assert found["t_pg_us"] == pytest.approx(2.2, abs=0.002)
    assert found["v_pg_v"] == pytest.approx(1.1, abs=0.001)
    assert found["store_peak_v"] == pytest.approx(1.25, abs=1e-6)
    assert found["store_end_v"] == pytest.approx(1.2, abs=1e-6)
    assert found["store_end_slope_mv_per_us"] == pytest.approx(0, abs=1e-6)
    assert found["shunt_end_ua"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("slope", [4.0, -4.0])
def test_end_slope_keeps_its_sign(slope):
    columns = cold_columns(end_v=1.0)
    late = columns["time"] > 4e-6
    columns["v(store)"] = columns["v(store)"] + np.where(late, slope * 1e3 * (columns["time"] - 4e-6), 0.0)
    assert startup.cold_start(columns)["store_end_slope_mv_per_us"] == pytest.approx(slope, rel=1e-3)


def test_negative_shunt_current_keeps_its_sign():
    assert startup.cold_start(cold_columns(shunt=-20e-6))["shunt_end_ua"] == pytest.approx(-20, abs=0.01)


def test_pulse_of_pg_during_the_rise_fails():
    columns = cold_columns()
    pulse = (columns["v(store)"] > 0.5) & (columns["v(store)"] < 0.55)
    columns["v(pg)"] = np.where(pulse, columns["v(store)"], columns["v(pg)"])
    with pytest.raises(waves.MeasureError, match="false start"):
        startup.cold_start(columns)


def test_pg_that_never_rises_fails():
    columns = cold_columns()
    columns["v(pg)"] = np.zeros_like(columns["time"])
    with pytest.raises(waves.MeasureError, match="never rises"):
        startup.cold_start(columns)


def test_store_that_has_not_settled_fails():
    columns = cold_columns()
    columns["v(store)"] = columns["v(store)"] + 0.05 * np.sin(2 * np.pi * columns["time"] / 200e-9) * (columns["time"] > 5e-6)
    with pytest.raises(waves.MeasureError, match="held"):
        startup.cold_start(columns)


def test_cold_table_without_shunt_current_fails(tmp_path):
    columns = cold_columns()
    del columns["ishunt"]
    write_table(tmp_path / "startup0.txt", columns)
    with pytest.raises(waves.MeasureError, match="ishunt"):
        startup.cold_table(tmp_path)


def test_clamp_table_is_read_by_name(tmp_path):
    write_table(tmp_path / "clamp_cold.txt", cold_columns())
    assert startup.cold_start(startup.cold_table(tmp_path, "clamp_cold.txt"))["v_pg_v"] == pytest.approx(1.1, abs=0.001)


def test_missing_cold_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        startup.cold_table(tmp_path)


def pgood_columns(rise_v, fall_v):
    up = np.linspace(0, 1.25, 251)
    store = np.concatenate([up, up[-2::-1]])
    rising = np.arange(len(store)) <= 250
    high = np.where(rising, store >= rise_v, store > fall_v)
    return {"time": np.arange(len(store)) * 2e-6, "v(store)": store, "v(pg)": np.where(high, store, 0.0)}


def sample_runs(tmp_path, levels):
    for number, (rise, fall) in enumerate(levels):
        folder = tmp_path / f"tt_sample_{number + 1}"
        folder.mkdir()
        (folder / "run.sp").write_text("pgood\n")
        (folder / "cells.spice").write_text(EXTRACTED)
        write_table(folder / "pgood.txt", pgood_columns(rise, fall))
    return tmp_path


@pytest.mark.parametrize("levels", [[(1.08, 0.90), (1.12, 0.93)], [(1.12, 0.93), (1.08, 0.90)]])
def test_levels_over_samples_in_either_order(tmp_path, levels):
    folders = startup.sample_folders(sample_runs(tmp_path, levels), "tt", 2)
    rises, falls = startup.pgood_levels(folders)
    low, mean, high = startup.spread(rises)
    assert (low, mean, high) == pytest.approx((1.08, 1.10, 1.12), abs=0.003)
    low, mean, high = startup.spread(falls)
    assert (low, mean, high) == pytest.approx((0.90, 0.915, 0.93), abs=0.003)
    assert min(rises) > max(falls)


def test_wrong_number_of_samples_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="1 sample runs at tt, not 30"):
        startup.sample_folders(sample_runs(tmp_path, [(1.1, 0.9)]), "tt", 30)


def test_sample_without_table_fails(tmp_path):
    sample_runs(tmp_path, [(1.1, 0.9), (1.1, 0.9)])
    (tmp_path / "tt_sample_2" / "pgood.txt").unlink()
    with pytest.raises(waves.MeasureError, match="tt_sample_2"):
        startup.pgood_levels(startup.sample_folders(tmp_path, "tt", 2))


def test_sample_that_never_falls_names_its_folder(tmp_path):
    sample_runs(tmp_path, [(1.1, 0.9), (1.1, -1.0)])
    with pytest.raises(waves.MeasureError, match="tt_sample_2.*never falls"):
        startup.pgood_levels(startup.sample_folders(tmp_path, "tt", 2))


def test_source_names_the_extracted_cores(tmp_path):
    sample_runs(tmp_path, [(1.1, 0.9), (1.1, 0.9)])
    folders = startup.sample_folders(tmp_path, "tt", 2)
    assert startup.source(folders) == "extracted rectifier and shunt, other blocks schematic"
    (folders[1] / "cells.spice").write_text("* The cells of bench pgood\n")
    with pytest.raises(waves.MeasureError, match="same"):
        startup.source(folders)
    assert startup.source(folders[1:]) == "schematic"


def test_run_without_cells_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        startup.cores(tmp_path)


def test_samples_come_in_numeric_order(tmp_path):
    for number in (2, 10, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "ss_cold_sample_3").mkdir()
    folders = startup.sample_folders(tmp_path, "tt", 3)
    assert [folder.name for folder in folders] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_post_prints_the_cold_start(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "startup0.txt", cold_columns(end_v=1.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main([])
    printed = capsys.readouterr().out
    assert "t_pg_us = 2.2" in printed
    assert "store_end_v = 1.2\n" in printed


def test_post_without_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        startup.main([])
    assert exit.value.code == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("levels", [[(1.08, 0.90), (1.12, 0.98)], [(1.12, 0.98), (1.08, 0.90)]])
def test_smallest_hysteresis_in_either_order(tmp_path, levels):
    found = dict(startup.pgood_figures(sample_runs(tmp_path, levels), "tt", 2))
    assert found["hyst_min_v"] == pytest.approx(0.14, abs=0.005)
    assert found["rise_max_v"] == pytest.approx(1.12, abs=0.003)
    assert found["fall_min_v"] == pytest.approx(0.90, abs=0.003)


def test_garbled_arguments_fail():
    with pytest.raises(SystemExit) as exit:
        startup.main(["pgood", "folder", "tt", "thirty"])
    assert exit.value.code != 0

import shutil

import numpy as np
import pytest

from measure import pgood, waves
from tests.test_waves import CASES


def figures(name, tmp_path):
    shutil.copy(CASES / name, tmp_path / "pgood.txt")
    return dict(pgood.measure(tmp_path))


def test_rise_and_hysteresis(tmp_path):
    found = figures("pgood_good.txt", tmp_path)
    assert found["rise_v"] == pytest.approx(1.0975, abs=0.002)
    assert found["hyst_v"] == pytest.approx(0.175, abs=0.003)


def test_high_from_zero_is_a_rise_at_the_floor(tmp_path):
    found = figures("pgood_from_zero.txt", tmp_path)
    assert found["rise_v"] == pytest.approx(0.2)
    assert found["hyst_v"] == pytest.approx(0.2 - 0.9225, abs=0.003)


def test_glitch_below_the_floor_is_not_a_rise(tmp_path):
    assert figures("pgood_early_glitch.txt", tmp_path)["rise_v"] == pytest.approx(1.0975, abs=0.002)


def test_second_rise_on_the_down_ramp_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="rises again"):
        figures("pgood_rises_again.txt", tmp_path)


def test_second_rise_below_the_floor_is_not_counted(tmp_path):
    assert figures("pgood_late_glitch.txt", tmp_path)["hyst_v"] == pytest.approx(0.175, abs=0.003)


def test_drop_on_the_up_ramp_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="up ramp"):
        figures("pgood_drops_early.txt", tmp_path)


@pytest.mark.parametrize("name", ["pgood_never_rises.txt", "pgood_never_falls.txt"])
def test_missing_edge_fails(name, tmp_path):
    with pytest.raises(waves.MeasureError):
        figures(name, tmp_path)


def test_rise_and_fall_are_not_swapped():
    store = np.array([0.0, 0.5, 1.0, 1.2, 1.0, 0.8, 0.5, 0.0])
    pg = np.array([0.0, 0.0, 1.0, 1.2, 1.0, 0.8, 0.0, 0.0])
    rise, fall = pgood.thresholds(store, pg)
    assert rise == pytest.approx(0.5 + 0.25 / 0.75 * 0.5)
    assert fall == pytest.approx(0.8 - 0.4 / 0.65 * 0.3)
    assert rise > fall


def test_ramp_that_never_turns_down_fails():
    store = np.linspace(0, 1.25, 20)
    with pytest.raises(waves.MeasureError, match="turns down"):
        pgood.thresholds(store, store)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        dict(pgood.measure(tmp_path))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        figures("pgood_garbled.txt", tmp_path)


def test_table_without_pg_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="v\\(pg\\)"):
        figures("waves_good.txt", tmp_path)


def test_failed_run_prints_nothing(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pgood_rises_again.txt", tmp_path / "pgood.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        waves.main(pgood.measure)
    assert capsys.readouterr().out == ""

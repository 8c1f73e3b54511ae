import shutil

import numpy as np
import pytest

from measure import iq, waves
from tests.test_waves import CASES


def figures(name, tmp_path):
    shutil.copy(CASES / name, tmp_path / "iq.txt")
    return dict(iq.measure(tmp_path))


def test_quiescent_current_is_a_time_average_of_drawn_current(tmp_path):
    # 50 us at 1.0 uA, 1 us of edge, 49 us at 0.6 uA: most samples sit at 0.6 uA
    assert figures("iq_good.txt", tmp_path)["iq_ua"] == pytest.approx(0.802, rel=1e-6)


def test_shunt_current_at_each_level(tmp_path):
    found = figures("iq_good.txt", tmp_path)
    assert found["ishunt_1v2_na"] == pytest.approx(30)
    assert found["ishunt_1v1_na"] == pytest.approx(7)
    assert found["ishunt_1v0_na"] == pytest.approx(2)


def test_average_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert iq.average(time, values, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)


def test_run_that_ends_early_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="covers"):
        figures("iq_short.txt", tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        dict(iq.measure(tmp_path))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        figures("iq_garbled.txt", tmp_path)


def test_table_without_the_supply_current_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="i\\(vsupply\\)"):
        figures("waves_good.txt", tmp_path)

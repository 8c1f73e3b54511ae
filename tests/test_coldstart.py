import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import coldstart, waves

CASES = Path(__file__).parent / "cases"


def ramp(pg_of_store, slope_v_per_us=0.05, end_us=30.0):
    time = np.linspace(0.0, end_us * 1e-6, 3001)
    store = slope_v_per_us * time * 1e6
    return {"time": time, "v(store)": store, "v(pg)": pg_of_store(store)}


def run(table):
    return dict(coldstart.figures(table))


def test_rise_at_threshold():
    found = run(ramp(lambda store: np.where(store > 1.1, store, 0.0)))
    assert found["v_pg_v"] == pytest.approx(1.1, abs=1e-3)
    assert found["t_pg_us"] == pytest.approx(22.0, abs=0.02)


def test_falling_pg_is_no_rise():
    found = run(ramp(lambda store: np.where(store > 1.1, 0.0, store)))
    assert found["v_pg_v"] == pytest.approx(0.2, abs=1e-3)
    assert "t_pg_us" not in found


def test_pg_high_from_zero_is_a_rise_at_floor():
    found = run(ramp(lambda store: store))
    assert found["v_pg_v"] == pytest.approx(0.2, abs=1e-3)
    assert "t_pg_us" not in found


def test_early_false_rise_gets_no_time():
    found = run(ramp(lambda store: np.where((store > 0.5) & (store < 0.55), store, 0.0)))
    assert found["v_pg_v"] == pytest.approx(0.5, abs=1e-3)
    assert "t_pg_us" not in found


def test_no_rise_gives_only_the_end_level():
    found = run(ramp(lambda store: 0.0 * store, end_us=10.0))
    assert found == {"store_end_v": pytest.approx(0.5, abs=1e-6)}


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        list(coldstart.measure())


def test_table_without_pg_fails(tmp_path, monkeypatch):
    (tmp_path / "coldstart.txt").write_text((CASES / "waves_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError):
        list(coldstart.measure())


def deck_vpk(name):
    text = (CASES.parent.parent / "benches" / name).read_text()
    assert ".include benches/coldstart_body.spice" in text, f"{name} does not use the shared body"
    found = re.search(r"^\.param\s+vpk\s*=\s*(\S+)", text, re.M)
    assert found, f"{name} sets no vpk"
    return float(found[1])


@pytest.mark.parametrize("name, dbm", [("coldstart.sp", -10.0), ("coldstart0.sp", 0.0)])
def test_deck_drives_its_available_power(name, dbm):
    available_w = deck_vpk(name) ** 2 / (8 * 50)
    assert 10 * math.log10(available_w / 1e-3) == pytest.approx(dbm, abs=0.01)

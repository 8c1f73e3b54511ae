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


def after_pg_table(sag_v=0.05, end_v=1.25, rise_us=2.2, run_us=10.5):
    """Store climbs at 0.5 V/us, pg rises at 1.1 V, store sags by sag_v over the next 2 us and
    then climbs linearly to end_v 10 us after the rise. The shunt carries nothing."""
    time = np.linspace(0.0, (rise_us + run_us) * 1e-6, int((rise_us + run_us) * 1000) + 1)
    after = (time - rise_us * 1e-6) * 1e6
    low = 1.1 - sag_v
    store = np.where(after < 0, 0.5 * time * 1e6 * 1.1 / (0.5 * rise_us),
                     np.where(after < 2, 1.1 - sag_v * after / 2, low + (end_v - low) * (after - 2) / 8))
    pg = np.where(after >= 0, store, 0.0)
    return {"time": time, "v(store)": store, "v(pg)": pg, "ishunt": np.zeros_like(time)}


def after(table):
    return dict(coldstart.figures(table, after_pg=True))


def test_sag_and_end_level():
    found = after(after_pg_table(sag_v=0.05, end_v=1.25))
    assert found["t_pg_us"] == pytest.approx(2.2, abs=0.002)
    assert found["v_pg_v"] == pytest.approx(1.1, abs=1e-3)
    assert found["sag_mv"] == pytest.approx(50, abs=0.1)
    assert found["v_end_v"] == pytest.approx(1.25, abs=1e-4)
    assert "store_end_v" not in found


def test_store_that_only_climbs_has_no_sag():
    found = after(after_pg_table(sag_v=-0.02, end_v=1.3))
    assert found["sag_mv"] == pytest.approx(0, abs=1e-9)


def test_end_level_is_taken_10_us_after_the_rise_not_at_the_end_of_the_table():
    table = after_pg_table(end_v=1.25, run_us=12.0)
    late = table["time"] > 12.7e-6
    table["v(store)"] = np.where(late, 0.9, table["v(store)"])
    found = after(table)
    assert found["v_end_v"] == pytest.approx(1.25, abs=1e-4)
    assert found["sag_mv"] == pytest.approx(50, abs=0.1)


def test_dip_before_the_rise_is_no_sag():
    table = after_pg_table(sag_v=0.01)
    table["v(store)"] = np.where((table["time"] > 1.0e-6) & (table["time"] < 1.2e-6), 0.1, table["v(store)"])
    assert after(table)["sag_mv"] == pytest.approx(10, abs=0.1)


def test_run_short_of_10_us_after_the_rise_fails():
    with pytest.raises(waves.MeasureError, match="after pg rises"):
        after(after_pg_table(run_us=9.9))


def test_run_without_a_rise_fails():
    table = after_pg_table()
    table["v(pg)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError, match="never rises"):
        after(table)


def shunt_pulses(table, pulses):
    """Rectangular shunt pulses, each (start in us, length in ns, current in uA)."""
    time = table["time"]
    for start_us, length_ns, current_ua in pulses:
        on = (time >= start_us * 1e-6) & (time < start_us * 1e-6 + length_ns * 1e-9)
        table["ishunt"] = table["ishunt"] + np.where(on, current_ua * 1e-6, 0.0)
    return table


def fine_table():
    # steps of 0.1 ns, so a pulse's edges are sharp against the 10 ns window
    time = np.linspace(0.0, 13e-6, 130001)
    store = np.minimum(0.5 * time * 1e6, 1.3)
    pg = np.where(store >= 1.1, store, 0.0)
    return {"time": time, "v(store)": store, "v(pg)": pg, "ishunt": np.zeros_like(time)}


def test_rise_shunt_is_a_10_ns_mean():
    # 20 uA for 5 ns is 10 uA over 10 ns, and 4 uA for 40 ns is 4 uA
    table = shunt_pulses(fine_table(), [(1.0, 5, 20), (1.5, 40, 4)])
    assert after(table)["rise_shunt_ua"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("pulses", [[(0.6, 10, 3), (1.6, 10, 7)], [(0.6, 10, 7), (1.6, 10, 3)]])
def test_rise_shunt_picks_the_larger_in_either_order(pulses):
    assert after(shunt_pulses(fine_table(), pulses))["rise_shunt_ua"] == pytest.approx(7, rel=0.01)


def test_rise_shunt_keeps_its_sign():
    table = shunt_pulses(fine_table(), [(0.6, 10, -30), (1.6, 10, 2)])
    assert after(table)["rise_shunt_ua"] == pytest.approx(2, rel=0.01)


def test_rise_shunt_leaves_out_store_at_1_v_and_above():
    # store reaches 1.0 V at 2 us
    table = shunt_pulses(fine_table(), [(1.0, 10, 2), (2.0, 10, 50), (3.0, 100, 200)])
    assert after(table)["rise_shunt_ua"] == pytest.approx(2, rel=0.01)


def test_rise_shunt_counts_the_part_of_a_pulse_below_1_v():
    # half of a 10 ns pulse of 50 uA comes before store reaches 1.0 V at 2 us
    table = shunt_pulses(fine_table(), [(1.0, 10, 2), (1.995, 10, 50)])
    assert after(table)["rise_shunt_ua"] == pytest.approx(25, abs=0.5)


def test_rise_shunt_sees_store_falling_back_below_1_v():
    table = fine_table()
    table["v(store)"] = np.where((table["time"] > 5e-6) & (table["time"] < 6e-6), 0.95, table["v(store)"])
    table = shunt_pulses(table, [(1.0, 10, 2), (5.5, 100, 130)])
    assert after(table)["rise_shunt_ua"] == pytest.approx(130, rel=0.01)


def test_window_means_interpolate_the_window_start():
    time = np.array([0.0, 4e-9, 12e-9, 20e-9])
    values = np.array([0.0, 8.0, 8.0, 0.0])
    ends, before, means = coldstart.window_means(time, values, 10e-9)
    assert list(ends) == [2, 3]
    assert list(before) == [0, 1]
    # [2, 12] ns: 4 to 8 over the first 2 ns, then 8 for 8 ns; [10, 20] ns: 8 for 2 ns, 8 to 0 over 8 ns
    assert means == pytest.approx([(2 * 6 + 8 * 8) / 10, (2 * 8 + 8 * 4) / 10])


def write_table(path, table, names):
    lines = [" " + " ".join(["time", *names])]
    for row in zip(table["time"], *(table[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_post_prints_the_figures_after_pg(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "coldstart.txt", after_pg_table(), ["v(store)", "v(pg)", "ishunt"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    coldstart.main(["--after-pg"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"v_pg_v", "t_pg_us", "sag_mv", "v_end_v", "rise_shunt_ua"}
    assert float(printed["sag_mv"]) == pytest.approx(50, abs=0.1)
    assert float(printed["v_end_v"]) == pytest.approx(1.25, abs=1e-4)
    assert float(printed["rise_shunt_ua"]) == 0


def test_post_without_shunt_current_prints_nothing(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "coldstart.txt", after_pg_table(), ["v(store)", "v(pg)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        coldstart.main(["--after-pg"])
    assert exit.value.code == 1
    assert "=" not in capsys.readouterr().out


def test_post_of_a_short_run_prints_nothing(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "coldstart.txt", after_pg_table(run_us=5), ["v(store)", "v(pg)", "ishunt"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        coldstart.main(["--after-pg"])
    assert exit.value.code == 1
    assert "=" not in capsys.readouterr().out


def test_post_of_a_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "coldstart.txt").write_text((CASES / "waves_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        coldstart.main(["--after-pg"])
    assert exit.value.code == 1


def test_unknown_argument_fails():
    with pytest.raises(SystemExit) as exit:
        coldstart.main(["--after"])
    assert exit.value.code != 0


def deck_vpk(name):
    text = (CASES.parent.parent / "benches" / name).read_text()
    assert ".include benches/coldstart_body.spice" in text, f"{name} does not use the shared body"
    found = re.search(r"^\.param\s+vpk\s*=\s*(\S+)", text, re.M)
    assert found, f"{name} sets no vpk"
    return float(found[1])


@pytest.mark.parametrize("name, dbm", [("coldstart.sp", -10.0), ("coldstart0.sp", 0.0), ("startup0.sp", 0.0), ("startup0_long.sp", 0.0)])
def test_deck_drives_its_available_power(name, dbm):
    available_w = deck_vpk(name) ** 2 / (8 * 50)
    assert 10 * math.log10(available_w / 1e-3) == pytest.approx(dbm, abs=0.01)

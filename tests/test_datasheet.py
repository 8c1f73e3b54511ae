import csv
import re
import threading

import pytest

from measure import datasheet, loadline, ngspice, waves
from tests.cases import make_pce

CURVE = (make_pce.FREQUENCY, -20.0)


def source_of(amps):
    """A harvester that gives a fixed current at every held level."""
    return lambda level: amps


def straight(level):
    """2 V behind 50 kohm: into 50 kohm the store sits at exactly 1 V."""
    return (2 - level) / 50e3


def fake_ngspice(monkeypatch, current, fails_from_op=lambda level: False, fails_from_uic=lambda level: False,
                 garbled=False):
    """ngspice.run standing in for the held runs: each writes the held table of current(level),
    or fails as ngspice does when it finds no operating point."""
    started = []

    def run(folder, name, text, wanted):
        level = float(re.search(r"level=([-+0-9.e]+)", text).group(1))
        uic = " uic\n" in text
        started.append((level, uic))
        if (fails_from_uic if uic else fails_from_op)(level):
            raise waves.MeasureError(f"{folder}/{name}.sp: Warning: Dynamic gmin stepping failed")
        folder.mkdir(parents=True, exist_ok=True)
        columns = {
            "v(rf)": make_pce.carrier(1.0),
            "i(v.xsource.vport)": make_pce.carrier(2e-4),
            "i(vhold)": make_pce.constant(current(level)),
        }
        path = make_pce.write(folder / "held.txt", columns, cycles=420)
        if garbled:
            make_pce.garble(path, "i(vhold)")
        return {}

    monkeypatch.setattr(ngspice, "run", run)
    return started


def held_rows(folder):
    with (folder / "held.csv").open() as handle:
        return list(csv.DictReader(handle))


def test_held_deck_starts_from_uic_only_when_asked():
    plain = datasheet.held_deck([], 0.5, -10, 953e6, 1.2)
    rested = datasheet.held_deck([], 0.5, -10, 953e6, 1.2, uic=True)
    assert " uic" not in plain and ".ic v(store)" not in plain
    assert re.search(r"^tran 40p 1\.2u \S+ 40p uic$", rested, re.MULTILINE)
    assert re.search(r"^\.ic v\(store\)=0\.5$", rested, re.MULTILINE)
    assert datasheet.run_name(953e6, -20, 0.01, 2.5, uic=True) == "f953_p-20_v0.0100_t2.5_uic"


def test_held_run_without_operating_point_reruns_from_uic(tmp_path, monkeypatch):
    started = fake_ngspice(monkeypatch, source_of(1.6e-7), fails_from_op=lambda level: True)
    result, failure = datasheet.held_run(tmp_path, [], CURVE, 0.01, 2.5, threading.Lock())
    assert started == [(0.01, False), (0.01, True)]
    assert result.current == pytest.approx(1.6e-7, rel=1e-6)
    assert failure == "f953_p-20_v0.0100_t2.5"
    (row,) = held_rows(tmp_path)
    assert (row["start"], row["run_us"]) == ("uic", "5")
    assert (tmp_path / "failed.txt").read_text().count("rerun with uic") == 1


def test_held_run_with_operating_point_is_not_rerun(tmp_path, monkeypatch):
    started = fake_ngspice(monkeypatch, source_of(1.6e-7), fails_from_uic=lambda level: True)
    result, failure = datasheet.held_run(tmp_path, [], CURVE, 0.01, 2.5, threading.Lock())
    assert started == [(0.01, False)]
    assert failure is None
    (row,) = held_rows(tmp_path)
    assert (row["start"], row["run_us"]) == ("op", "2.5")
    assert not (tmp_path / "failed.txt").exists()


def test_held_run_failing_both_ways_names_the_run(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, source_of(1.6e-7), fails_from_op=lambda level: True, fails_from_uic=lambda level: True)
    result, failure = datasheet.held_run(tmp_path, [], CURVE, 0.01, 2.5, threading.Lock())
    assert result is None
    assert failure == "f953_p-20_v0.0100_t5_uic"
    lines = (tmp_path / "failed.txt").read_text().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("f953_p-20_v0.0100_t2.5:") and lines[0].endswith("(rerun with uic)")
    assert lines[1].startswith("f953_p-20_v0.0100_t5_uic:") and lines[1].endswith("(no operating point)")
    assert not (tmp_path / "held.csv").exists()


def test_garbled_table_of_a_uic_run_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, source_of(1.6e-7), fails_from_op=lambda level: True, garbled=True)
    with pytest.raises(waves.MeasureError, match="unreadable"):
        datasheet.held_run(tmp_path, [], CURVE, 0.01, 2.5, threading.Lock())


def test_search_closes_below_ten_millivolts_through_uic_runs(tmp_path, monkeypatch):
    # 0.16 uA into 20 kohm: the store sits at 3.2 mV, and below 12 mV no operating point is found
    fake_ngspice(monkeypatch, source_of(1.6e-7), fails_from_op=lambda level: level < 0.012)
    held, failures = datasheet.search_curve(tmp_path, [], CURVE, [20e3], threading.Lock())
    assert failures == {}
    row = datasheet.operating_row(held, CURVE, 20e3)
    assert row["status"] == "settled"
    assert float(row["store_v"]) == pytest.approx(3.2e-3, abs=1e-6)
    assert float(row["pce_available_pct"]) == pytest.approx(100 * 3.2e-3**2 / 20e3 / 1e-5, rel=1e-3)
    starts = {float(row["store_v"]): row["start"] for row in held_rows(tmp_path)}
    assert len(starts) == len(held_rows(tmp_path))
    assert min(starts) < 0.0032 < max(starts)
    assert all(start == ("uic" if level < 0.012 else "op") for level, start in starts.items())
    assert "uic" in starts.values() and "op" in starts.values()


@pytest.mark.parametrize("loads, bracketed", [([50e3, 10e6], 50e3), ([10e6, 50e3], 50e3)])
def test_curve_ended_by_a_failed_run_keeps_its_bracketed_points(tmp_path, monkeypatch, loads, bracketed):
    # Every run above 1.25 V fails both ways: 50 kohm (1 V) is bracketed, 10 Mohm (1.99 V) never is.
    fake_ngspice(monkeypatch, straight, fails_from_op=lambda level: level > 1.25,
                 fails_from_uic=lambda level: level > 1.25)
    held, failures = datasheet.search_curve(tmp_path, [], CURVE, loads, threading.Lock())
    assert list(failures) == [10e6]
    failure = failures[10e6]
    assert re.fullmatch(r"f953_p-20_v1\.\d{4}_t5_uic", failure) and float(failure.split("_v")[1][:6]) > 1.25
    rows = datasheet.operating_points({CURVE: held}, {CURVE: failures}, [CURVE], loads)
    by_load = {float(row["load_kohm"]) * 1e3: row for row in rows}
    assert set(by_load) == set(loads)
    assert by_load[bracketed]["status"] == "settled"
    assert float(by_load[bracketed]["store_v"]) == pytest.approx(1.0, abs=1e-6)
    assert "failed_run" not in by_load[bracketed]
    assert by_load[10e6]["status"] == "no operating point"
    assert by_load[10e6]["failed_run"] == failure
    assert "store_v" not in by_load[10e6]


def test_no_operating_point_is_written_to_the_table(tmp_path):
    rows = datasheet.operating_points({CURVE: {}}, {CURVE: {20e3: "f953_p-20_v0.0100_t2.5_uic"}}, [CURVE], [20e3])
    datasheet.write_rows(tmp_path / "power.csv", rows)
    with (tmp_path / "power.csv").open() as handle:
        (row,) = list(csv.DictReader(handle))
    assert row["status"] == "no operating point"
    assert row["failed_run"] == "f953_p-20_v0.0100_t2.5_uic"
    assert row["store_v"] == ""
    assert dict(datasheet.figures("power", rows)) == {"points_settled": 0, "points_open": 1}


def test_curve_without_failure_and_without_bracket_is_not_called_failed():
    points = {level: loadline.Held(level, straight(level), straight(level), 1e-4, 50 + 0j) for level in (0.2, 0.5)}
    row = datasheet.operating_row(points, CURVE, 50e3, None)
    assert row["status"] == "not bracketed"
    assert "failed_run" not in row


def test_wide_bracket_left_by_a_failed_run_names_it():
    points = {level: loadline.Held(level, straight(level), straight(level), 1e-4, 100 + 0j) for level in (0.9, 1.2)}
    row = datasheet.operating_row(points, CURVE, 50e3, "f953_p-20_v1.0500_t2.5_uic")
    assert row["status"] == "wide bracket"
    assert float(row["store_v"]) == pytest.approx(1.0, abs=1e-9)
    assert row["failed_run"] == "f953_p-20_v1.0500_t2.5_uic"
    assert "failed_run" not in datasheet.operating_row(points, CURVE, 50e3)


@pytest.mark.parametrize("level, other, same", [(0.003, 0.0031, True), (0.003, 0.0039, False), (0.0039, 0.003, False),
                                                (0.5, 0.5009, True), (0.5, 0.5011, False), (0.5011, 0.5, False)])
def test_levels_count_as_one_within_a_millivolt_or_five_percent(level, other, same):
    assert datasheet.near(level, [1.0, other]) is same

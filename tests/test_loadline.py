import math
from pathlib import Path

import pytest

from measure import datasheet, loadline, waves
from tests.cases import make_pce

CASES = Path(__file__).parent / "cases"


def held_table(tmp_path, current, cycles=420):
    columns = {
        "v(rf)": make_pce.carrier(1.0),
        "i(v.xsource.vport)": make_pce.carrier(2e-4),
        "i(vhold)": current,
    }
    return waves.read(make_pce.write(tmp_path / "held.txt", columns, cycles=cycles), loadline.HELD_COLUMNS)


def run(level, current, delivered=1e-4, impedance=50 + 0j):
    return loadline.Held(level, current, current, delivered, impedance)


def test_source_peak_of_available_power():
    assert loadline.source_peak(-10) == pytest.approx(0.2, rel=1e-6)
    assert loadline.source_peak(0) == pytest.approx(0.63246, rel=1e-4)


def test_held_current_power_and_port(tmp_path):
    result = loadline.held(held_table(tmp_path, make_pce.constant(1e-5)), 0.5, make_pce.FREQUENCY)
    assert result.current == pytest.approx(1e-5, rel=1e-6)
    assert result.delivered == pytest.approx(1e-4, rel=1e-3)
    assert result.impedance.real == pytest.approx(5000, rel=1e-3)
    assert abs(result.impedance.imag) < 1
    assert result.settled


@pytest.mark.parametrize("slope", [1e-5 / 100e-9, -1e-5 / 100e-9])
def test_held_current_that_moves_is_unsettled(tmp_path, slope):
    result = loadline.held(held_table(tmp_path, lambda t: 1e-5 + slope * t * 1e-2), 0.5, make_pce.FREQUENCY)
    assert not result.settled


def test_held_run_too_short_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="cycles recorded"):
        loadline.held(held_table(tmp_path, make_pce.constant(1e-5), cycles=300), 0.5, make_pce.FREQUENCY)


def test_garbled_held_table_fails():
    with pytest.raises(waves.MeasureError, match="unreadable"):
        waves.read(CASES / "held_garbled.txt", loadline.HELD_COLUMNS)


def straight(level):
    """2 V behind 50 kohm: into 50 kohm the store sits at exactly 1 V."""
    return (2 - level) / 50e3


@pytest.mark.parametrize("levels", [(0.9, 1.1), (1.1, 0.9)])
def test_crossing_of_a_straight_curve(levels):
    points = [run(level, straight(level), delivered=level * 1e-4, impedance=complex(40 * level, 10)) for level in levels]
    low, high = loadline.bracket(points, 50e3)
    assert (low.level, high.level) == (0.9, 1.1)
    point = loadline.crossing(low, high, 50e3)
    assert point.store == pytest.approx(1.0, abs=1e-9)
    assert point.delivered == pytest.approx(1e-4, rel=1e-9)
    assert point.impedance == pytest.approx(complex(40, 10), rel=1e-9)


def test_no_crossing_above_or_below():
    points = [run(level, straight(level)) for level in (0.2, 0.5)]
    low, high = loadline.bracket(points, 50e3)
    assert high is None and low.level == 0.5
    points = [run(level, straight(level)) for level in (1.5, 1.2)]
    low, high = loadline.bracket(points, 50e3)
    assert low is None and high.level == 1.2


def test_two_crossings_fail():
    points = [run(0.5, 1e-4), run(0.7, -1e-4), run(0.9, 1e-4), run(1.1, -1e-4)]
    with pytest.raises(waves.MeasureError, match="more than once"):
        loadline.bracket(points, 50e3)


def test_reflection_either_side_of_fifty_ohm():
    assert loadline.reflection_db(150 + 0j) == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert loadline.reflection_db(50 / 3 + 0j) == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert loadline.reflection_db(50 + 50j) == pytest.approx(20 * math.log10(math.sqrt(0.2)), abs=1e-9)
    with pytest.raises(waves.MeasureError):
        loadline.reflection_db(-10 + 0j)


def test_efficiency():
    assert loadline.efficiency_pct(1.0, 20e3, 1e-4) == pytest.approx(50)
    with pytest.raises(waves.MeasureError):
        loadline.efficiency_pct(1.0, 20e3, 0)


def test_plain_transient(tmp_path):
    table = waves.read(make_pce.write(tmp_path / "t.txt", make_pce.settled(), cycles=400), ["v(store)"])
    result = loadline.transient(table, make_pce.FREQUENCY, 20e3)
    assert result["store"] == pytest.approx(0.632456, rel=1e-6)
    assert loadline.efficiency_pct(result["store"], 20e3, result["delivered"]) == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("rate", [0.01, -0.01])
def test_plain_transient_that_moves_fails(tmp_path, rate):
    table = waves.read(make_pce.write(tmp_path / "t.txt", make_pce.drifting(rate), cycles=400), ["v(store)"])
    with pytest.raises(waves.MeasureError, match="never settles"):
        loadline.transient(table, make_pce.FREQUENCY, 20e3)


def test_search_closes_on_a_straight_curve():
    points = []
    level = datasheet.next_level(points, 50e3, 0.6)
    for _ in range(8):
        if level is None:
            break
        points.append(run(level, straight(level)))
        level = datasheet.next_level(points, 50e3, None)
    assert level is None
    point = loadline.crossing(*loadline.bracket(points, 50e3), 50e3)
    assert point.store == pytest.approx(1.0, abs=1e-6)
    assert point.high - point.low <= datasheet.width(1.0)


def test_search_closes_on_a_clamp():
    def clamped(level):
        return straight(level) - 1e-4 * math.exp((level - 1.235) / 0.01)

    points = [run(level, clamped(level)) for level in (0.8, 1.3)]
    for _ in range(10):
        level = datasheet.next_level(points, 1e6, None)
        if level is None:
            break
        points.append(run(level, clamped(level)))
    assert level is None
    low, high = 0.8, 1.3
    while high - low > 1e-9:
        middle = (low + high) / 2
        low, high = (middle, high) if clamped(middle) > middle / 1e6 else (low, middle)
    point = loadline.crossing(*loadline.bracket(points, 1e6), 1e6)
    assert point.store == pytest.approx(low, abs=datasheet.width(low))


@pytest.mark.parametrize("levels, lowest", [((0.5, 0.6), False), ((1.5, 1.4), True)])
def test_step_past_the_held_runs_overshoots_the_crossing(levels, lowest):
    points = [run(level, straight(level)) for level in levels]
    edge = 0.6 if not lowest else 1.4
    assert datasheet.beyond(points, 50e3, lowest) == pytest.approx(edge + 1.33 * (1.0 - edge), abs=1e-9)


def test_a_curve_whose_first_run_failed_is_written_as_such():
    from measure import datasheet

    row = datasheet.operating_row({}, (953e6, -20.0), 20e3)
    assert row["status"] == "no held run"
    assert "store_v" not in row

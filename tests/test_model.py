import math

import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

DICKSON = {"gain": 80.0, "vd": 0.3, "vdslope": 0.025, "rpump": 80e3, "rdiode": 2e3, "kdiode": 1.0}


def dickson(dbm):
    power = model.watts(dbm)
    drop = DICKSON["vd"] + DICKSON["vdslope"] * math.log(power / 1e-3)
    voc = 2 * model.STAGES * (DICKSON["gain"] * math.sqrt(power) - drop)
    rout = DICKSON["rpump"] + DICKSON["rdiode"] * (1e-3 / power) ** DICKSON["kdiode"]
    return voc, rout


def test_source_peak_makes_the_power_available():
    assert model.source_peak(-10) == pytest.approx(0.2, rel=1e-6)
    assert model.source_peak(0) == pytest.approx(0.2 * math.sqrt(10), rel=1e-6)


def test_line_through_two_held_levels():
    voc, rout = model.line([(0.1, (2 - 0.1) / 1e5), (1.0, (2 - 1.0) / 1e5)])
    assert voc == pytest.approx(2.0)
    assert rout == pytest.approx(1e5)


@pytest.mark.parametrize("held", [[(0.1, 1e-6), (1.0, 2e-6)], [(0.5, 1e-6), (0.5, 2e-6)], [(0.1, 1e-6)], [(0.1, float("nan")), (1.0, 1e-6)]])
def test_line_refuses_a_rising_a_flat_a_short_or_a_garbled_input(held):
    with pytest.raises(MeasureError):
        model.line(held)


def test_rectifier_fit_returns_the_relation_it_was_made_from():
    points = [(dbm, *dickson(dbm)) for dbm in (-20, -15, -10, -5)]
    found = model.fit_rectifier(points)
    for name, value in DICKSON.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=1e-3)


def test_rectifier_fit_refuses_a_falling_open_circuit_level():
    points = [(dbm, 3 - dickson(dbm)[0], dickson(dbm)[1]) for dbm in (-20, -15, -10, -5)]
    with pytest.raises(MeasureError):
        model.fit_rectifier(points)


def test_match_fit_finds_centre_and_q():
    f0, q, centre = 930e6, 4.0, 953e6

    def peak(f):
        return 1 / math.sqrt(1 + q**2 * (f / f0 - f0 / f) ** 2)

    found = model.fit_match({f: peak(f) for f in (880e6, 953e6, 980e6)}, centre)
    assert found["f0"] == pytest.approx(f0, rel=2e-3)
    assert found["q"] == pytest.approx(q, rel=0.03)
    assert found["factor"] == pytest.approx(1 / peak(centre), rel=1e-2)


def test_match_fit_needs_the_centre():
    with pytest.raises(MeasureError):
        model.fit_match({880e6: 1.0, 980e6: 0.9, 1000e6: 0.8}, 953e6)


def test_housekeeping_fit():
    volts = np.linspace(0.1, 1.2, 23)
    amps = 0.25e-6 * volts + 0.7e-6 * 0.5 * (1 + np.tanh((volts - 0.3) / 0.1))
    found = model.fit_housekeeping(volts, amps)
    assert found["ghk"] == pytest.approx(0.25e-6, rel=0.02)
    assert found["ihk"] == pytest.approx(0.7e-6, rel=0.02)
    assert found["von"] == pytest.approx(0.3, abs=0.005)
    assert found["vhk"] == pytest.approx(0.1, abs=0.005)


def test_housekeeping_fit_refuses_a_garbled_ramp():
    with pytest.raises(MeasureError):
        model.fit_housekeeping([0.1, 0.2, 0.3, 0.4, 0.5], [1e-7, 2e-7, float("nan"), 4e-7, 5e-7])


def test_clamp_fit_finds_the_level():
    volts = np.arange(1.1, 1.32, 0.005)
    amps = 1e-3 * 0.005 * model.softplus((volts - 1.25) / 0.005)
    found = model.fit_clamp(volts, amps)
    assert found["vclamp"] == pytest.approx(1.25, abs=1e-3)
    assert found["gclamp"] == pytest.approx(1e-3, rel=0.05)


def test_clamp_fit_needs_a_conducting_shunt():
    with pytest.raises(MeasureError):
        model.fit_clamp([1.1, 1.2, 1.3], [0.0, 1e-9, 2e-9])


def test_settle_extrapolates_an_exponential():
    final, start, tau = 0.53, 0.5, 3.0
    early, middle, late = (final + (start - final) * math.exp(-t / tau) for t in (2, 3, 4))
    level, distance = model.settle(early, middle, late)
    assert level == pytest.approx(final, abs=1e-6)
    assert distance == pytest.approx(abs(final - late), rel=1e-3)


def test_settle_leaves_a_turning_level_open():
    level, distance = model.settle(1.20, 1.26, 1.24)
    assert level == 1.24
    assert distance == math.inf


def test_bounded_settling_takes_the_decay_it_sees():
    final, start, tau = 0.53, 0.5, 3e-6
    early, middle, late = (final + (start - final) * math.exp(-t / tau) for t in (1e-6, 2e-6, 3e-6))
    level, bound = model.settle_bounded(early, middle, late, 1e-6, 20e-6)
    assert level == pytest.approx(final, abs=1e-6)
    slowest = math.exp(-1 / 20)
    assert bound == pytest.approx(abs(late - middle) * slowest / (1 - slowest))


def test_bounded_settling_caps_a_slow_creep_at_the_longest_time_constant():
    level, bound = model.settle_bounded(0.0700, 0.0705, 0.0710, 1e-6, 20e-6)
    slowest = math.exp(-1 / 20)
    assert level == pytest.approx(0.0710 + 0.0005 * slowest / (1 - slowest))
    assert bound == pytest.approx(0.0005 * slowest / (1 - slowest))
    assert 0.009 < bound < 0.010


def test_bounded_settling_refuses_a_garbled_window():
    with pytest.raises(MeasureError):
        model.settle_bounded(0.07, float("nan"), 0.071, 1e-6, 20e-6)


def test_tolerance_is_the_larger_of_ten_percent_and_30_mv():
    assert model.tolerance(0.2) == pytest.approx(0.03)
    assert model.tolerance(1.0) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_err_ratio_takes_the_worst_in_either_order(order):
    pairs = [(0.14, 0.10), (1.25, 1.30)][::order]
    assert model.err_ratio(pairs) == pytest.approx(0.04 / 0.03)


@pytest.mark.parametrize("pairs", [[], [(float("nan"), 1.0)]])
def test_err_ratio_refuses_an_empty_or_garbled_comparison(pairs):
    with pytest.raises(MeasureError):
        model.err_ratio(pairs)

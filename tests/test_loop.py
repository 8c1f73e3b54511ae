import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loop, waves

CASES = Path(__file__).parent / "cases"


def two_pole(f1, f2, gain, sign=1):
    freq = np.logspace(0, 8, 321)
    transfer = sign * gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))
    return freq, transfer.real, transfer.imag


def margin_case(second):
    """Two poles with the crossover placed at 10 kHz, so the margin is 180 - atan(100) - atan(10k / f2)."""
    first, crossover = 100.0, 1e4
    gain = math.hypot(1, crossover / first) * math.hypot(1, crossover / second)
    expected = 180 - math.degrees(math.atan(crossover / first)) - math.degrees(math.atan(crossover / second))
    return two_pole(first, second, gain), expected


def write_point(folder, name, transfer, shunt, hold=0.0, level=1.25):
    freq, real, imag = transfer
    lines = [" frequency gain_re gain_im shunt level hold"]
    lines += [f" {f:.10e} {r:.10e} {i:.10e} {shunt:.6e} {level:.6e} {hold:.6e}" for f, r, i in zip(freq, real, imag)]
    (folder / f"loop_{name}.txt").write_text("\n".join(lines) + "\n")


def write_all(folder, transfers, hold=0.0):
    for (name, target), transfer in zip(loop.POINTS, transfers):
        write_point(folder, name, transfer, target, hold)


def test_two_pole_margin_45():
    transfer, expected = margin_case(1e4)
    margin, crossover = loop.phase_margin(*transfer)
    assert expected == pytest.approx(45.57, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(1e4, rel=0.02)


def test_two_pole_margin_30():
    transfer, expected = margin_case(1e4 / math.sqrt(3))
    margin, _ = loop.phase_margin(*transfer)
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin == pytest.approx(30.57, abs=0.3)


def test_double_gain_moves_the_margin():
    freq, real, imag = margin_case(1e4)[0]
    margin, crossover = loop.phase_margin(freq, 2 * real, 2 * imag)
    assert margin < 40
    assert crossover > 1.3e4


def test_positive_feedback_fails():
    freq, real, imag = margin_case(1e4)[0]
    with pytest.raises(waves.MeasureError):
        loop.phase_margin(freq, -real, -imag)


def test_gain_below_one_fails():
    freq, real, imag = two_pole(100, 1e4, 0.5)
    with pytest.raises(waves.MeasureError):
        loop.phase_margin(freq, real, imag)


@pytest.mark.parametrize("worst", [0, 2, 3, 5])
def test_worst_of_six_points(tmp_path, worst):
    low, low_margin = margin_case(1e4 / math.sqrt(3))
    high, _ = margin_case(1e4)
    transfers = [high] * len(loop.POINTS)
    transfers[worst] = low
    write_all(tmp_path, transfers)
    figures = dict(loop.measure(tmp_path))
    assert figures["pm_deg"] == pytest.approx(low_margin, abs=0.3)
    assert figures[f"pm_{loop.POINTS[worst][0]}_deg"] == pytest.approx(low_margin, abs=0.3)


def test_wrong_shunt_current_fails(tmp_path):
    transfer, _ = margin_case(1e4)
    write_all(tmp_path, [transfer] * len(loop.POINTS))
    write_point(tmp_path, "rhigh_30u", transfer, 15e-6)
    with pytest.raises(waves.MeasureError):
        loop.measure(tmp_path)


def test_hold_asserted_fails(tmp_path):
    transfer, _ = margin_case(1e4)
    write_all(tmp_path, [transfer] * len(loop.POINTS), hold=1.2)
    with pytest.raises(waves.MeasureError):
        loop.measure(tmp_path)


def test_missing_point_fails(tmp_path):
    transfer, _ = margin_case(1e4)
    write_all(tmp_path, [transfer] * len(loop.POINTS))
    (tmp_path / "loop_rhigh_1m.txt").unlink()
    with pytest.raises(waves.MeasureError):
        loop.measure(tmp_path)


def test_garbled_table_fails(tmp_path):
    transfer, _ = margin_case(1e4)
    write_all(tmp_path, [transfer] * len(loop.POINTS))
    shutil.copy(CASES / "loop_garbled.txt", tmp_path / "loop_rlow_1u.txt")
    with pytest.raises(waves.MeasureError):
        loop.measure(tmp_path)

import numpy as np
import pytest

from measure import limstatic, waves

STEP = 0.0005


def write_table(folder, store, shunt, hold, tail):
    lines = [" v-sweep ishunt ihold itail"]
    lines += [f" {v:.10e} {i:.10e} {h:.10e} {t:.10e}" for v, i, h, t in zip(store, shunt, hold, tail)]
    (folder / "limstatic.txt").write_text("\n".join(lines) + "\n")


def exponential_case(onset=1.225, decade_v=0.004):
    """Shunt current of 1 uA at onset, ten times more every decade_v; hold 0.5 nA, tail 120 nA."""
    store = np.arange(1.1, 1.35 + STEP / 2, STEP)
    shunt = 1e-6 * 10 ** ((store - onset) / decade_v)
    hold = np.full_like(store, 0.5e-9)
    tail = np.full_like(store, 120e-9)
    return store, np.minimum(shunt, 5e-3), hold, tail


def figures(folder):
    return dict(limstatic.measure(folder))


def test_crossings_of_an_exponential_curve(tmp_path):
    write_table(tmp_path, *exponential_case())
    found = figures(tmp_path)
    # interpolation between 0.5 mV steps on an exponential reads high by less than 0.2 mV
    assert found["onset_v"] == pytest.approx(1.225, abs=2e-4)
    assert found["clamp100_v"] == pytest.approx(1.233, abs=2e-4)
    assert found["clamp_v"] == pytest.approx(1.237, abs=2e-4)


def test_hold_share_of_the_tail(tmp_path):
    store, shunt, hold, tail = exponential_case()
    hold = np.where(store < 1.2, 40e-9, 0.6e-9)
    write_table(tmp_path, store, shunt, hold, tail)
    found = figures(tmp_path)
    assert found["hold_onset_pct"] == pytest.approx(0.5)
    assert found["hold_onset_na"] == pytest.approx(0.6)
    assert found["tail_onset_na"] == pytest.approx(120)


def test_later_onset_reads_later(tmp_path):
    write_table(tmp_path, *exponential_case(onset=1.215))
    early = figures(tmp_path)["onset_v"]
    write_table(tmp_path, *exponential_case(onset=1.245))
    late = figures(tmp_path)["onset_v"]
    assert late - early == pytest.approx(0.030, abs=3e-4)


def test_crossing_interpolates_between_steps():
    store = np.array([1.0, 1.1, 1.2])
    current = np.array([0.0, 1e-6, 3e-6])
    assert limstatic.crossing(store, current, 2e-6) == pytest.approx(1.15)


def test_glitch_in_the_sweep_fails(tmp_path):
    store, shunt, hold, tail = exponential_case()
    shunt[300] = shunt[299] * 0.5
    write_table(tmp_path, store, shunt, hold, tail)
    with pytest.raises(waves.MeasureError, match="falls"):
        figures(tmp_path)


def test_clamp_never_reached_fails(tmp_path):
    store, shunt, hold, tail = exponential_case()
    write_table(tmp_path, store, np.minimum(shunt, 500e-6), hold, tail)
    with pytest.raises(waves.MeasureError, match="never reaches"):
        figures(tmp_path)


def test_current_already_high_at_the_start_fails(tmp_path):
    write_table(tmp_path, *exponential_case(onset=1.05))
    with pytest.raises(waves.MeasureError, match="already"):
        figures(tmp_path)


def test_tail_of_wrong_sign_fails(tmp_path):
    store, shunt, hold, tail = exponential_case()
    write_table(tmp_path, store, shunt, hold, -tail)
    with pytest.raises(waves.MeasureError, match="tail"):
        figures(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no such table"):
        figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "limstatic.txt").write_text(" v-sweep ishunt ihold itail\n 1.1 2e-9 oops 1e-7\n 1.2 3e-9 1e-12 1e-7\n")
    with pytest.raises(waves.MeasureError):
        figures(tmp_path)

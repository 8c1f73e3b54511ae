import shutil

import numpy as np
import pytest

from measure import iq, waves
from tests.cases import make_iq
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


def test_each_block_has_its_share(tmp_path):
    # fixed shares, the OTA taking the rest of the 802 nA drawn
    found = figures("iq_good.txt", tmp_path)
    expected = {"reference": 100, "storage": 2, "divider": 150, "bias": 5, "ota": 305, "shunt": 30, "pgood": 200, "load": 10}
    for block, share in expected.items():
        assert found[f"iq_{block}_na"] == pytest.approx(share, abs=0.01), block
    assert sum(found[f"iq_{block}_na"] for block in expected) == pytest.approx(1e3 * found["iq_ua"], abs=1e-6)


def test_shares_that_miss_a_block_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="add up to 702.0 nA, not the 802.0 nA"):
        figures("iq_lost_share.txt", tmp_path)


@pytest.mark.parametrize("offset_na, fails", [(0.5, False), (-0.5, False), (2.0, True), (-2.0, True)])
def test_shares_must_add_up_within_1_na(tmp_path, offset_na, fails):
    # one lead off by a constant, above and below the drawn current
    lines = (CASES / "iq_good.txt").read_text().splitlines()
    header = lines[0].split()
    column = header.index("i(vstorage)")
    shifted = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[column] = f"{float(values[column]) + offset_na * 1e-9:.9e}"
        shifted.append(" " + " ".join(values))
    (tmp_path / "iq.txt").write_text("\n".join(shifted) + "\n")
    if fails:
        with pytest.raises(waves.MeasureError, match="add up"):
            dict(iq.measure(tmp_path))
    else:
        assert dict(iq.measure(tmp_path))["iq_storage_na"] == pytest.approx(2 + offset_na, abs=1e-3)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    lines = (CASES / "iq_good.txt").read_text().splitlines()
    flipped = [lines[0]] + [" ".join([line.split()[0], line.split()[1].lstrip("-"), *line.split()[2:]]) for line in lines[1:]]
    (tmp_path / "iq.txt").write_text("\n".join(flipped) + "\n")
    with pytest.raises(waves.MeasureError, match="add up"):
        dict(iq.measure(tmp_path))


def test_table_without_a_share_fails(tmp_path):
    lines = (CASES / "iq_good.txt").read_text().splitlines()
    column = lines[0].split().index("i(vpgood)")
    cut = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "iq.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(waves.MeasureError, match="i\\(vpgood\\)"):
        dict(iq.measure(tmp_path))


def test_case_tables_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(make_iq, "HERE", tmp_path)
    make_iq.main()
    for name in ("iq_good.txt", "iq_short.txt", "iq_garbled.txt", "iq_lost_share.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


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

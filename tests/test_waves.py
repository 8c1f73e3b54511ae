from pathlib import Path

import pytest

from measure import waves

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    table = waves.read(CASES / "waves_good.txt", ["v(store)"])
    assert list(table["v(store)"]) == [0.0, 0.5, 1.0]
    assert table["i(v.xsrc.vport)"][2] == -2e-6


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read(tmp_path / "absent.txt")


def test_garbled_value_fails():
    with pytest.raises(waves.MeasureError):
        waves.read(CASES / "waves_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(waves.MeasureError):
        waves.read(CASES / "waves_good.txt", ["v(pg)"])


def test_falling_scale_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(waves.MeasureError):
        waves.read(path)


def test_failed_figure_prints_nothing(capsys):
    def measure():
        yield "good_v", 1.0
        yield "bad_v", float("nan")

    with pytest.raises(SystemExit) as stop:
        waves.main(measure)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_figures_print_in_order(capsys):
    waves.main(lambda: [("a_v", 1.25), ("b_ua", -3e-3)])
    assert capsys.readouterr().out == "a_v = 1.25\nb_ua = -0.003\n"

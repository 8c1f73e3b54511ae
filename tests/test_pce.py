from pathlib import Path

import pytest

from measure import pce, waves
from tests.cases import make_pce

CASES = Path(__file__).parent / "cases"


def figures(name, path):
    return dict(pce.measure(name, waves.read(path, pce.columns(name))))


def test_settled_efficiency_and_input(tmp_path):
    result = figures("pce953", make_pce.write(tmp_path / "t.txt", make_pce.settled()))
    assert result["pce_pct"] == pytest.approx(20, rel=1e-3)
    assert result["rin_ohm"] == pytest.approx(2000, rel=1e-3)
    assert result["cin_ff"] == pytest.approx(500, rel=1e-3)


def test_rectifier_alone_efficiency(tmp_path):
    result = figures("pce953", make_pce.write(tmp_path / "t.txt", make_pce.settled()))
    assert result["pce_rect_pct"] == pytest.approx(32, rel=1e-3)


def test_lowest_well_over_the_window(tmp_path):
    result = figures("pce953", make_pce.write(tmp_path / "t.txt", make_pce.settled()))
    assert result["well_min_v"] == pytest.approx(-0.05, abs=1e-3)


@pytest.mark.parametrize("name, level", [("v(w1)", -0.12), ("v(w6)", -0.08)])
def test_lowest_well_found_on_either_end(tmp_path, name, level):
    result = figures("pce953", make_pce.write(tmp_path / "t.txt", make_pce.low_well(name, level)))
    assert result["well_min_v"] == pytest.approx(level, abs=1e-3)


def test_reverse_peak_found_on_either_device(tmp_path):
    first = figures("pce953", make_pce.write(tmp_path / "a.txt", make_pce.settled()))
    second = figures("pce953", make_pce.write(tmp_path / "b.txt", make_pce.swapped()))
    assert first["vrev_max_v"] == pytest.approx(0.9, abs=1e-3)
    assert second["vrev_max_v"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("rate", [0.01, -0.01])
def test_store_that_moves_never_settles(tmp_path, rate):
    path = make_pce.write(tmp_path / "t.txt", make_pce.drifting(rate))
    with pytest.raises(waves.MeasureError, match="never settles"):
        figures("pce953", path)


def test_slow_drift_settles(tmp_path):
    result = figures("pce953", make_pce.write(tmp_path / "t.txt", make_pce.drifting(0.001)))
    assert result["pce_pct"] == pytest.approx(20, rel=0.01)


def test_delivered_power_off_target_fails(tmp_path):
    path = make_pce.write(tmp_path / "t.txt", make_pce.loud())
    with pytest.raises(waves.MeasureError, match="dB from its target"):
        figures("pce953", path)


def test_start_far_from_final_fails(tmp_path):
    path = make_pce.write(tmp_path / "t.txt", make_pce.far_start())
    with pytest.raises(waves.MeasureError, match="over 5%"):
        figures("pce953", path)


def test_available_power_efficiency(tmp_path):
    path = make_pce.write(tmp_path / "t.txt", make_pce.available(), frequency=880e6)
    assert figures("band880", path)["pce_avail_pct"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("impedance, s11", [(100, -9.542), (200, -4.437), (50 + 50j, -6.990), (25, -9.542)])
def test_port_reflection(tmp_path, impedance, s11):
    path = make_pce.write(tmp_path / "t.txt", make_pce.available(960e6, impedance), frequency=960e6)
    assert figures("band960", path)["s11_db"] == pytest.approx(s11, abs=0.01)


def test_settled_output_at_its_target_power(tmp_path):
    columns = dict(make_pce.settled(), **{"i(v.xsource.vport)": make_pce.carrier(2e-4 * 10 ** -0.2)})
    result = figures("load200k", make_pce.write(tmp_path / "t.txt", columns))
    assert result == {"vout_v": pytest.approx(0.632456, rel=1e-4)}


@pytest.mark.parametrize("name", ["v(xrect.b2)", "v(w4)", "i(vin)"])
def test_missing_column_fails(tmp_path, name):
    columns = make_pce.settled()
    del columns[name]
    with pytest.raises(waves.MeasureError, match="no column"):
        figures("pce953", make_pce.write(tmp_path / "t.txt", columns))


@pytest.mark.parametrize("name", ["v(w2)", "v(rfin)"])
def test_garbled_column_fails(tmp_path, name):
    path = make_pce.garble(make_pce.write(tmp_path / "t.txt", make_pce.settled()), name)
    with pytest.raises(waves.MeasureError, match="unreadable value"):
        figures("pce953", path)


@pytest.mark.parametrize("name", ["v(rf)", "i(v.xsource.vport)"])
def test_band_port_column_missing_or_garbled_fails(tmp_path, name):
    columns = make_pce.available(880e6)
    del columns[name]
    with pytest.raises(waves.MeasureError, match="no column"):
        figures("band880", make_pce.write(tmp_path / "a.txt", columns, frequency=880e6))
    path = make_pce.garble(make_pce.write(tmp_path / "b.txt", make_pce.available(880e6), frequency=880e6), name)
    with pytest.raises(waves.MeasureError, match="unreadable value"):
        figures("band880", path)


def test_band_reads_the_shared_table(tmp_path, monkeypatch, capsys):
    make_pce.write(tmp_path / "band.txt", make_pce.available(960e6), frequency=960e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pce.main(["band960"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pce_avail_pct"]) == pytest.approx(10, rel=1e-3)
    assert float(printed["s11_db"]) == pytest.approx(-9.542, abs=0.01)


def test_garbled_table_fails():
    with pytest.raises(waves.MeasureError):
        figures("pce953", CASES / "pce_garbled.txt")


def test_missing_table_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        pce.main(["pce953"])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit) as stop:
        pce.main(["pce2400"])
    assert stop.value.code == 2

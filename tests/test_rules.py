import subprocess
import sys

import pytest

from layout import rules
from tests.conftest import ROOT
from tests.cases.rule_cases import write_cases

SCRIPT = ROOT / "layout" / "rules.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("rule_cases"))


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def test_clean_case_passes_with_known_figures(cases):
    report = rules.check(str(cases["clean"]))
    assert report.violations == []
    assert report.figures["lu_b_worst_um"] == pytest.approx(18.0, abs=0.05)
    assert report.figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=0.001)
    assert report.figures["metal2_very_wide_space_um"] == pytest.approx(0.8, abs=0.001)
    assert report.figures["metal5_wide_space_um"] == pytest.approx(0.3, abs=0.001)
    assert report.figures["topmetal2_wide_space_um"] == pytest.approx(6.0, abs=0.001)

    # a 1 um run and a 0.3 um line are outside M1.e, and Metal2's 0.5 um neighbour out of M2.e's reach
    assert "metal2_wide_space_um" not in report.figures
    assert "clean metal2 M2.e: no pair within 0.48 um of a line wider than 0.39 um" in report.lines

    result = run(cases["clean"])
    assert result.returncode == 0
    assert "clean lu_b_worst_um = 18.00" in result.stdout.splitlines()


@pytest.mark.parametrize("name", ["lu_near_first", "lu_far_first"])
def test_worst_tie_distance_in_either_order(cases, name):
    report = rules.check(str(cases[name]))
    assert report.figures["lu_b_worst_um"] == pytest.approx(200 ** 0.5, abs=0.05)
    assert report.violations == []


@pytest.mark.parametrize("name", ["metal_narrow_first", "metal_wide_first"])
def test_smallest_wide_space_in_either_order(cases, name):
    result = run(cases[name])
    assert result.returncode == 0
    assert f"{name} metal1_wide_space_um = 0.250" in result.stdout.splitlines()
    assert f"{name} lu_b: no N+ area outside an n-well" in result.stdout.splitlines()


@pytest.mark.parametrize("name, rule, figure, value", [
    ("lu_far", "LU.b Activ", "lu_b_worst_um", 25.0),
    ("m1_space", "M1.e metal1", "metal1_wide_space_um", 0.2),
    ("m3_space", "M3.e metal3", "metal3_wide_space_um", 0.22),
    ("m2_very_wide", "M2.f metal2", "metal2_very_wide_space_um", 0.5),
    ("tm2_space", "TM2.bR topmetal2", "topmetal2_wide_space_um", 4.0),
])
def test_violations_fail_with_their_rule(cases, name, rule, figure, value):
    report = rules.check(str(cases[name]))
    assert report.figures[figure] == pytest.approx(value, abs=0.01)
    assert len(report.violations) == 1
    assert report.violations[0].startswith(rule)

    result = run(cases[name])
    assert result.returncode == 1
    assert f"{name} violation {rule}" in result.stdout


def test_n_plus_without_tie_fails(cases):
    result = run(cases["no_tie"])
    assert result.returncode == 1
    assert "no_tie violation LU.b Activ" in result.stdout
    assert "no substrate tie" in result.stdout
    assert "lu_b_worst_um" not in result.stdout


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a readable GDS"),
    ("text", "not a GDS stream"),
    ("layerless", "no drawn Activ"),
    ("unknown_datatype", "8/22"),
    ("two_tops", "2 top cells"),
])
def test_unreadable_inputs_fail(cases, name, message):
    with pytest.raises(rules.InputError, match=message):
        rules.check(str(cases[name]))

    result = run(cases[name])
    assert result.returncode == 2
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_file_fails_beside_a_clean_one(cases, tmp_path):
    result = run(cases["clean"], tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr


def test_no_arguments_fail():
    assert run().returncode == 2

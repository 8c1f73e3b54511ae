import pytest

from measure import ngspice
from measure.waves import MeasureError

LOG = """
No. of Data Rows : 35008
iend                =  2.520126e-05 from=  1.000000e-06 to=  1.400000e-06
imid                =  -2.509466e-05 from=  6.000000e-07 to=  1.000011e-06
store_v = 1.25
Note: Simulation executed from .control section
"""


def test_measure_lines_and_echoes_are_read():
    found = ngspice.check(LOG, ["iend", "imid", "store_v"], "case")
    assert found == {"iend": 2.520126e-05, "imid": -2.509466e-05, "store_v": 1.25}


def test_a_missing_figure_fails():
    with pytest.raises(MeasureError, match="no late"):
        ngspice.check(LOG, ["iend", "late"], "case")


@pytest.mark.parametrize(
    "line",
    ["doAnalyses: TRAN:  Timestep too small", "Error: measure  iend  :  out of interval", "meas tran iend failed!"],
)
def test_trouble_in_the_log_fails(line):
    with pytest.raises(MeasureError):
        ngspice.check(LOG + line + "\n", ["iend"], "case")


def test_a_garbled_value_is_not_a_figure():
    assert "store_v" not in ngspice.figures("store_v = 1.2.5x\n")


RECOVERED = """Warning: singular matrix:  check node xchip.xdiv.nbot2
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_fixed_by_gmin_stepping_passes():
    assert ngspice.check(RECOVERED + LOG, ["iend"], "case") == {"iend": 2.520126e-05}


def test_missing_pivot_during_gmin_stepping_passes():
    log = """Warning: singular matrix:  check nodes xchip.xdiv.npg1 and xchip.xdiv.npg6
Note: Starting dynamic gmin stepping
Warning: spfactor.c, 230, Pivot for step = 588 not found
Note: Dynamic gmin stepping completed
"""
    assert ngspice.check(log + LOG, ["iend"], "case") == {"iend": 2.520126e-05}


def test_missing_pivot_in_the_transient_fails():
    log = "Note: Dynamic gmin stepping completed\nWarning: spfactor.c, 230, Pivot for step = 588 not found\n"
    with pytest.raises(MeasureError, match="not found"):
        ngspice.check(log + LOG, ["iend"], "case")


def test_singular_matrix_without_gmin_stepping_fails():
    with pytest.raises(MeasureError, match="singular"):
        ngspice.check("Warning: singular matrix:  check node x1\n" + LOG, ["iend"], "case")


def test_failed_gmin_stepping_then_true_gmin_stepping_passes():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert ngspice.check(log + LOG, ["iend"], "case") == {"iend": 2.520126e-05}


def test_failed_gmin_stepping_with_no_recovery_fails():
    log = "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    with pytest.raises(MeasureError, match="stepping failed"):
        ngspice.check(log + LOG, ["iend"], "case")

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


def test_a_singular_matrix_that_gmin_stepping_solves_is_passed():
    log = LOG + "Warning: singular matrix:  check nodes a and b\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert ngspice.check(log, ["iend"], "case") == {"iend": 2.520126e-05}


def test_a_singular_matrix_left_unsolved_fails():
    with pytest.raises(MeasureError, match="singular"):
        ngspice.check(LOG + "Warning: singular matrix:  check nodes a and b\n", ["iend"], "case")

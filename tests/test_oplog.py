# Operating point check tests

from pathlib import Path

import pytest

from dsmeas import MeasurementError
from dsmeas.oplog import check_log, check_log_file

CASES = Path(__file__).parent / "cases"


def test_converged_log_passes():
    assert check_log_file(CASES / "log_converged.txt") == 1


def test_gmin_stepping_that_converged_passes():
    assert check_log_file(CASES / "log_gmin_then_converged.txt") == 1


def test_transient_fallback_fails():
    with pytest.raises(MeasurementError, match="did not converge"):
        check_log_file(CASES / "log_transient_op.txt")


def test_fewer_analyses_than_expected_fail():
    text = (CASES / "log_converged.txt").read_text()
    assert check_log(text * 3, analyses=3) == 3
    with pytest.raises(MeasurementError, match="1 of 2"):
        check_log(text, analyses=2)


def test_aborted_simulation_fails():
    with pytest.raises(MeasurementError, match="failed"):
        check_log("Initial Transient Solution\nError: Timestep too small; time = 1e-9\n")


@pytest.mark.parametrize("text", ["", "garbage\n\x00\n"])
def test_empty_or_garbled_log_fails(text):
    with pytest.raises(MeasurementError):
        check_log(text)


def test_missing_log_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        check_log_file(CASES / "no_such_log.txt")

# Bench post-processing tests

from pathlib import Path

import pytest

from dsmeas import MeasurementError
from dsmeas.post import check_window, main, read_named, read_rows

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("delay_s", [0.2e-9, 0.325e-9, 0.6e-9])
def test_arming_delay_inside_the_limits_passes(delay_s):
    check_window(delay_s, 0)


@pytest.mark.parametrize("delay_s", [0.15e-9, 0.65e-9])
def test_arming_delay_outside_the_limits_fails(delay_s):
    with pytest.raises(MeasurementError, match="arming delay"):
        check_window(delay_s, 0)


def test_code_change_after_a_long_wait_fails():
    with pytest.raises(MeasurementError, match="dark wait"):
        check_window(0.3e-9, 1)


def test_rows_are_counted_and_parsed():
    rows = read_rows(CASES / "stretch_three_rows.dat", 3, 3)
    assert rows.shape == (3, 3)
    assert rows[1, 2] == pytest.approx(1.87723e-08)
    with pytest.raises(MeasurementError, match="3 rows, expected 21"):
        read_rows(CASES / "stretch_three_rows.dat", 3, 21)
    with pytest.raises(MeasurementError, match="fields"):
        read_rows(CASES / "stretch_three_rows.dat", 4, 3)


def test_named_values_need_every_name():
    values = read_named(CASES / "currents.dat", ("source", "sink", "threshold"))
    assert values["sink"] == pytest.approx(1.01061e-06)
    with pytest.raises(MeasurementError, match="lacks"):
        read_named(CASES / "currents.dat", ("source", "sink", "threshold", "gain"))


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stretch"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["convert"]) == 1

# Core bench measurement tests

from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.core import REST_S, START_S, measure, read_windows, return_time
from printed import figures

CASES = Path(__file__).parent / "cases"
WINDOWS = [0.3e-9 + index * 0.5e-9 for index in range(9)]
REST_V = 0.6
SLOPE_V_PER_S = 70e6
DELAY_S = 0.2e-9


def ramp(window_s, ratio, rest_v=REST_V, offset_s=0.0):
    """CAP at rest, up for the window, then down at 1/ratio of the slope, as the bench writes it."""
    start = START_S + DELAY_S
    top = rest_v + SLOPE_V_PER_S * window_s
    back = start + window_s + ratio * window_s + offset_s
    time = np.array([0.0, start, start + window_s, start + window_s + offset_s, back, back + 5e-9])
    cap = np.array([rest_v, rest_v, top, top, rest_v, rest_v - 0.02])
    return time, cap


def write_run(folder, ratio, log=None, skip=None, offset=lambda index: 0.0):
    folder.mkdir(exist_ok=True)
    with open(folder / "core.dat", "w") as listing:
        for index, window in enumerate(WINDOWS):
            listing.write(f"{index} {window:.4e}\n")
            if index == skip:
                continue
            time, cap = ramp(window, ratio, offset_s=offset(index))
            rows = "".join(f" {t:.8e}  {v:.8e}\n" for t, v in zip(time, cap))
            (folder / f"core_{index}.dat").write_text(" time  v(cap)\n" + rows)
    text = log if log is not None else (CASES / "log_converged.txt").read_text() * len(WINDOWS)
    (folder / "run.log").write_text(text)
    return folder


def test_ramp_of_fourteen_gives_fourteen(tmp_path, capsys):
    measure(write_run(tmp_path / "run", 14.0))
    values = figures(capsys.readouterr().out)
    assert values["k"] == pytest.approx(14.0, rel=1e-6)


def test_ramp_of_seven_is_not_fourteen(tmp_path, capsys):
    measure(write_run(tmp_path / "run", 7.0))
    assert figures(capsys.readouterr().out)["k"] == pytest.approx(7.0, rel=1e-6)


def test_constant_delay_leaves_the_slope(tmp_path, capsys):
    measure(write_run(tmp_path / "run", 14.0, offset=lambda index: 2e-9))
    values = figures(capsys.readouterr().out)
    assert values["k"] == pytest.approx(14.0, rel=1e-6)
    assert values["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_uneven_returns_show_as_inl(tmp_path, capsys):
    measure(write_run(tmp_path / "run", 14.0, offset=lambda index: 0.5e-9 * (index == 4)))
    values = figures(capsys.readouterr().out)
    assert 0.5 < values["inl_pct"] < 1.0


def test_return_is_timed_from_the_stop():
    time, cap = ramp(1e-9, 14.0)
    back, rest, peak = return_time(time, cap, 1e-9)
    assert rest == pytest.approx(REST_V)
    assert peak == pytest.approx(REST_V + SLOPE_V_PER_S * 1e-9)
    assert back == pytest.approx(DELAY_S + 14e-9)


def test_rest_level_is_read_just_before_the_charge():
    time, cap = ramp(1e-9, 14.0)
    time = np.insert(time, 1, REST_S - 1e-9)
    cap = np.insert(cap, 1, REST_V)
    cap[0] = REST_V + 0.2
    back, rest, _ = return_time(time, cap, 1e-9)
    assert rest == pytest.approx(REST_V)
    assert back == pytest.approx(DELAY_S + 14e-9)


def test_falling_pulse_fails():
    time, cap = ramp(1e-9, 14.0)
    with pytest.raises(MeasurementError, match="never returned"):
        return_time(time, 2 * REST_V - cap, 1e-9)


def test_cap_that_never_returns_fails():
    time, cap = ramp(1e-9, 14.0)
    cap[-2:] = cap[2]
    with pytest.raises(MeasurementError, match="never returned"):
        return_time(time, cap, 1e-9)


def test_short_waveform_fails():
    time, cap = ramp(1e-9, 14.0)
    with pytest.raises(MeasurementError, match="does not cover"):
        return_time(time[:2], cap[:2], 1e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="core_4.dat"):
        measure(write_run(tmp_path / "run", 14.0, skip=4))


def test_transient_operating_point_fails(tmp_path):
    fallback = (CASES / "log_transient_op.txt").read_text() * len(WINDOWS)
    with pytest.raises(MeasurementError, match="did not converge"):
        measure(write_run(tmp_path / "run", 14.0, log=fallback))


def test_missing_analysis_fails(tmp_path):
    short = (CASES / "log_converged.txt").read_text() * (len(WINDOWS) - 1)
    with pytest.raises(MeasurementError, match="8 of 9"):
        measure(write_run(tmp_path / "run", 14.0, log=short))


def test_garbled_window_list_fails(tmp_path):
    folder = write_run(tmp_path / "run", 14.0)
    (folder / "core.dat").write_text("0 3e-10\n1 fast\n")
    with pytest.raises(MeasurementError, match="line 2"):
        read_windows(folder / "core.dat")


def test_too_few_windows_fail(tmp_path):
    folder = write_run(tmp_path / "run", 14.0)
    (folder / "core.dat").write_text("0 3e-10\n1 8e-10\n2 1.3e-9\n")
    with pytest.raises(MeasurementError, match="needs 5"):
        measure(folder)


def test_post_dispatches_the_core_bench(tmp_path, monkeypatch, capsys):
    from dsmeas.post import main

    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path / "run", 14.0)))
    assert main(["core"]) == 0
    assert figures(capsys.readouterr().out)["k"] == pytest.approx(14.0, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "empty"))
    assert main(["core"]) == 1

# Bench post-processing tests

from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.post import main, read_named
from dsmeas.powerup import BIAS_LINES, RAMPS_S

CASES = Path(__file__).parent / "cases"


def test_named_values_need_every_name():
    values = read_named(CASES / "currents.dat", ("source", "sink", "threshold"))
    assert values["sink"] == pytest.approx(1.01061e-06)
    with pytest.raises(MeasurementError, match="lacks"):
        read_named(CASES / "currents.dat", ("source", "sink", "threshold", "gain"))


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stretch"]) == 1
    for bench in ("convert", "history", "powerup"):
        assert main([bench]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["convert"]) == 1


def write_bias_table(path, slow_copy, comp_low=()):
    """Bias lines that settle from a 0.2 V kick with 1 us, or 3 us on one line of one copy."""
    time = np.linspace(0, 140e-6, 14001)
    columns = {}
    for copy, ramp_s in RAMPS_S.items():
        for line in BIAS_LINES:
            tau_s = 3e-6 if (copy, line) == (slow_copy, "xcore.vbnc") else 1e-6
            ramp = 0.7 * np.clip(time / ramp_s, 0, 1)
            columns[f"v(x{copy}.{line})"] = ramp + 0.2 * np.exp(-(time - ramp_s) / tau_s) * (time >= ramp_s)
        columns[f"v({copy}_comp)"] = np.full_like(time, 0.0 if copy in comp_low else 1.8)
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


@pytest.mark.parametrize("slow_copy", ["fast", "slow"])
def test_powerup_reports_the_latest_line(monkeypatch, tmp_path, capsys, slow_copy):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    (tmp_path / "run.log").write_text((CASES / "log_converged.txt").read_text())
    write_bias_table(tmp_path / "bias.dat", slow_copy)
    assert main(["powerup"]) == 0
    lines = capsys.readouterr().out.splitlines()
    settle_us = float(next(line for line in lines if line.startswith("settle_us = ")).split("=")[1])
    assert settle_us == pytest.approx(3 * np.log(200), abs=0.02)
    assert "comp_high = 1" in lines
    assert "lowest_bias_v = 0.0000" in lines


def test_powerup_with_a_low_comparator_reports_zero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    (tmp_path / "run.log").write_text((CASES / "log_converged.txt").read_text())
    write_bias_table(tmp_path / "bias.dat", "fast", comp_low=("medium",))
    assert main(["powerup"]) == 0
    assert "comp_high = 0" in capsys.readouterr().out.splitlines()


def test_powerup_after_a_transient_operating_point_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    (tmp_path / "run.log").write_text((CASES / "log_transient_op.txt").read_text())
    write_bias_table(tmp_path / "bias.dat", "fast")
    assert main(["powerup"]) == 1

# Logic bench runner tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dsmeas import MeasurementError
from dsmeas.logic import BENCHES, Bench, judge, read_log

ROOT = Path(__file__).parent.parent
SMALL = Bench("logic_bench", "benches/logic.sv", "failures", 3, True)
SMALL_RESET = Bench("logic_reset", "benches/logic_reset.sv", "unknown_outputs", 2, False)

KNOWN_LOG = """logic: random frames
PASS frame 0: interval 3.142 ns, 12 clocks high, code 12 overflow 0 at stop+15
PASS frame 1: interval 3.596 ns, 13 clocks high, code 13 overflow 0 at stop+16
logic: output watch
PASS valid one clock wide (0 longer)
failures 0
"""


def test_known_log():
    result = read_log(KNOWN_LOG, "failures")
    assert (result.value, result.passed, result.failed) == (0, 3, 0)
    assert judge(result, SMALL) == 0


def test_missing_closing_line():
    text = KNOWN_LOG.replace("failures 0\n", "")
    with pytest.raises(MeasurementError, match="no closing"):
        read_log(text, "failures")


def test_closing_line_not_last():
    with pytest.raises(MeasurementError, match="not the single last line"):
        read_log(KNOWN_LOG + "PASS late check\n", "failures")
    with pytest.raises(MeasurementError, match="not the single last line"):
        read_log(KNOWN_LOG + "failures 0\n", "failures")


@pytest.mark.parametrize("closing", ["failures x", "failures -1", "failures 1.5", "failures 0 of 3"])
def test_garbled_count(closing):
    text = KNOWN_LOG.replace("failures 0", closing)
    with pytest.raises(MeasurementError, match="cannot read"):
        read_log(text, "failures")


def test_fail_line_counted():
    text = KNOWN_LOG.replace("PASS frame 1", "FAIL frame 1").replace("failures 0", "failures 1")
    result = read_log(text, "failures")
    assert (result.value, result.passed, result.failed) == (1, 2, 1)
    assert result.fail_lines[0].startswith("FAIL frame 1")
    assert judge(result, SMALL) == 1


def test_fail_line_missing_from_count():
    text = KNOWN_LOG.replace("PASS frame 1", "FAIL frame 1")
    with pytest.raises(MeasurementError, match="after 1 FAIL lines"):
        judge(read_log(text, "failures"), SMALL)


def test_too_few_checks():
    text = KNOWN_LOG.replace("PASS valid one clock wide (0 longer)\n", "")
    with pytest.raises(MeasurementError, match="ran 2 checks"):
        judge(read_log(text, "failures"), SMALL)


def test_fatal_line():
    text = "logic: random frames\nFATAL: benches/logic.sv:74: logic: the bench did not finish\nfailures 0\n"
    with pytest.raises(MeasurementError, match="stopped"):
        read_log(text, "failures")


def test_reset_count_against_fail_lines():
    text = "PASS first reset: no unknown output bit\nFAIL frame 1: 5 unknown output bits\nunknown_outputs 5\n"
    assert judge(read_log(text, "unknown_outputs"), SMALL_RESET) == 5
    with pytest.raises(MeasurementError, match="after 1 FAIL lines"):
        judge(read_log(text.replace("unknown_outputs 5", "unknown_outputs 0"), "unknown_outputs"), SMALL_RESET)


def copy_project(destination):
    """Copy what the logic benches need, without the build and caches."""
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    for folder in ("dsmeas", "model", "rtl", "benches", "tests/faults"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=ignore)
    return destination


def run_runner(folder, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    work.mkdir()
    return subprocess.run([sys.executable, "-m", "dsmeas.logic"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


@pytest.fixture(scope="module")
def icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not on the PATH")


def test_both_benches_pass(icarus, tmp_path):
    run = run_runner(ROOT, tmp_path / "run")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert figures(run.stdout) == {"failures": "0", "unknown_outputs": "0"}
    for bench in BENCHES:
        assert f"{bench.top}: " in run.stdout
        assert (tmp_path / "run" / f"{bench.top}.log").exists()


def test_planted_fault_caught(icarus, tmp_path):
    copy = copy_project(tmp_path / "copy")
    subprocess.run(["git", "apply", "tests/faults/logic_late_count.patch"], cwd=copy, check=True)
    assert "5'd3" in (copy / "rtl/ds_control.sv").read_text()
    run = run_runner(copy, tmp_path / "run")
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    found = figures(run.stdout)
    assert int(found["failures"]) > 0
    assert found["unknown_outputs"] == "0"


def test_compile_error_gives_no_figure(icarus, tmp_path):
    copy = copy_project(tmp_path / "copy")
    rtl = copy / "rtl/ds_control.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    run = run_runner(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "iverilog failed" in run.stderr
    assert figures(run.stdout) == {}


def test_fatal_gives_no_figure(icarus, tmp_path):
    copy = copy_project(tmp_path / "copy")
    (copy / "model/ds_model_tt.params").unlink()
    run = run_runner(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "vvp exited" in run.stderr
    assert figures(run.stdout) == {}

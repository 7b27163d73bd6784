# Logic benches of the sequencer around the model

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from dsmeas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/ds_model_parameters.sv", "model/ds_model_core.sv", "model/ds_model.sv", "rtl/ds_control.sv")
PARAMETERS = "model/ds_model_tt.params"
RUN_SECONDS = 300
SHOWN_FAILURES = 20


@dataclass(frozen=True)
class Bench:
    top: str
    source: str
    figure: str
    least_checks: int
    counts_fail_lines: bool


# The logic bench counts its FAIL lines in its closing line, while the reset test counts
# unknown bits, of which one FAIL line can hold many.
BENCHES = (
    Bench("logic_bench", "benches/logic.sv", "failures", 1124, True),
    Bench("logic_reset", "benches/logic_reset.sv", "unknown_outputs", 17, False),
)


@dataclass(frozen=True)
class Result:
    value: int
    passed: int
    failed: int
    fail_lines: tuple

    @property
    def checks(self):
        return self.passed + self.failed


def read_log(text, figure):
    """Return the closing count and the PASS and FAIL lines of a bench log."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(("FATAL", "ERROR", "VVP error")):
            raise MeasurementError(f"the bench stopped: {line}")
    passes = [line for line in lines if line.startswith("PASS ")]
    fails = tuple(line for line in lines if line.startswith("FAIL "))
    closing = [line for line in lines if line.split()[0] == figure]
    if not closing:
        raise MeasurementError(f"the log has no closing '{figure}' line")
    if len(closing) > 1 or lines[-1] != closing[0]:
        raise MeasurementError(f"the '{figure}' line is not the single last line of the log")
    match = re.fullmatch(rf"{re.escape(figure)} (\d+)", closing[0])
    if not match:
        raise MeasurementError(f"cannot read the closing line '{closing[0]}'")
    return Result(int(match.group(1)), len(passes), len(fails), fails)


def judge(result, bench):
    """Refuse a log that ran too few checks or whose count disagrees with its FAIL lines."""
    if result.checks < bench.least_checks:
        raise MeasurementError(f"{bench.top} ran {result.checks} checks, expected at least {bench.least_checks}")
    if bench.counts_fail_lines and result.value != result.failed:
        raise MeasurementError(f"{bench.top} closes with {bench.figure} {result.value} after {result.failed} FAIL lines")
    if not bench.counts_fail_lines and (result.value == 0) != (result.failed == 0):
        raise MeasurementError(f"{bench.top} closes with {bench.figure} {result.value} after {result.failed} FAIL lines")
    return result.value


def find_tools():
    tools = [shutil.which("iverilog"), shutil.which("vvp")]
    if not all(tools):
        raise MeasurementError("Icarus Verilog (iverilog and vvp) is not on the PATH")
    return tools


def compile_bench(iverilog, bench, folder):
    image = folder / f"{bench.top}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-s", bench.top, "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES + (bench.source,)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not image.exists():
        raise MeasurementError(f"iverilog failed on {bench.source}:\n{output}")
    if output:
        print(output, file=sys.stderr)
    return image


def run_bench(vvp, image, bench, folder):
    command = [vvp, "-n", str(image), f"+ds_params={ROOT / PARAMETERS}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{bench.top} ran past {RUN_SECONDS} s") from error
    (folder / f"{bench.top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise MeasurementError(f"vvp exited with {done.returncode} on {bench.top}:\n{tail}")
    return done.stdout + done.stderr


def run_all(folder):
    """Compile and run every bench in folder, and return its figures."""
    iverilog, vvp = find_tools()
    figures = {}
    for bench in BENCHES:
        print(f"logic: compiling {bench.source}", flush=True)
        image = compile_bench(iverilog, bench, folder)

        print(f"logic: running {bench.top}", flush=True)
        start = time.monotonic()
        result = read_log(run_bench(vvp, image, bench, folder), bench.figure)
        figures[bench.figure] = judge(result, bench)

        for line in result.fail_lines[:SHOWN_FAILURES]:
            print(line)
        if result.failed > SHOWN_FAILURES:
            print(f"logic: {result.failed - SHOWN_FAILURES} more FAIL lines in {folder / bench.top}.log")
        print(f"logic: {bench.top}: {result.checks} checks, {result.failed} failed, "
              f"{time.monotonic() - start:.1f} s", flush=True)
    return figures


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic-"))
    print(f"logic: images and logs in {folder}", flush=True)
    try:
        figures = run_all(folder)
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

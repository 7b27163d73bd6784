# Sequencer tests in Icarus

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_sequencer_bench_passes(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on the PATH"
    image = tmp_path / "tb_ds_control.vvp"
    subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_control", "-o", str(image),
                    str(ROOT / "rtl/ds_control.sv"), str(ROOT / "tests/tb_ds_control.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    lines = run.stdout.splitlines()
    assert run.returncode == 0
    assert not [line for line in lines if line.startswith("FAIL")]
    assert sum(line.startswith("PASS") for line in lines) >= 39
    assert "RESULT failures 0" in lines

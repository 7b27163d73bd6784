# Block simulations of command benches

import os
import re
import subprocess
from pathlib import Path

from dsmeas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LISTED_CELLS = ("ds_core", "ds_comparator")

# The kit's models need HSPICE compatibility, and each run keeps to one thread.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def signoff_paths():
    """Return the run folder, the header and the cell netlist that signoff hands a command bench."""
    paths = []
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set")
        paths.append(Path(value))
    for path in paths[1:]:
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    return paths


def compose(template, header, netlist, root=ROOT, cells=LISTED_CELLS):
    """Return a deck with the listed cells taken from the netlist and the models from the header.

    The title line stays first. Includes of the listed cells are dropped, and $ROOT and
    $PDK_ROOT are written out, because ngspice expands neither.
    """
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise MeasurementError("a deck must begin with a title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise MeasurementError("the deck has no .end line")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    body = []
    for line in lines[1:]:
        body.extend(circuit_lines(line, Path(root), cells))
    body = [line.replace("$ROOT", str(root)).replace("$PDK_ROOT", pdk) for line in body]
    head = [lines[0], f".include {header}", f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def circuit_lines(line, root, cells):
    """Return the lines that stand for one deck line.

    An include of a listed cell's file is dropped, and one of another project circuit is given
    the project's root. A circuit that includes others, as circuits/demi_stretch.spice does with
    paths from the project's root, is written out in place, its includes resolved the same
    way. Any other line stays as it is.
    """
    fields = line.split()
    if len(fields) != 2 or fields[0].lower() != ".include":
        return [line]
    name = fields[1]
    for prefix in ("$ROOT/", "$root/"):
        if name.startswith(prefix):
            name = name[len(prefix):]
    path = Path(name)
    if path.is_absolute() or path.parent != Path("circuits") or path.suffix != ".spice":
        return [line]
    if path.stem in cells:
        return []
    kept = [f".include {root / path}"]
    try:
        nested = (root / path).read_text().splitlines()
    except OSError:
        return kept
    if not any(entry.split()[:1] == [".include"] for entry in nested):
        return kept
    expanded = []
    for entry in nested:
        expanded.extend(circuit_lines(entry, root, cells))
    return expanded


def run_deck(name, folder, header, netlist, timeout_s=1200):
    """Run benches/NAME.sp in the folder and return its log text."""
    template = ROOT / "benches" / f"{name}.sp"
    try:
        text = template.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {template}: {error.strerror}") from error
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(text, header, netlist))
    log = folder / f"{name}.log"
    print(f"spice: running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name} ran longer than {timeout_s} s") from error
    except FileNotFoundError as error:
        raise MeasurementError("ngspice is not on the PATH") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"{name} failed with exit code {result.returncode}, see {log}")
    for pattern in (r"^\s*error\b", r"could not find", r"unknown subckt", r"no such vector"):
        match = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
        if match:
            line = output[output.rfind("\n", 0, match.start()) + 1:output.find("\n", match.end())]
            raise MeasurementError(f"{name}: {line.strip()}")
    return output

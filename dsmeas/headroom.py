# Saturation margins of the source stack

import math

from dsmeas import MeasurementError

DEVICES = ("mirror_source", "cascode_source", "mirror_reference", "cascode_reference")


def read_margins(text):
    """Return the margin Vsd - Vdsat in mV of each device from lines 'NAME_mv = VSD VDSAT'."""
    margins = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("source_current"):
            continue
        name, _, values = line.partition("=")
        name = name.strip().removesuffix("_mv")
        fields = values.split()
        if name not in DEVICES or len(fields) != 2:
            raise MeasurementError(f"line {number}: unexpected '{line.strip()}'")
        try:
            vsd, vdsat = (float(field) for field in fields)
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from error
        if not (math.isfinite(vsd) and math.isfinite(vdsat)) or vdsat <= 0:
            raise MeasurementError(f"line {number}: no operating point for {name}")
        margins[name] = 1e3 * (abs(vsd) - vdsat)
    missing = [name for name in DEVICES if name not in margins]
    if missing:
        raise MeasurementError(f"no operating point for {', '.join(missing)}")
    return margins

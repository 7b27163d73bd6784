# Resolution of the decision latch and the synchroniser

import math
from dataclasses import dataclass

import numpy as np

from dsmeas import MeasurementError
from dsmeas.oplog import check_log_file
from dsmeas.schedule import CLOCK_PERIOD_S
from dsmeas.timeout import arming_search

ELEMENTS = ("latch", "flop")
SEARCH_STEPS = 18
OFFSETS_S = (0.01e-12, 0.03e-12, 0.1e-12, 0.3e-12, 1e-12, 3e-12, 10e-12, 30e-12)
FAR_OFFSET_S = 200e-12

# A point lies on the resolving part of its curve when its delay exceeds the settled one by this
RESOLVING_EXCESS_S = 3e-12

# A stop edge this late counts as a late decision. It lengthens the charge by as much, which is
# 0.05 LSB of input and 0.7 ns of stretched time.
LATE_EXCESS_S = 14e-12


@dataclass
class Curve:
    offsets_s: np.ndarray
    delays_s: np.ndarray
    boundary_s: float


def parse_resolution(text):
    """Return the search and point rows of each element from the bench's data file."""
    searches = {}
    points = {element: [] for element in ELEMENTS}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        element, _, role = kind.partition("_")
        if element not in ELEMENTS or role not in ("search", "point", "missed"):
            raise MeasurementError(f"line {number}: unexpected entry '{kind}'")
        expected = {"search": 5, "point": 3, "missed": 2}[role]
        if len(fields) != expected:
            raise MeasurementError(f"line {number}: {len(fields)} fields, expected {expected}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"line {number}: a value is not finite")
        if role == "missed":
            raise MeasurementError(f"the {element} at a lead of {values[0] * 1e12:.4f} ps did not resolve high, "
                                   "though it lies past the boundary")
        if role == "search":
            if element in searches:
                raise MeasurementError(f"line {number}: a second {element} search")
            searches[element] = values
        else:
            points[element].append(values)
    for element in ELEMENTS:
        if element not in searches:
            raise MeasurementError(f"no {element} search")
    return searches, points


def search_boundary(low, high, missed, caught):
    """Return the boundary lead and the width of the bracket that the halving left."""
    caught = arming_search(low, high, missed, caught)
    return (caught + missed) / 2, caught - missed


def curve(search, points):
    """Return the delays against the distance from the boundary, nearest first."""
    boundary_s, width_s = search_boundary(*search)
    if width_s > OFFSETS_S[0] / 5:
        raise MeasurementError(f"the search left {width_s * 1e15:.2f} fs, too coarse for the nearest point")
    expected = len(OFFSETS_S) + 1
    if len(points) != expected:
        raise MeasurementError(f"{len(points)} points, expected {expected}")
    rows = np.array(sorted(points))
    offsets_s = rows[:, 0] - boundary_s
    if np.any(offsets_s <= width_s / 2):
        raise MeasurementError("a point does not lie on the stopping side of the boundary")
    planned_s = np.array(OFFSETS_S + (FAR_OFFSET_S,))
    if np.any(np.abs(offsets_s - planned_s) > width_s + 1e-15):
        raise MeasurementError("the points do not lie at the planned distances from the boundary")
    if np.any(rows[:, 1] <= 0):
        raise MeasurementError("a delay is not positive")
    return Curve(offsets_s, rows[:, 1], boundary_s)


def resolution_fit(offsets_s, delays_s):
    """Fit delay = t0 - tau ln(x) over the resolving points.

    Return (tau, t0, settled delay, number of points fitted), with t0 at x = 1 s. The settled
    delay is that of the farthest point.
    """
    offsets_s = np.asarray(offsets_s, dtype=float)
    delays_s = np.asarray(delays_s, dtype=float)
    settled_s = delays_s[np.argmax(offsets_s)]
    resolving = delays_s - settled_s > RESOLVING_EXCESS_S
    count = int(np.count_nonzero(resolving))
    if count < 3:
        raise MeasurementError(f"{count} points lie on the resolving part of the curve, at least 3 are needed")
    slope, t0_s = np.polyfit(np.log(offsets_s[resolving]), delays_s[resolving], 1)
    tau_s = -slope
    if not tau_s > 0:
        raise MeasurementError(f"the fit gives a time constant of {tau_s * 1e12:.3f} ps")
    return tau_s, t0_s, settled_s, count


def late_offset(tau_s, t0_s, settled_s, excess_s=LATE_EXCESS_S):
    """Return the distance from the boundary inside which the delay exceeds the settled one by excess_s."""
    return math.exp((t0_s - settled_s - excess_s) / tau_s)


def late_odds(tau_s, t0_s, settled_s, excess_s=LATE_EXCESS_S, period_s=CLOCK_PERIOD_S):
    """Return the share of photons, uniform over one clock period, whose stop moves by more than excess_s."""
    exponent = (t0_s - settled_s - excess_s) / tau_s
    if exponent > math.log(period_s):
        raise MeasurementError("the fit puts the late decisions beyond a whole clock period")
    return late_offset(tau_s, t0_s, settled_s, excess_s) / period_s


def read_data(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def measure(folder):
    """Print the time constants, settled delays and late-decision odds of one bench run."""
    check_log_file(folder / "run.log", analyses=SEARCH_STEPS + len(OFFSETS_S) + 1)
    searches, points = parse_resolution(read_data(folder / "resolution.dat"))

    # fit every element before printing a figure
    fits = {}
    for element in ELEMENTS:
        shape = curve(searches[element], points[element])
        tau_s, t0_s, settled_s, _ = resolution_fit(shape.offsets_s, shape.delays_s)
        fits[element] = (shape, tau_s, t0_s, settled_s)
    latch_shape, latch_tau_s, latch_t0_s, latch_settled_s = fits["latch"]
    odds = late_odds(latch_tau_s, latch_t0_s, latch_settled_s)
    late_s = late_offset(latch_tau_s, latch_t0_s, latch_settled_s)

    print("resolution: delay against the distance x from each boundary, on the side that resolves high")
    for element, (shape, tau_s, t0_s, settled_s) in fits.items():
        print(f"  {element} boundary at a lead of {shape.boundary_s * 1e12:.4f} ps")
        for offset_s, delay_s in zip(shape.offsets_s, shape.delays_s):
            excess_s = delay_s - settled_s
            fitted = " fitted" if excess_s > RESOLVING_EXCESS_S else ""
            print(f"    x {offset_s * 1e12:9.3f} ps  delay {delay_s * 1e12:8.2f} ps  "
                  f"excess {excess_s * 1e12:7.2f} ps{fitted}")
    fitted_offsets = latch_shape.offsets_s[latch_shape.delays_s - latch_settled_s > RESOLVING_EXCESS_S]
    inside = fitted_offsets.min() <= late_s <= fitted_offsets.max()
    source = "between the fitted points" if inside else "extrapolated from the fit"
    print(f"  the latch's stop moves by {LATE_EXCESS_S * 1e12:.0f} ps at x = {late_s * 1e15:.3g} fs, {source}")
    print(f"latch_tau_ps = {latch_tau_s * 1e12:.3f}")
    print(f"latch_settled_ps = {latch_settled_s * 1e12:.2f}")
    print(f"flop_tau_ps = {fits['flop'][1] * 1e12:.3f}")
    print(f"flop_settled_ps = {fits['flop'][3] * 1e12:.2f}")
    print(f"late_odds = {odds:.3e}")

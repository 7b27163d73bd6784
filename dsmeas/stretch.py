# Stretch factor and linearity through the photon and clock ports

from dataclasses import dataclass

import numpy as np

from dsmeas import MeasurementError, split_lines
from dsmeas.boundary import SAME_EDGE_S, conversion_times, number_of
from dsmeas.fit import stretch_fit, stretch_intercept
from dsmeas.oplog import check_log_file
from dsmeas.timeout import arming_search

# Runs of benches/stretch.sp
SEARCH_TRIALS = 6
SEARCH_NAMES = ("search_low", "search_high", "arming_missed", "arming_caught")

# The sweep starts at most this far above the arming delay, keeps this pitch at most, and ends
# at the top of the specification's range or this far inside the converted range
FIRST_ABOVE_S = 20e-12
PITCH_S = 0.2e-9
TOP_S = 4.3e-9
RANGE_S = 4e-9

# Tolerance of the planned leads, which the deck prints to six digits
LEAD_TOLERANCE_S = 1e-14


@dataclass
class Sweep:
    arming_delay: float
    leads: np.ndarray
    applied: np.ndarray
    stretched: np.ndarray
    gates: np.ndarray

    def analyses(self):
        return SEARCH_TRIALS + self.leads.size


def read_results(path):
    """Return the search values, the announced count and one row of seven times a conversion.

    A gate that never opened reads as two NaNs. A photon that never stopped, or a comparator
    that never fell, gives no stretched time and fails.
    """
    lines = split_lines(path)
    search = {}
    count = None
    rows = []
    for number, fields in enumerate(lines, 1):
        if fields[0] in SEARCH_NAMES and len(fields) == 2:
            search[fields[0]] = number_of(fields[1], path, number)
        elif fields[0] == "intervals" and len(fields) == 2:
            count = int(number_of(fields[1], path, number))
        elif fields[0] == "conversion" and len(fields) == 8:
            lead = number_of(fields[1], path, number)
            if fields[3] == "none":
                raise MeasurementError(f"the photon {lead * 1e9:.4f} ns ahead of the edge was never stopped")
            if fields[7] == "none":
                raise MeasurementError(f"the comparator never fell for the photon {lead * 1e9:.4f} ns ahead")
            if (fields[5] == "none") != (fields[6] == "none"):
                raise MeasurementError(f"{path.name} line {number}: the source gate has one edge only")
            rows.append([np.nan if field == "none" else number_of(field, path, number) for field in fields[1:]])
        else:
            raise MeasurementError(f"{path.name} line {number}: unexpected '{' '.join(fields)}'")
    missing = [name for name in SEARCH_NAMES if name not in search]
    if missing or count is None:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing + ([] if count else ['intervals']))}")
    if len(rows) != count:
        raise MeasurementError(f"{path.name} holds {len(rows)} conversions, expected {count}")
    if count < 3:
        raise MeasurementError(f"{path.name} holds {count} conversions, too few for a fit")
    return search, np.array(rows)


def check_plan(leads, caught, missed):
    """Fail unless the leads climb from just above the arming delay to the top, at most a pitch apart."""
    first_above = leads[0] - caught
    if not 0 < first_above <= FIRST_ABOVE_S:
        raise MeasurementError(f"the sweep starts {first_above * 1e12:.1f} ps above the arming delay")
    steps = np.diff(leads)
    if np.any(steps <= 0) or np.max(steps) > PITCH_S + LEAD_TOLERANCE_S:
        raise MeasurementError(f"the intervals are not spaced 0 to {PITCH_S * 1e9:.1f} ns apart")
    top = min(TOP_S, missed + RANGE_S - FIRST_ABOVE_S)
    if abs(leads[-1] - top) > LEAD_TOLERANCE_S:
        raise MeasurementError(f"the sweep ends at {leads[-1] * 1e9:.4f} ns, not at {top * 1e9:.4f} ns")


def read_sweep(path):
    """Return the sweep of one stretch run, with every photon stopped by one clock edge."""
    search, rows = read_results(path)
    caught = arming_search(search["search_low"], search["search_high"], search["arming_missed"],
                           search["arming_caught"])
    leads, photon_edges, stop_edges, window_stops, gates_on, gates_off, falls = rows.T
    check_plan(leads, caught, search["arming_missed"])
    if np.ptp(stop_edges) > SAME_EDGE_S:
        raise MeasurementError("the photons were stopped by more than one clock edge")
    applied, stretched = conversion_times(photon_edges, stop_edges, window_stops, falls)
    return Sweep(caught, leads, applied, stretched, gates_off - gates_on)


def report(sweep):
    """Print the sweep and return (k, INL in % of span, intercept in seconds)."""
    k, inl = stretch_fit(sweep.applied, sweep.stretched)
    intercept = stretch_intercept(sweep.applied, sweep.stretched)
    print("stretch: conversions through PHOTON and CLK, interval at the ports and at the source gate")
    print("  applied (ns)  gate (ns)  gate less applied (ps)  stretched (ns)  from the line (ps)")
    for applied, gate, stretched in zip(sweep.applied, sweep.gates, sweep.stretched):
        residual = stretched - (k * applied + intercept)
        gate_text = "      none" if np.isnan(gate) else f"{gate * 1e9:10.4f}"
        offset_text = "none" if np.isnan(gate) else f"{(gate - applied) * 1e12:.1f}"
        print(f"  {applied * 1e9:12.4f}  {gate_text}  {offset_text:>22s}  {stretched * 1e9:14.3f}"
              f"  {residual * 1e12:17.1f}")
    opened = ~np.isnan(sweep.gates)
    print(f"arming_delay_ns = {sweep.arming_delay * 1e9:.4f}")
    print(f"shortest_ns = {np.min(sweep.applied) * 1e9:.4f}")
    print(f"gates_missed = {np.count_nonzero(~opened)}")
    if np.any(opened):
        offsets = (sweep.gates - sweep.applied)[opened]
        print(f"gate_offset_min_ps = {np.min(offsets) * 1e12:.2f}")
        print(f"gate_offset_max_ps = {np.max(offsets) * 1e12:.2f}")
    return k, inl, intercept


def measure(folder):
    sweep = read_sweep(folder / "stretch.dat")
    check_log_file(folder / "run.log", analyses=sweep.analyses())
    k, inl, intercept = report(sweep)
    print(f"k = {k:.5f}")
    print(f"inl_pct = {inl:.4f}")
    # The intercept carries the preset, the delays and the comparator offset, so its spread over
    # mismatch samples, in 4 ns clocks, is the spread of the constant code offset.
    print(f"intercept_ns = {intercept * 1e9:.4f}")

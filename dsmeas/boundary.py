# Stretched time across the arming boundary

import numpy as np

from dsmeas import MeasurementError, split_lines
from dsmeas.oplog import check_log_file
from dsmeas.schedule import CLOCK_PERIOD_S
from dsmeas.timeout import arming_search

# Runs of benches/boundary.sp
SEARCH_TRIALS = 10
STEPS = 20
SEARCH_NAMES = ("search_low", "search_high", "arming_missed", "arming_caught")

# Photons at least this far before the boundary set the line of the early group
FIT_DISTANCE_S = 50e-12

# Two stops on one clock edge lie closer than this
SAME_EDGE_S = 50e-12
GROUP_NAMES = ("earlier", "next")


def read_results(path):
    """Return the search values and one row (lead, photon, stop edge, window stop, fall) a photon."""
    lines = split_lines(path)
    search = {}
    rows = []
    for number, fields in enumerate(lines, 1):
        if fields[0] in SEARCH_NAMES and len(fields) == 2:
            search[fields[0]] = number_of(fields[1], path, number)
        elif fields[0] == "step" and len(fields) == 6:
            lead = number_of(fields[1], path, number)
            if fields[3] == "none":
                raise MeasurementError(f"the photon {lead * 1e12:.1f} ps ahead of the edge was never stopped")
            if fields[5] == "none":
                raise MeasurementError(f"the comparator never fell for the photon {lead * 1e12:.1f} ps ahead")
            rows.append([number_of(field, path, number) for field in fields[1:]])
        else:
            raise MeasurementError(f"{path.name} line {number}: unexpected '{' '.join(fields)}'")
    missing = [name for name in SEARCH_NAMES if name not in search]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    if len(rows) != STEPS:
        raise MeasurementError(f"{path.name} holds {len(rows)} photons, expected {STEPS}")
    return search, np.array(rows)


def number_of(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{path.name} line {number}: '{text}' is not a number") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{path.name} line {number}: '{text}' is not finite")
    return value


def stop_groups(stop_edges):
    """Return 0 for each photon stopped by the earlier clock edge and 1 for the next edge."""
    edges = np.asarray(stop_edges, dtype=float)
    first = np.min(edges)
    clocks = np.round((edges - first) / CLOCK_PERIOD_S)
    off_edge = np.abs(edges - first - clocks * CLOCK_PERIOD_S)
    if np.any(off_edge > SAME_EDGE_S):
        raise MeasurementError(f"a stop lies {np.max(off_edge) * 1e12:.0f} ps off the clock edges")
    if np.any(clocks > 1):
        raise MeasurementError("the photons were stopped by more than two clock edges")
    groups = clocks.astype(int)
    for group, name in enumerate(GROUP_NAMES):
        if np.count_nonzero(groups == group) < 2:
            raise MeasurementError(f"fewer than two photons were stopped by the {name} edge")
    return groups


def conversion_times(photon_edges, stop_edges, window_stops, falls):
    """Return the applied intervals and stretched times, both from the stopping clock edge."""
    applied = np.asarray(stop_edges) - np.asarray(photon_edges)
    stretched = np.asarray(falls) - np.asarray(stop_edges)
    clock_to_stop = np.asarray(window_stops) - np.asarray(stop_edges)
    if np.any(applied <= 0):
        raise MeasurementError("a photon was stopped by a clock edge ahead of it")
    if np.any(clock_to_stop <= 0) or np.any(clock_to_stop >= CLOCK_PERIOD_S / 2):
        raise MeasurementError("a window stop does not follow its clock edge by a window delay")
    if np.any(np.asarray(falls) <= np.asarray(window_stops)):
        raise MeasurementError("the comparator fell before the stop")
    return applied, stretched


def largest_fall(applied, stretched, groups):
    """Return the largest drop of stretched time between neighbouring photons as the interval grows."""
    falls = []
    for group in np.unique(groups):
        inside = np.flatnonzero(groups == group)
        order = inside[np.argsort(applied[inside], kind="stable")]
        falls.append(np.max(stretched[order][:-1] - stretched[order][1:]))
    return float(max(falls))


def early_excess(applied, stretched, distances, groups):
    """Return (largest excess over the line, slope) in the group stopped by the earlier edge.

    The line is fitted to the photons of that group at least FIT_DISTANCE_S before the boundary.
    """
    early = groups == 0
    chosen = early & (distances >= FIT_DISTANCE_S)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError(f"fewer than three early photons lie {FIT_DISTANCE_S * 1e12:.0f} ps "
                               "or more before the boundary")
    slope, intercept = np.polyfit(applied[chosen], stretched[chosen], 1)
    excess = stretched[early] - (slope * applied[early] + intercept)
    return float(np.max(excess)), float(slope)


def measure(folder):
    check_log_file(folder / "run.log", analyses=SEARCH_TRIALS + STEPS)
    search, rows = read_results(folder / "boundary.dat")
    caught = arming_search(search["search_low"], search["search_high"], search["arming_missed"],
                           search["arming_caught"])
    boundary = (caught + search["arming_missed"]) / 2
    leads, photon_edges, stop_edges, window_stops, falls = rows.T

    applied, stretched = conversion_times(photon_edges, stop_edges, window_stops, falls)
    groups = stop_groups(stop_edges)
    if np.any(applied[groups == 0] >= CLOCK_PERIOD_S):
        raise MeasurementError("no photon was stopped by the first clock edge after it")
    print("boundary: stretched time of photons in 10 ps steps across the arming boundary")
    print(f"  boundary {boundary * 1e9:.4f} ns ahead of the clock edge")
    print("   lead (ns)  stopped by  applied (ns)  stretched (ns)  clock to stop (ps)")
    for lead, group, interval, time, edge, stop in zip(leads, groups, applied, stretched, stop_edges, window_stops):
        print(f"  {lead * 1e9:10.4f}  {GROUP_NAMES[group]:>10s}  {interval * 1e9:12.4f}  {time * 1e9:14.4f}"
              f"  {(stop - edge) * 1e12:18.1f}")

    excess, slope = early_excess(applied, stretched, leads - boundary, groups)
    print(f"slope = {slope:.3f}")
    print(f"excess_ps = {excess * 1e12:.1f}")
    print(f"fall_ps = {largest_fall(applied, stretched, groups) * 1e12:.1f}")

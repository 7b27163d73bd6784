# Decision and synchroniser resolution tests

import math
import random
from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.post import main
from dsmeas.resolution import (FAR_OFFSET_S, OFFSETS_S, SEARCH_STEPS, curve, late_odds, late_offset,
                               parse_resolution, resolution_fit)

CASES = Path(__file__).parent / "cases"
SETTLED_S = 600e-12
BOUNDARY_S = 312.4845e-12
FEMTO = 1e-15


def knee_delays(tau_s, knee_s, offsets_s=OFFSETS_S + (FAR_OFFSET_S,)):
    """Settled delay beyond the knee, and tau ln(knee / x) more inside it."""
    offsets_s = np.array(offsets_s)
    return offsets_s, SETTLED_S + tau_s * np.log(np.maximum(knee_s / offsets_s, 1.0))


def data_text(tau_s=20e-12, knee_s=3e-12, flop_tau_s=30e-12, order=None):
    """A bench data file with a 1 fs search bracket around BOUNDARY_S and points past its caught end."""
    missed, caught = BOUNDARY_S - 0.5 * FEMTO, BOUNDARY_S + 0.5 * FEMTO
    lines = [f"latch_search 1.5e-10 6.74288e-10 {missed:.6e} {caught:.6e}",
             f"flop_search 1.5e-10 6.74288e-10 {missed:.6e} {caught:.6e}"]
    for element, tau in (("latch", tau_s), ("flop", flop_tau_s)):
        offsets, delays = knee_delays(tau, knee_s)
        for offset, delay in zip(offsets, delays):
            lines.append(f"{element}_point {caught + offset:.12e} {delay:.9e}")
    if order is not None:
        head, rows = lines[:2], lines[2:]
        random.Random(order).shuffle(rows)
        lines = head + rows
    return "\n".join(lines) + "\n"


def test_fit_recovers_a_known_time_constant():
    offsets, delays = knee_delays(20e-12, 3e-12)
    tau, t0, settled, count = resolution_fit(offsets, delays)
    assert tau == pytest.approx(20e-12, rel=1e-6)
    assert settled == pytest.approx(SETTLED_S)
    assert count == 5
    assert t0 - settled == pytest.approx(20e-12 * math.log(3e-12))


def test_fit_tells_a_doubled_time_constant_apart():
    slow = resolution_fit(*knee_delays(40e-12, 3e-12))[0]
    fast = resolution_fit(*knee_delays(20e-12, 3e-12))[0]
    assert slow == pytest.approx(2 * fast, rel=1e-6)


def test_settled_delay_comes_from_the_farthest_point_in_any_order():
    offsets, delays = knee_delays(20e-12, 3e-12)
    delays[-1] += 1e-12
    for order in (slice(None), slice(None, None, -1)):
        _, _, settled, _ = resolution_fit(offsets[order], delays[order])
        assert settled == pytest.approx(SETTLED_S + 1e-12)


def test_late_odds_of_a_known_curve():
    # The excess reaches 14 ps at 3 ps exp(-14 / 20), over a 4 ns period
    offsets, delays = knee_delays(20e-12, 3e-12)
    tau, t0, settled, _ = resolution_fit(offsets, delays)
    assert late_offset(tau, t0, settled) == pytest.approx(3e-12 * math.exp(-0.7), rel=1e-6)
    assert late_odds(tau, t0, settled) == pytest.approx(3e-12 * math.exp(-0.7) / 4e-9, rel=1e-6)


def test_late_odds_extrapolate_below_the_nearest_point():
    # 14 ps of excess lies at 1.9e-15 s, inside the nearest point of 10 fs
    offsets, delays = knee_delays(5e-12, 30e-12)
    tau, t0, settled, _ = resolution_fit(offsets, delays)
    assert late_odds(tau, t0, settled) == pytest.approx(30e-12 * math.exp(-14 / 5) / 4e-9, rel=1e-6)
    assert late_odds(tau, t0, settled) > 0


def test_fewer_than_three_resolving_points_fail():
    # only 10 and 30 fs lie more than 3 ps above the settled delay
    offsets, delays = knee_delays(20e-12, 0.06e-12)
    with pytest.raises(MeasurementError, match="2 points"):
        resolution_fit(offsets, delays)


def test_a_delay_that_falls_towards_the_boundary_fails():
    offsets, delays = knee_delays(20e-12, 3e-12)
    resolving = delays > SETTLED_S
    mirrored = delays.copy()
    mirrored[resolving] = delays[resolving][::-1]
    with pytest.raises(MeasurementError, match="time constant"):
        resolution_fit(offsets, mirrored)


@pytest.mark.parametrize("order", [None, 1, 2])
def test_curve_measures_x_from_the_middle_of_the_bracket(order):
    searches, points = parse_resolution(data_text(order=order))
    shape = curve(searches["latch"], points["latch"])
    assert shape.boundary_s == pytest.approx(BOUNDARY_S, abs=1e-19)
    assert shape.offsets_s[0] == pytest.approx(OFFSETS_S[0] + 0.5 * FEMTO, rel=1e-4)
    assert np.all(np.diff(shape.offsets_s) > 0)
    tau, _, _, _ = resolution_fit(shape.offsets_s, shape.delays_s)
    assert tau == pytest.approx(20e-12, rel=0.02)


@pytest.mark.parametrize("search, message", [
    ((1.5e-10, 6.7e-10, 3.1e-10, 3.1001e-10), "too coarse"),
    ((1.5e-10, 6.7e-10, 6.7e-10 - FEMTO, 6.7e-10), "no photon within"),
    ((1.5e-10, 6.7e-10, 1.5e-10, 1.5e-10 + FEMTO), "every photon down to"),
    ((1.5e-10, 6.7e-10, 3.1e-10 + FEMTO, 3.1e-10), "caught a photon later"),
    ((6.7e-10, 1.5e-10, 3.1e-10, 3.1e-10 + FEMTO), "no range"),
])
def test_a_bad_search_fails(search, message):
    points = [[3.1e-10 + offset, 6e-10] for offset in OFFSETS_S + (FAR_OFFSET_S,)]
    with pytest.raises(MeasurementError, match=message):
        curve(search, points)


def test_points_on_the_wrong_side_or_missing_fail():
    searches, points = parse_resolution(data_text())
    flipped = [[2 * BOUNDARY_S - lead, delay] for lead, delay in points["latch"]]
    with pytest.raises(MeasurementError, match="stopping side"):
        curve(searches["latch"], flipped)
    with pytest.raises(MeasurementError, match="8 points"):
        curve(searches["latch"], points["latch"][:-1])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("latch_point", "latch_pointe", 1), "unexpected"),
    (lambda text: text.replace("flop_point 3.1", "flop_point x3.1", 1), "could not convert"),
    (lambda text: text + "flop_point 3.2e-10\n", "fields"),
    (lambda text: text + "latch_missed 3.2e-10\n", "did not resolve high"),
    (lambda text: text + "flop_point nan 6e-10\n", "not finite"),
    (lambda text: "\n".join(text.splitlines()[1:]), "no latch search"),
])
def test_garbled_data_fails(edit, message):
    with pytest.raises(MeasurementError, match=message):
        parse_resolution(edit(data_text()))


def write_run(folder, text, analyses=SEARCH_STEPS + len(OFFSETS_S) + 1):
    log = (CASES / "log_converged.txt").read_text()
    (folder / "run.log").write_text(log * analyses)
    if text is not None:
        (folder / "resolution.dat").write_text(text)


def test_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    print("bench: synthetic run with a latch of 20 ps and a flop of 30 ps")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, data_text())
    assert main(["resolution"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["latch_tau_ps"]) == pytest.approx(20, rel=0.02)
    assert float(figures["flop_tau_ps"]) == pytest.approx(30, rel=0.02)
    assert float(figures["latch_settled_ps"]) == pytest.approx(600, abs=0.01)
    assert float(figures["late_odds"]) == pytest.approx(3e-12 * math.exp(-0.7) / 4e-9, rel=0.05)


@pytest.mark.parametrize("text, analyses", [(None, 28), ("", 28), (data_text(), 20)])
def test_bench_without_its_data_or_runs_fails(monkeypatch, tmp_path, capsys, text, analyses):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, text, analyses)
    assert main(["resolution"]) == 1
    assert " = " not in capsys.readouterr().out


def test_one_bad_curve_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, data_text(flop_tau_s=-30e-12))
    assert main(["resolution"]) == 1
    assert " = " not in capsys.readouterr().out


def test_points_away_from_their_planned_distances_fail():
    searches, points = parse_resolution(data_text())
    moved = [[lead + 2e-15, delay] for lead, delay in points["flop"]]
    with pytest.raises(MeasurementError, match="planned"):
        curve(searches["flop"], moved)


def test_late_odds_past_a_whole_period_fail():
    # a 2 ns time constant puts 14 ps of excess far beyond 4 ns from the boundary
    with pytest.raises(MeasurementError, match="clock period"):
        late_odds(2e-9, 600e-12 + 2e-9 * math.log(1.0), 600e-12)

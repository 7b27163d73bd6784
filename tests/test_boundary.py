# Boundary bench measurement tests

from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.boundary import SEARCH_TRIALS, STEPS, early_excess, largest_fall, measure, stop_groups
from dsmeas.post import main
from printed import figures

CASES = Path(__file__).parent / "cases"
BOUNDARY_S = 0.3121e-9
EDGES_S = (6.05e-9, 10.05e-9)
CLOCK_TO_STOP_S = 0.63e-9
SLOPE = 14.0
INTERCEPT_S = 8.5e-9


def photons(extra=lambda step: 0.0, edge=lambda step: int(step >= 0)):
    """Rows as the deck writes them, from a stretched time of 14 times the interval plus extra."""
    rows = []
    for step in range(-10, 10):
        lead = BOUNDARY_S - (step + 0.5) * 10e-12
        photon = EDGES_S[0] - lead
        stop_edge = EDGES_S[edge(step)]
        stretched = SLOPE * (stop_edge - photon) + INTERCEPT_S + extra(step)
        rows.append([lead, photon, stop_edge, stop_edge + CLOCK_TO_STOP_S, stop_edge + stretched])
    return rows


def write_run(folder, rows=None, analyses=SEARCH_TRIALS + STEPS, replace=None):
    folder.mkdir(exist_ok=True)
    lines = [
        "search_low 1E-10",
        "search_high 9E-10",
        f"arming_missed {BOUNDARY_S - 0.39e-12:.6E}",
        f"arming_caught {BOUNDARY_S + 0.39e-12:.6E}",
    ]
    for row in photons() if rows is None else rows:
        lines.append("step " + " ".join(f"{value:.6E}" for value in row))
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    (folder / "boundary.dat").write_text(text)
    (folder / "run.log").write_text((CASES / "log_converged.txt").read_text() * analyses)
    return folder


def run_figures(folder, capsys):
    measure(folder)
    return figures(capsys.readouterr().out)


def test_clean_stop_gives_fourteen_steps(tmp_path, capsys):
    values = run_figures(write_run(tmp_path / "run"), capsys)
    assert values["fall_ps"] == pytest.approx(-140.0, abs=0.05)
    assert values["excess_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["slope"] == pytest.approx(14.0, abs=1e-3)


def test_late_stop_near_the_boundary_shows_as_fall_and_excess(tmp_path, capsys):
    rows = photons(extra=lambda step: 300e-12 * (step == -1))
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["excess_ps"] == pytest.approx(300.0, abs=0.05)
    assert values["fall_ps"] == pytest.approx(160.0, abs=0.05)
    assert values["slope"] == pytest.approx(14.0, abs=1e-3)


def test_stretched_time_counts_from_the_clock_edge(tmp_path, capsys):
    # A window stop 25 ps late charges 25 ps longer and lands 15 times that on the fall
    rows = photons()
    rows[9][3] += 25e-12
    rows[9][4] += 15 * 25e-12
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["excess_ps"] == pytest.approx(375.0, abs=0.05)


def test_dip_is_no_excess(tmp_path, capsys):
    rows = photons(extra=lambda step: -100e-12 * (step == -3))
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["excess_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["fall_ps"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("early, late, expected", [(300e-12, 200e-12, 160.0), (200e-12, 350e-12, 210.0)])
def test_fall_is_the_worse_of_both_groups(early, late, expected):
    # A bump on the shortest interval of each group falls to its neighbour
    rows = np.array(photons(extra=lambda step: early * (step == -1) + late * (step == 9)))
    leads, photon, stop_edge, _, fall = rows.T
    groups = stop_groups(stop_edge)
    assert largest_fall(stop_edge - photon, fall - stop_edge, groups) * 1e12 == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("bumps, expected", [((120e-12, 200e-12), 200.0), ((200e-12, 120e-12), 200.0)])
def test_excess_is_the_largest_early_one(bumps, expected):
    near, farther = bumps
    rows = np.array(photons(extra=lambda step: near * (step == -1) + farther * (step == -3)))
    leads, photon, stop_edge, _, fall = rows.T
    groups = stop_groups(stop_edge)
    excess, slope = early_excess(stop_edge - photon, fall - stop_edge, leads - BOUNDARY_S, groups)
    assert excess * 1e12 == pytest.approx(expected, abs=0.05)
    assert slope == pytest.approx(SLOPE, abs=1e-3)


def test_late_group_bump_is_no_early_excess(tmp_path, capsys):
    rows = photons(extra=lambda step: 500e-12 * (step == 9))
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["excess_ps"] == pytest.approx(0.0, abs=0.05)
    assert values["fall_ps"] == pytest.approx(360.0, abs=0.05)


def test_fit_ignores_photons_near_the_boundary(tmp_path, capsys):
    # Stretched times held flat inside 50 ps would bend a line fitted to every early photon
    rows = photons(extra=lambda step: 140e-12 * (step + 5) * (step >= -5))
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["slope"] == pytest.approx(14.0, abs=1e-3)
    assert values["excess_ps"] == pytest.approx(560.0, abs=0.05)


def test_group_follows_the_stop_not_the_position(tmp_path, capsys):
    # The photon just before the boundary is stopped by the next edge
    rows = photons(edge=lambda step: int(step >= -1))
    stop_edges = np.array(rows)[:, 2]
    assert list(stop_groups(stop_edges)).count(1) == 11
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["fall_ps"] == pytest.approx(-140.0, abs=0.05)


def test_every_photon_on_one_edge_fails(tmp_path):
    rows = photons(edge=lambda step: 0)
    with pytest.raises(MeasurementError, match="next edge"):
        measure(write_run(tmp_path / "run", rows))


def test_every_stop_a_clock_late_fails(tmp_path):
    rows = photons()
    for row in rows:
        row[2] += 4e-9
        row[3] += 4e-9
        row[4] += 4e-9
    with pytest.raises(MeasurementError, match="first clock edge"):
        measure(write_run(tmp_path / "run", rows))


def test_stops_on_three_edges_fail():
    edges = [6.05e-9] * 10 + [10.05e-9] * 9 + [14.05e-9]
    with pytest.raises(MeasurementError, match="more than two"):
        stop_groups(edges)


def test_stop_off_the_clock_edge_fails():
    edges = [6.05e-9] * 10 + [10.05e-9] * 9 + [10.25e-9]
    with pytest.raises(MeasurementError, match="off the clock edges"):
        stop_groups(edges)


@pytest.mark.parametrize("column, value, message", [
    (2, 5.0e-9, "ahead of it"),              # stop edge before the photon
    (3, 6.0e-9, "window delay"),             # window stop before its clock edge
    (4, 6.5e-9, "before the stop"),          # comparator before the stop
])
def test_swapped_edges_fail(tmp_path, column, value, message):
    rows = photons()
    rows[3][column] = value
    with pytest.raises(MeasurementError, match=message):
        measure(write_run(tmp_path / "run", rows))


def test_photon_never_stopped_fails(tmp_path):
    rows = photons()
    text = "step " + " ".join(f"{value:.6E}" for value in rows[4])
    fields = text.split()
    broken = " ".join(fields[:3] + ["none", "none", "none"])
    with pytest.raises(MeasurementError, match="never stopped"):
        measure(write_run(tmp_path / "run", rows, replace=(text, broken)))


def test_comparator_that_never_fell_fails(tmp_path):
    rows = photons()
    text = "step " + " ".join(f"{value:.6E}" for value in rows[15])
    broken = " ".join(text.split()[:5] + ["none"])
    with pytest.raises(MeasurementError, match="never fell"):
        measure(write_run(tmp_path / "run", rows, replace=(text, broken)))


@pytest.mark.parametrize("replace, message", [
    (("search_high 9E-10\n", ""), "lacks search_high"),
    (("step", "stop", ), "unexpected"),
    (("E-09", "E-O9"), "not a number"),
])
def test_garbled_results_fail(tmp_path, replace, message):
    with pytest.raises(MeasurementError, match=message):
        measure(write_run(tmp_path / "run", replace=replace))


def test_missing_photon_fails(tmp_path):
    with pytest.raises(MeasurementError, match="19 photons"):
        measure(write_run(tmp_path / "run", photons()[:-1]))


def test_search_outside_its_bounds_fails(tmp_path):
    replace = (f"arming_caught {BOUNDARY_S + 0.39e-12:.6E}", "arming_caught 9E-10")
    with pytest.raises(MeasurementError, match="no photon"):
        measure(write_run(tmp_path / "run", replace=replace))


def test_short_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="29 of 30"):
        measure(write_run(tmp_path / "run", analyses=29))


def test_missing_results_fail_through_post(monkeypatch, tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "boundary.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main(["boundary"]) == 1

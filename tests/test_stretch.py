# Stretch bench measurement tests

from pathlib import Path

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.stretch import SEARCH_TRIALS, measure, read_sweep
from printed import figures

CASES = Path(__file__).parent / "cases"
CAUGHT_S = 0.3125e-9
MISSED_S = 0.3084e-9
EDGE_S = 6.05e-9
CLOCK_TO_STOP_S = 0.63e-9
GATE_DELAY_S = 0.9e-9
SLOPE = 14.0
INTERCEPT_S = 6.7e-9


def leads(top=MISSED_S + 3.98e-9):
    first = CAUGHT_S + 10e-12
    count = int(np.ceil((top - first) / 0.2e-9 - 1e-6)) + 1
    return first + np.arange(count) * (top - first) / (count - 1)


def conversions(extra=lambda index: 0.0, gate=lambda index: -5e-12):
    """Rows as the deck writes them, from a stretched time of 14 times the interval plus extra."""
    rows = []
    for index, lead in enumerate(leads()):
        photon = EDGE_S - lead
        stretched = SLOPE * lead + INTERCEPT_S + extra(index)
        gate_on = photon + GATE_DELAY_S
        rows.append([lead, photon, EDGE_S, EDGE_S + CLOCK_TO_STOP_S, gate_on, gate_on + lead + gate(index),
                     EDGE_S + stretched])
    return rows


def write_run(folder, rows=None, count=None, analyses=None, replace=None):
    folder.mkdir(exist_ok=True)
    rows = conversions() if rows is None else rows
    lines = [
        "search_low 1.8E-10",
        "search_high 5.0E-10",
        f"arming_missed {MISSED_S:.6E}",
        f"arming_caught {CAUGHT_S:.6E}",
        f"intervals {len(rows) if count is None else count}",
    ]
    for row in rows:
        lines.append("conversion " + " ".join(f"{value:.6E}" for value in row))
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    (folder / "stretch.dat").write_text(text)
    runs = SEARCH_TRIALS + len(rows) if analyses is None else analyses
    (folder / "run.log").write_text((CASES / "log_converged.txt").read_text() * runs)
    return folder


def run_figures(folder, capsys):
    measure(folder)
    return figures(capsys.readouterr().out)


def test_straight_sweep_gives_fourteen(tmp_path, capsys):
    values = run_figures(write_run(tmp_path / "run"), capsys)
    assert values["k"] == pytest.approx(14.0, abs=1e-4)
    assert values["inl_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["intercept_ns"] == pytest.approx(6.7, abs=1e-3)
    assert values["gate_offset_min_ps"] == pytest.approx(-5.0, abs=0.01)
    assert values["gates_missed"] == 0
    assert values["arming_delay_ns"] == pytest.approx(0.3125, abs=1e-6)
    assert values["shortest_ns"] == pytest.approx(0.3225, abs=1e-6)


def test_half_slope_and_falling_line_are_kept(tmp_path, capsys):
    rows = conversions(extra=lambda index: -7.0 * leads()[index])
    assert run_figures(write_run(tmp_path / "half", rows), capsys)["k"] == pytest.approx(7.0, abs=1e-4)
    rows = conversions(extra=lambda index: -28.0 * leads()[index] + 120e-9)
    assert run_figures(write_run(tmp_path / "falling", rows), capsys)["k"] == pytest.approx(-14.0, abs=1e-4)


def test_short_interval_that_charges_nothing_shows_as_inl(tmp_path, capsys):
    # The first three photons give the stretched time of the fourth less 3.2 ns, as a flat foot
    lead = leads()
    flat = SLOPE * lead[3] + INTERCEPT_S - 3.2e-9
    rows = conversions(extra=lambda index: flat - SLOPE * lead[index] - INTERCEPT_S if index < 3 else 0.0)
    for row in rows[:3]:
        row[4] = row[5] = np.nan
    text_rows = [[value for value in row] for row in rows]
    folder = write_run(tmp_path / "run", text_rows, replace=("NAN", "none"))
    values = run_figures(folder, capsys)
    assert values["gates_missed"] == 3

    # The same figure from a plain least-squares line through the applied intervals
    stretched = np.array([row[6] - row[2] for row in rows])
    slope, intercept = np.polyfit(lead, stretched, 1)
    expected = 100 * np.max(np.abs(stretched - slope * lead - intercept)) / (slope * np.ptp(lead))
    assert values["inl_pct"] == pytest.approx(expected, rel=1e-3)
    assert values["inl_pct"] > 4.0


def test_interval_runs_from_the_photon_to_the_clock_edge(tmp_path, capsys):
    # A window stop 25 ps late moves neither the interval nor the stretched time
    rows = conversions()
    rows[5][3] += 25e-12
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["inl_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offsets", [(-5e-12, -40e-12), (-40e-12, -5e-12)])
def test_gate_offsets_give_both_extremes_in_either_order(tmp_path, capsys, offsets):
    rows = conversions(gate=lambda index: offsets[0] if index == 0 else offsets[1] if index == 7 else -20e-12)
    values = run_figures(write_run(tmp_path / "run", rows), capsys)
    assert values["gate_offset_min_ps"] == pytest.approx(-40.0, abs=0.01)
    assert values["gate_offset_max_ps"] == pytest.approx(-5.0, abs=0.01)


def photon_after_edge(rows):
    rows[3][1] = EDGE_S + 0.1e-9
    return rows


def fall_before_stop(rows):
    rows[3][6] = rows[3][2] + 0.1e-9
    return rows


def one_gate_edge(rows):
    rows[2][5] = np.nan
    return rows


def later_edge(rows):
    rows[-1][2] += 4e-9
    rows[-1][3] += 4e-9
    rows[-1][6] += 4e-9
    return rows


@pytest.mark.parametrize("edit, message", [
    (photon_after_edge, "ahead of it"),
    (fall_before_stop, "fell before the stop"),
    (one_gate_edge, "one edge only"),
    (later_edge, "more than one clock edge"),
    (lambda rows: rows[1:], "starts"),
    (lambda rows: rows[:-1], "ends"),
    (lambda rows: [rows[0], rows[2]] + rows[3:], "spaced"),
])
def test_bad_sweeps_fail(tmp_path, edit, message):
    folder = write_run(tmp_path / "run", edit(conversions()), replace=("NAN", "none"))
    with pytest.raises(MeasurementError, match=message):
        measure(folder)


@pytest.mark.parametrize("kwargs, message", [
    ({"count": 25}, "expected 25"),
    ({"replace": ("arming_caught", "arming_found")}, "unexpected"),
    ({"replace": ("intervals", "count")}, "unexpected"),
    ({"replace": ("conversion ", "conversion 1 ")}, "unexpected"),
    ({"replace": ("conversion 3.225", "conversion 3.2x5")}, "not a number"),
    ({"analyses": 20}, "analyses"),
])
def test_garbled_or_short_runs_fail(tmp_path, kwargs, message):
    folder = write_run(tmp_path / "run", **kwargs)
    with pytest.raises(MeasurementError, match=message):
        measure(folder)


@pytest.mark.parametrize("column, message", [(2, "never stopped"), (6, "never fell")])
def test_photon_without_stop_or_fall_fails(tmp_path, column, message):
    rows = conversions()
    rows[4][column] = np.nan
    if column == 2:
        rows[4][3] = np.nan
    folder = write_run(tmp_path / "run", rows, replace=("NAN", "none"))
    with pytest.raises(MeasurementError, match=message):
        measure(folder)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_sweep(tmp_path / "stretch.dat")

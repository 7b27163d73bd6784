# Tests of the model and density benches' measurements

import numpy as np
import pytest

from dsmeas import MeasurementError
from dsmeas.modelbench import (DENSITY_SPREAD_S, assign_codes, code_density, density_frames, frame_events,
                               stretch_lines)
from dsmeas.schedule import Frame, edge_time
from dsmeas.spicerun import compose


# Stretch lines of the model

def test_stretch_lines_known_answer():
    lines = [f"stretch {0.3 + 0.2 * index:.4f} {4.2 + 2.8 * index:.6f}" for index in range(21)]
    interval, stretched = stretch_lines(["model_stretch: start"] + lines, 21)
    assert interval[0] == pytest.approx(0.3e-9)
    assert stretched[-1] == pytest.approx(60.2e-9)
    slope = np.polyfit(interval, stretched, 1)[0]
    assert slope == pytest.approx(14.0)


@pytest.mark.parametrize("lines", [
    [f"stretch {index} 1.0" for index in range(20)],
    [f"stretch {index} 1.0" for index in range(20)] + ["stretch 21 one"],
    [f"stretch {index} 1.0" for index in range(20)] + ["stretch 21"],
])
def test_stretch_lines_refuse_short_or_garbled_output(lines):
    with pytest.raises(MeasurementError):
        stretch_lines(lines, 21)


# Frame events

def test_frame_events_known_answer():
    codes, trips = frame_events(["stop 34.65", "trip 48.96", "code 62.05 3 0", "code 170.05 31 1", "noise"])
    assert codes == [(pytest.approx(62.05e-9), 3, False), (pytest.approx(170.05e-9), 31, True)]
    assert trips == [pytest.approx(48.96e-9)]


@pytest.mark.parametrize("line", ["code 62.05 3", "code 62.05 three 0", "trip", "trip 1.0 2.0"])
def test_frame_events_refuse_garbled_lines(line):
    with pytest.raises(MeasurementError):
        frame_events([line])


def frames_at(*edges):
    return [Frame("test", 2e-9, edge) for edge in edges]


def test_codes_follow_their_photons():
    frames = frames_at(8, 40)
    events = [(edge_time(30), 5, False), (edge_time(62), 7, False)]
    assert assign_codes(frames, events) == [(5, False), (7, False)]


@pytest.mark.parametrize("events", [
    [(edge_time(30), 5, False)],                                   # second frame lost
    [(edge_time(30), 5, False), (edge_time(31), 6, False), (edge_time(62), 7, False)],  # two codes
    [(edge_time(2), 5, False), (edge_time(30), 5, False), (edge_time(62), 7, False)],   # before any photon
])
def test_lost_extra_or_early_codes_fail(events):
    with pytest.raises(MeasurementError):
        assign_codes(frames_at(8, 40), events)


# Code density

def test_density_known_answer():
    # ends partial, inner codes 100, 100, 120, 80, so the worst DNL is 0.2 LSB
    codes = [2] * 30 + [3] * 100 + [4] * 100 + [5] * 120 + [6] * 80 + [7] * 10
    histogram, dnl = code_density(codes)
    assert histogram[5] == 120
    assert dnl == pytest.approx(0.2)


def test_density_takes_the_worst_in_both_orders():
    wide_first = [2] * 30 + [3] * 130 + [4] * 100 + [5] * 100 + [6] * 90 + [7] * 10
    wide_last = [2] * 30 + [3] * 90 + [4] * 100 + [5] * 100 + [6] * 130 + [7] * 10
    assert code_density(wide_first)[1] == pytest.approx(code_density(wide_last)[1])
    assert code_density(wide_first)[1] == pytest.approx(130 / 105 - 1)


def test_density_refuses_a_missing_inner_code():
    codes = [2] * 30 + [3] * 100 + [5] * 100 + [6] * 100 + [7] * 10
    with pytest.raises(MeasurementError):
        code_density(codes)


def test_density_refuses_too_few_codes():
    with pytest.raises(MeasurementError):
        code_density([3] * 10 + [4] * 10 + [5] * 10)


def test_density_photons_are_seeded_and_spread():
    first, second = density_frames(1000), density_frames(1000)
    leads = np.array([frame.interval_s for frame in first])
    assert leads.tolist() == [frame.interval_s for frame in second]
    assert leads.min() >= 0 and leads.max() < DENSITY_SPREAD_S
    assert np.histogram(leads, bins=4, range=(0, DENSITY_SPREAD_S))[0].min() > 200
    assert density_frames(1000, seed=8)[0].interval_s != first[0].interval_s


# Decks of the command benches

DECK = """Bench title
.include $ROOT/circuits/ds_core.spice
.include  $ROOT/circuits/ds_comparator.spice
.include $ROOT/circuits/ds_drive.spice
.include $PDK_ROOT/sky130A/cells.spice
.end
"""


def test_compose_takes_the_listed_cells_from_the_netlist(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = compose(DECK, "/run/header.spice", "/run/cells.spice", root="/project")
    lines = deck.splitlines()
    assert lines[:3] == ["Bench title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/circuits/ds_drive.spice" in lines
    assert ".include /kit/sky130A/cells.spice" in lines
    assert not [line for line in lines if "ds_core.spice" in line or "ds_comparator.spice" in line]


def test_compose_writes_out_a_circuit_that_includes_others(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "top.spice").write_text("* Top\n.include circuits/ds_core.spice\n.include circuits/part.spice\n"
                                        ".subckt top A\n.ends\n")
    (circuits / "part.spice").write_text("* Part\n.subckt part A\n.ends\n")
    deck = "Bench title\n.include $ROOT/circuits/top.spice\n.end\n"
    lines = compose(deck, "/run/header.spice", "/run/cells.spice", root=tmp_path).splitlines()
    assert lines[3:] == ["* Top", f".include {circuits / 'part.spice'}", ".subckt top A", ".ends", ".end"]


@pytest.mark.parametrize("deck", ["* no title\n.end\n", "Title\n.include x\n", ""])
def test_compose_refuses_a_deck_without_title_or_end(monkeypatch, deck):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(MeasurementError):
        compose(deck, "/run/header.spice", "/run/cells.spice")


def test_compose_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasurementError):
        compose(DECK, "/run/header.spice", "/run/cells.spice")

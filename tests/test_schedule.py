# Photon schedule tests

from pathlib import Path

import pytest

from dsmeas.schedule import (ARMED_TIMEOUT, CLOCK_PERIOD_S, FRAME_PITCH, RESET_CLOCKS, convert_frames, edge_time,
                              history_frames, power_frames, render_includes, step_guard)

BENCHES = Path(__file__).parent.parent / "benches"


def test_committed_photon_sources_match_the_generator():
    for name, text in render_includes().items():
        assert (BENCHES / name).read_text() == text, f"{name} is stale: run python3 -m dsmeas.schedule"


def test_photon_precedes_its_stop_edge_by_the_interval():
    for frame in convert_frames() + history_frames() + power_frames():
        assert edge_time(frame.edge) - frame.photon_s == pytest.approx(frame.interval_s, abs=1e-15)


def test_sixteen_intervals_span_the_converted_range():
    intervals = [frame.interval_s for frame in convert_frames()]
    assert len(intervals) == 16
    assert min(intervals) == pytest.approx(0.65e-9)
    assert max(intervals) == pytest.approx(4.15e-9)


def test_power_frames_run_at_10_msps():
    photons = [frame.photon_s for frame in power_frames()]
    assert len(photons) == 4
    assert all(later - earlier == pytest.approx(100e-9) for earlier, later in zip(photons, photons[1:]))


def test_long_wait_outlasts_the_armed_timeout():
    frames = history_frames()
    assert frames[-1].kind == "long_wait" and frames[-2].kind == "twin"
    assert frames[-1].interval_s == frames[-2].interval_s
    assert frames[-1].photon_s - frames[-2].photon_s > 255 * CLOCK_PERIOD_S + 100e-9


def test_long_wait_comes_as_long_after_arming_as_a_later_frame():
    frames = history_frames()
    gap = frames[-1].edge - frames[-2].edge
    assert gap == FRAME_PITCH + ARMED_TIMEOUT + RESET_CLOCKS


def test_history_frames_share_one_interval():
    frames = history_frames()
    assert frames[0].kind == "first"
    assert frames[0].edge == convert_frames()[0].edge
    shared = [frame.interval_s for frame in frames if frame.kind != "probe"]
    assert shared == [pytest.approx(2.13e-9)] * 3


def test_probes_bracket_the_allowed_arming_delays():
    probes = [frame.interval_s for frame in history_frames() if frame.kind == "probe"]
    assert len(probes) == 11
    assert min(probes) < 0.2e-9 and max(probes) > 0.6e-9


@pytest.mark.parametrize("frames", [convert_frames(), history_frames()])
def test_frames_never_overlap(frames):
    photons = [frame.photon_s for frame in frames]
    assert all(later - earlier >= 25 * CLOCK_PERIOD_S for earlier, later in zip(photons, photons[1:]))


def test_step_guard_covers_each_charge_window():
    frames = [frame for frame in history_frames() if frame.kind != "probe"]
    text = step_guard(frames)
    corners = [float(token[:-1]) * 1e-9 for token in text.split() if token.endswith("n")]
    assert all(later > earlier for earlier, later in zip(corners, corners[1:]))
    for frame in frames:
        inside = [time for time in corners if frame.photon_s - 1e-9 < time < edge_time(frame.edge) + 2e-9]
        assert min(inside) <= frame.photon_s and max(inside) >= edge_time(frame.edge) + 1.5e-9
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(20e-12, abs=0.2e-12)

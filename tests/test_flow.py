# OpenROAD flow measurement tests

import json
import shutil
from pathlib import Path

import pytest

from dsmeas import MeasurementError
from dsmeas.flow import STAGE, flow_command, flow_figures, parse_corner_slacks, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"
CORNER_TEXT = (CASES / "corner_slack.log").read_text()


def corner_lines(slacks):
    return "\n".join(f"corner_slack {corner} {check} {value}"
                     for corner, checks in slacks.items() for check, value in checks.items())


def report_folder(tmp_path, setup=None, hold=None):
    """Copy the reports of the met case, with other worst slacks if given."""
    shutil.copy(CASES / "5_2_route.json", tmp_path)
    report = json.loads((CASES / "6_report.json").read_text())
    if setup is not None:
        report["finish__timing__setup__ws"] = setup
    if hold is not None:
        report["finish__timing__hold__ws"] = hold
    (tmp_path / "6_report.json").write_text(json.dumps(report))
    return tmp_path


def edit_report(folder, name, key, value):
    report = json.loads((folder / name).read_text())
    if value is None:
        del report[key]
    else:
        report[key] = value
    (folder / name).write_text(json.dumps(report))


def test_met_case_has_the_known_figures():
    figures = flow_figures(CASES, CORNER_TEXT)
    assert figures["setup"] == (pytest.approx(0.114135, abs=1e-6), "slow")
    assert figures["hold"] == (pytest.approx(0.210186, abs=1e-6), "fast")
    assert figures["drc"] == 0
    assert set(figures["corners"]) == {"slow", "fast"}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(order):
    values = {"slow": {"setup": -0.05, "hold": 0.40}, "fast": {"setup": 1.20, "hold": 0.08}}
    slacks = parse_corner_slacks(corner_lines({corner: values[corner] for corner in order}))
    assert worst_slack(slacks, "setup") == (-0.05, "slow")
    assert worst_slack(slacks, "hold") == (0.08, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_fast_corner_can_hold_the_worst_setup(order):
    values = {"slow": {"setup": 0.30, "hold": 0.02}, "fast": {"setup": 0.10, "hold": 0.50}}
    slacks = parse_corner_slacks(corner_lines({corner: values[corner] for corner in order}))
    assert worst_slack(slacks, "setup") == (0.10, "fast")
    assert worst_slack(slacks, "hold") == (0.02, "slow")


def test_negative_slack_keeps_its_sign(tmp_path):
    text = corner_lines({"slow": {"setup": -0.25, "hold": 0.6}, "fast": {"setup": 2.0, "hold": -0.03}})
    figures = flow_figures(report_folder(tmp_path, setup=-0.25, hold=-0.03), text)
    assert figures["setup"] == (-0.25, "slow")
    assert figures["hold"] == (-0.03, "fast")


def test_sign_error_against_the_report_fails(tmp_path):
    text = corner_lines({"slow": {"setup": -0.114135, "hold": 0.6}, "fast": {"setup": 2.0, "hold": 0.210186}})
    with pytest.raises(MeasurementError, match="worst setup slack is -0.1141 ns at the slow corner"):
        flow_figures(report_folder(tmp_path), text)


def test_report_that_saw_one_corner_only_fails(tmp_path):
    # The flow's hold figure equals the slow corner's, which misses the fast one
    with pytest.raises(MeasurementError, match="hold slack"):
        flow_figures(report_folder(tmp_path, hold=0.689297), CORNER_TEXT)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    report_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=f"cannot read .*{name}"):
        flow_figures(tmp_path, CORNER_TEXT)


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
])
def test_missing_metric_fails(tmp_path, name, key):
    edit_report(report_folder(tmp_path), name, key, None)
    with pytest.raises(MeasurementError, match=f"{name} lacks {key}"):
        flow_figures(tmp_path, CORNER_TEXT)


@pytest.mark.parametrize("value", ["N/A", "0.1", "", [0.1], {"value": 0.1}, True, 1e30, -1e30])
def test_garbled_slack_fails(tmp_path, value):
    edit_report(report_folder(tmp_path), "6_report.json", "finish__timing__setup__ws", value)
    with pytest.raises(MeasurementError, match="finish__timing__setup__ws is"):
        flow_figures(tmp_path, CORNER_TEXT)


def test_null_slack_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text((CASES / "5_2_route.json").read_text())
    text = (CASES / "6_report.json").read_text().replace('"finish__timing__hold__ws": 0.210186',
                                                        '"finish__timing__hold__ws": null')
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(MeasurementError, match="not a number"):
        flow_figures(tmp_path, CORNER_TEXT)


@pytest.mark.parametrize("value", [-1, 2.5, "0", None, True, float("nan")])
def test_garbled_violation_count_fails(tmp_path, value):
    report_folder(tmp_path)
    if value is None:
        text = (CASES / "5_2_route.json").read_text().replace('"detailedroute__route__drc_errors": 0',
                                                             '"detailedroute__route__drc_errors": null')
        (tmp_path / "5_2_route.json").write_text(text)
    else:
        edit_report(tmp_path, "5_2_route.json", "detailedroute__route__drc_errors", value)
    with pytest.raises(MeasurementError, match="not a count"):
        flow_figures(tmp_path, CORNER_TEXT)


def test_violations_are_counted(tmp_path):
    edit_report(report_folder(tmp_path), "5_2_route.json", "detailedroute__route__drc_errors", 3)
    assert flow_figures(tmp_path, CORNER_TEXT)["drc"] == 3


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 0.1', "[0.1, 0.2]", ""])
def test_garbled_report_fails(tmp_path, text):
    report_folder(tmp_path)
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(MeasurementError, match="6_report.json"):
        flow_figures(tmp_path, CORNER_TEXT)


@pytest.mark.parametrize("text, message", [
    (CORNER_TEXT.replace("corner_slack fast hold", "fast hold"), "no hold slack for the fast corner"),
    ("\n".join(line for line in CORNER_TEXT.splitlines() if " slow " not in line), "for the slow corner"),
    (CORNER_TEXT.replace("slow setup 0.114", "slow setup x0.114"), "setup slack of the slow corner"),
    (CORNER_TEXT.replace("slow setup 0.11413537105153333", "slow setup 1e+30"), "no path was timed"),
    (CORNER_TEXT.replace("fast hold 0.21018601343214466", "fast hold nan"), "not a finite number"),
    (CORNER_TEXT.replace("fast hold 0.21018601343214466", "fast hold"), "cannot read the corner line"),
    (CORNER_TEXT.replace("fast hold", "fast removal"), "unknown check"),
    (CORNER_TEXT + "corner_slack slow setup 0.2\n", "printed twice"),
    (CORNER_TEXT + "corner_slack typical setup 0.2\ncorner_slack typical hold 0.2\n", "unknown corners typical"),
    ("", "no setup slack for the slow corner"),
])
def test_garbled_corner_output_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_corner_slacks(text)


def test_stages_are_found_in_the_flow_output():
    lines = [
        "/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl /w/logs/sky130hd/ds_control/base/1_2_yosys.log",
        "/opt/orfs/flow/scripts/flow.sh 5_2_route detail_route",
        "Running detail_route.tcl, stage 5_2_route",
        "[INFO DRT-0199]   Number of violations = 0.",
    ]
    stages = [match.group(1) or match.group(2) for match in map(STAGE.search, lines) if match]
    assert stages == ["1_2_yosys", "5_2_route"]


def test_flow_without_its_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasurementError, match="FLOW_HOME"):
        flow_command(tmp_path, 2, "finish")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(MeasurementError, match="FLOW_HOME"):
        flow_command(tmp_path, 2, "finish")

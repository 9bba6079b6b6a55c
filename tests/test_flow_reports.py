# Flow report parser tests

import json
import shutil
from pathlib import Path

import pytest

from readout import ReadoutError
from readout.flow_reports import design_size, flow_violations, main, timing, worst_slack

# The flow_* cases are written by hand in the formats of OpenSTA 3.1.0 and of the flow's metrics
CASES = Path(__file__).parent / "cases"
MET = (CASES / "flow_timing_met/timing.log").read_text()
VIOLATED = (CASES / "flow_timing_violated/timing.log").read_text()
FAST_CLOCK = (CASES / "flow_timing_10ns/timing.log").read_text()


def test_met_report_gives_its_slacks_and_no_violation():
    assert timing(MET) == (996.5792, 0.2928, 0)


def test_negative_slack_stays_negative():
    setup, hold, _ = timing(VIOLATED)
    assert hold == -0.0512
    assert worst_slack(setup, hold) == -0.0512


def test_check_setup_warnings_and_violated_limits_count():
    assert timing(VIOLATED)[2] == 5


@pytest.mark.parametrize("setup, hold, worst", [(0.1, 0.5, 0.1), (5.0, 0.3, 0.3), (-2.0, 0.3, -2.0), (0.3, -2.0, -2.0)])
def test_worse_of_setup_and_hold_in_both_orders(setup, hold, worst):
    assert worst_slack(setup, hold) == worst


def test_setup_worse_than_hold_is_taken():
    text = MET.replace("worst slack max 996.5792", "worst slack max 0.0150")
    assert worst_slack(*timing(text)[:2]) == 0.015


@pytest.mark.parametrize("edit, message", [
    (("worst slack min 0.2928\n", ""), "no worst slack min"),
    (("worst slack max 996.5792\n", ""), "no worst slack max"),
    (("worst slack min 0.2928", "worst slack min INF"), "not a number"),
    (("worst slack min 0.2928", "worst slack min 0.29.28"), "not a number"),
    (("worst slack min 0.2928\n", "worst slack min 0.2928\nworst slack min 0.3\n"), "twice"),
    (("end limit violations\n", ""), "never closed"),
    (("begin check_setup\nend check_setup\n", ""), "no check_setup section"),
    (("worst slack max", "Error: sequencer.sdc, 12 port gain_low not found.\nworst slack max"), "reports 'Error"),
    (("worst slack max", "Warning: no parasitics for net _12_.\nworst slack max"), "reports 'Warning"),
])
def test_missing_or_garbled_report_fails(edit, message):
    text = MET.replace(*edit)
    assert text != MET
    with pytest.raises(ReadoutError, match=message):
        timing(text)


def test_empty_log_fails():
    with pytest.raises(ReadoutError, match="no worst slack"):
        timing("")


def test_clean_flow_has_no_violation():
    counts = flow_violations(CASES / "flow_reports_clean/reports", CASES / "flow_reports_clean/logs")
    assert set(counts.values()) == {0}
    assert "routing DRC" in counts and "antenna nets" in counts


def test_flow_violations_are_counted_by_kind():
    counts = flow_violations(CASES / "flow_reports_drc/reports", CASES / "flow_reports_drc/logs")
    assert counts["routing DRC"] == 2
    assert counts["antenna nets"] == 1
    assert counts["flow max fanout"] == 3
    assert counts["flow hold"] == 4
    assert sum(counts.values()) == 10


def copy_case(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


def test_drc_report_that_disagrees_with_the_metrics_fails(tmp_path):
    case = copy_case(tmp_path, "flow_reports_drc")
    (case / "reports/5_route_drc.rpt").write_text("")
    with pytest.raises(ReadoutError, match="lists 0 violations"):
        flow_violations(case / "reports", case / "logs")


def test_missing_drc_report_fails(tmp_path):
    case = copy_case(tmp_path, "flow_reports_clean")
    (case / "reports/5_route_drc.rpt").unlink()
    with pytest.raises(ReadoutError, match="cannot read"):
        flow_violations(case / "reports", case / "logs")


def test_missing_metric_fails(tmp_path):
    case = copy_case(tmp_path, "flow_reports_clean")
    path = case / "logs/6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__drv__hold_violation_count"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(ReadoutError, match="hold_violation_count is None"):
        flow_violations(case / "reports", case / "logs")


def test_garbled_metrics_fail(tmp_path):
    case = copy_case(tmp_path, "flow_reports_clean")
    (case / "logs/5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(ReadoutError, match="not JSON"):
        flow_violations(case / "reports", case / "logs")


def test_design_size_is_read():
    assert design_size(CASES / "flow_reports_clean/logs") == (249, 4008.01)
    assert design_size(CASES / "flow_reports_drc/logs") == (251, 4031.5)


@pytest.mark.parametrize("key, value, message", [
    ("finish__design__instance__count", None, "not a cell count"),
    ("finish__design__instance__count", 0, "not a cell count"),
    ("finish__design__instance__count", True, "not a cell count"),
    ("finish__design__instance__area", "4008", "not an area"),
    ("finish__design__instance__area", float("nan"), "not an area"),
])
def test_missing_or_garbled_size_fails(tmp_path, key, value, message):
    case = copy_case(tmp_path, "flow_reports_clean")
    path = case / "logs/6_report.json"
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(ReadoutError, match=message):
        design_size(case / "logs")


def test_fast_clock_report_gives_its_setup_slack():
    assert timing(FAST_CLOCK) == (6.4123, 0.2931, 0)


def arguments(tmp_path, slow=MET, fast=VIOLATED, slow_10ns=FAST_CLOCK, fast_10ns=FAST_CLOCK, case="flow_reports_drc"):
    """Command arguments with each timing log written from the given text, None for a missing log."""
    paths = []
    for name, text in (("slow", slow), ("fast", fast), ("slow_10ns", slow_10ns), ("fast_10ns", fast_10ns)):
        path = tmp_path / f"{name}.log"
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return ["--slow", paths[0], "--fast", paths[1], "--slow-10ns", paths[2], "--fast-10ns", paths[3],
            "--reports", str(CASES / case / "reports"), "--logs", str(CASES / case / "logs")]


def test_command_prints_figures(tmp_path, capsys):
    fast_10ns = FAST_CLOCK.replace("worst slack max 6.4123", "worst slack max 7.0051")
    status = main(arguments(tmp_path, fast_10ns=fast_10ns))
    out = capsys.readouterr().out
    assert status == 0
    assert "setup_slack_slow_ns = 996.5792" in out
    assert "hold_slack_slow_ns = 0.2928" in out
    assert "slack_slow_ns = 0.2928" in out
    assert "setup_slack_fast_ns = 12.3400" in out
    assert "hold_slack_fast_ns = -0.0512" in out
    assert "slack_fast_ns = -0.0512" in out
    assert "setup_slack_10ns_slow_ns = 6.4123" in out
    assert "setup_slack_10ns_fast_ns = 7.0051" in out
    assert "violations = 15" in out
    assert "cells = 251" in out
    assert "area_um2 = 4031.5" in out


def test_command_takes_the_worse_of_setup_and_hold_at_each_corner(tmp_path, capsys):
    setup_worse = MET.replace("worst slack max 996.5792", "worst slack max 0.0150")
    status = main(arguments(tmp_path, slow=MET, fast=setup_worse, case="flow_reports_clean"))
    out = capsys.readouterr().out
    assert status == 0
    assert "slack_slow_ns = 0.2928" in out
    assert "slack_fast_ns = 0.0150" in out

    status = main(arguments(tmp_path, slow=setup_worse, fast=MET, case="flow_reports_clean"))
    out = capsys.readouterr().out
    assert status == 0
    assert "slack_slow_ns = 0.0150" in out
    assert "slack_fast_ns = 0.2928" in out


def test_violations_of_the_fast_clock_stay_out_of_the_count(tmp_path, capsys):
    status = main(arguments(tmp_path, fast=MET, slow_10ns=VIOLATED, case="flow_reports_clean"))
    out = capsys.readouterr().out
    assert status == 0
    assert "violations = 0" in out
    assert "setup_slack_10ns_slow_ns = 12.3400" in out


@pytest.mark.parametrize("missing", ["slow", "fast", "slow_10ns", "fast_10ns"])
def test_command_fails_on_a_missing_log(tmp_path, capsys, missing):
    status = main(arguments(tmp_path, **{missing: None}))
    out = capsys.readouterr().out
    assert status == 1
    assert "slack_slow_ns" not in out and "violations =" not in out


def test_command_fails_on_a_garbled_fast_clock_log(tmp_path, capsys):
    garbled = FAST_CLOCK.replace("worst slack max 6.4123", "worst slack max 6.41.23")
    status = main(arguments(tmp_path, fast_10ns=garbled))
    assert status == 1
    assert "setup_slack_10ns" not in capsys.readouterr().out


def test_command_fails_without_the_design_size(tmp_path, capsys):
    case = copy_case(tmp_path, "flow_reports_clean")
    path = case / "logs/6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__design__instance__area"]
    path.write_text(json.dumps(metrics))
    command = arguments(tmp_path, fast=MET, case="flow_reports_clean")
    command[command.index("--logs") + 1] = str(case / "logs")
    assert main(command) == 1
    assert "cells =" not in capsys.readouterr().out

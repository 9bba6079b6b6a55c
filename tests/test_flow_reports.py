# Flow report parser tests

import json
import shutil
from pathlib import Path

import pytest

from readout import ReadoutError
from readout.flow_reports import flow_violations, main, timing, worst_slack

# The flow_* cases are written by hand in the formats of OpenSTA 3.1.0 and of the flow's metrics
CASES = Path(__file__).parent / "cases"
MET = (CASES / "flow_timing_met/timing.log").read_text()
VIOLATED = (CASES / "flow_timing_violated/timing.log").read_text()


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


def test_command_prints_figures(capsys):
    status = main(["--slow", str(CASES / "flow_timing_met/timing.log"),
                   "--fast", str(CASES / "flow_timing_violated/timing.log"),
                   "--reports", str(CASES / "flow_reports_drc/reports"),
                   "--logs", str(CASES / "flow_reports_drc/logs")])
    out = capsys.readouterr().out
    assert status == 0
    assert "slack_slow_ns = 0.2928" in out
    assert "slack_fast_ns = -0.0512" in out
    assert "violations = 15" in out


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    status = main(["--slow", str(tmp_path / "none.log"),
                   "--fast", str(CASES / "flow_timing_met/timing.log"),
                   "--reports", str(CASES / "flow_reports_clean/reports"),
                   "--logs", str(CASES / "flow_reports_clean/logs")])
    assert status == 1
    assert "slack_slow_ns" not in capsys.readouterr().out

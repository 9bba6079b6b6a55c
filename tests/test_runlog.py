# ngspice log parser tests

import pytest

from readout.runlog import RunLog, RunLogError, read_values

LOG = """
Note: No compatibility mode selected!

Circuit: frame bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 2049
cds_mv              =  1.742100e+02
x = 1.742100e+02
echoed_mv = 174.21
upper_mv = 1.7421E+02
tdiff               =  1.000000e-06 targ=  2.000000e-06 trig=  1.000000e-06
gain_db = 9.1e+01,0.000000e+00
phase = 1.0e+00,2.0e-01
tran1.vlast = -3.5e-01
Note: Simulation executed from .control section
"""


def test_meas_print_and_echo_lines_are_read():
    log = RunLog(LOG)
    assert log.value("cds_mv") == 174.21
    assert log.value("x") == 174.21
    assert log.value("echoed_mv") == 174.21
    assert log.value("upper_mv") == 174.21


def test_first_number_after_equals_is_the_value():
    assert RunLog(LOG).value("tdiff") == 1e-6


def test_zero_imaginary_part_is_accepted_and_nonzero_is_rejected():
    log = RunLog(LOG)
    assert log.value("gain_db") == 91.0
    with pytest.raises(RunLogError, match="phase is invalid"):
        log.value("phase")


def test_plot_prefix_is_dropped():
    assert RunLog(LOG).value("vlast") == -0.35


def test_names_are_lower_case_and_lookup_ignores_case():
    log = RunLog("CDS_MV = 12.5\n")
    assert log.names() == ["cds_mv"]
    assert log.value("Cds_Mv") == 12.5


def test_prose_lines_with_equals_are_not_values():
    assert "temp" not in RunLog(LOG).names()
    assert "doing" not in RunLog(LOG).names()


@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0)])
def test_last_value_wins_in_either_order(first, last):
    assert RunLog(f"a = {first}\nb = 0\na = {last}\n").value("a") == last


def test_absent_name_raises():
    with pytest.raises(RunLogError, match="ts_us is missing"):
        RunLog(LOG).value("ts_us")


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "1.2.3", "12mV", ""])
def test_value_that_is_not_a_number_raises(value):
    with pytest.raises(RunLogError, match="cds_mv is invalid"):
        RunLog(f"cds_mv = {value}\n").value("cds_mv")


@pytest.mark.parametrize("failure", [
    " meas tran cds_mv find v(outs) when v(ss)=0.6 fall=1 failed!",
    "Error: measure  cds_mv  when(WHEN) : out of interval",
    ".measure tran cds_mv trig v(a) val=1 rise=1 targ v(b) val=1 rise=1 failed!",
])
def test_failed_measure_makes_name_invalid(failure):
    with pytest.raises(RunLogError, match="cds_mv is invalid .*measure failed"):
        RunLog(failure + "\n").value("cds_mv")


@pytest.mark.parametrize("text", [
    "meas tran cds_mv find v(outs) at=1u failed!\ncds_mv = 1.0\n",
    "cds_mv = 1.0\nmeas tran cds_mv find v(outs) at=1u failed!\n",
])
def test_failed_measure_voids_name_before_or_after_a_value(text):
    with pytest.raises(RunLogError, match="cds_mv is invalid"):
        RunLog(text).value("cds_mv")


def test_failed_measure_leaves_other_names_valid():
    log = RunLog("meas tran other find v(a) at=1u failed!\ncds_mv = 1.0\n")
    assert log.value("cds_mv") == 1.0


def test_read_values_returns_requested_names(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert read_values(tmp_path / "run.log", ["CDS_MV", "tdiff"]) == {"cds_mv": 174.21, "tdiff": 1e-6}


def test_read_values_raises_for_one_absent_name(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(RunLogError, match="ts_us is missing"):
        read_values(tmp_path / "run.log", ["cds_mv", "ts_us"])


def test_missing_log_file_raises(tmp_path):
    with pytest.raises(RunLogError, match="cannot read .*run.log"):
        RunLog.read(tmp_path / "run.log")

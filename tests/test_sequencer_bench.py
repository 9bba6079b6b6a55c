# Sequencer bench runner tests

from pathlib import Path

import pytest

from readout import ReadoutError
from readout.sequencer_bench import BENCHES, main, read_count, run_bench

# The sequencer_* cases are written by hand in the form of the testbench's output
CASES = Path(__file__).parent / "cases"
PASS = (CASES / "sequencer_pass/tb_sequencer.log").read_text()
FAILURES = (CASES / "sequencer_failures/tb_sequencer.log").read_text()


def test_passing_bench_reads_zero():
    assert read_count(PASS, "failures", "FAIL", "pass") == 0


def test_failures_are_counted():
    assert read_count(FAILURES, "failures", "FAIL", "failures") == 3


@pytest.mark.parametrize("edit, message", [
    (("failures = 3\n", ""), "did not finish"),
    (("failures = 3", "failures = three"), "not a count"),
    (("failures = 3", "failures = -3"), "not a count"),
    (("failures = 3", "failures = 2"), "3 lines begin with FAIL"),
    (("failures = 3\n", "failures = 3\nfailures = 3\n"), "printed 2 times"),
])
def test_missing_or_garbled_figure_fails(edit, message):
    text = FAILURES.replace(*edit)
    assert text != FAILURES
    with pytest.raises(ReadoutError, match=message):
        read_count(text, "failures", "FAIL", "case")


def test_reset_test_runs_clean(tmp_path):
    name, top, files, figure, marker = BENCHES[1]
    assert run_bench(tmp_path, name, top, files, figure, marker) == 0


def test_missing_model_fails(tmp_path):
    name, top, files, figure, marker = BENCHES[0]
    with pytest.raises(ReadoutError, match="missing"):
        run_bench(tmp_path, name, top, files, figure, marker, model=tmp_path / "none.sv")


def test_compile_error_fails(tmp_path):
    model = tmp_path / "broken.sv"
    model.write_text("module channel_model (input logic rst\n")
    name, top, files, figure, marker = BENCHES[0]
    with pytest.raises(ReadoutError, match="iverilog exited"):
        run_bench(tmp_path, name, top, files, figure, marker, model=model)


def test_command_exits_non_zero_without_figures(tmp_path, capsys):
    status = main(["--work", str(tmp_path), "--model", str(tmp_path / "none.sv")])
    assert status == 1
    assert "failures =" not in capsys.readouterr().out

# Sequencer bench runner tests

from pathlib import Path

import pytest

from readout import ReadoutError
from readout.sequencer_bench import BENCHES, main, read_count, run_bench

# The sequencer_* cases are written by hand in the form of the testbench's output
CASES = Path(__file__).parent / "cases"
SEQUENCER = Path(__file__).resolve().parents[1] / "rtl/sequencer.sv"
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


def edited_sequencer(tmp_path, old, new):
    """A copy of the sequencer with one edit, which must apply."""
    text = SEQUENCER.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


def run_testbench(tmp_path, sequencer=None):
    name, top, files, figure, marker = BENCHES[0]
    count = run_bench(tmp_path, name, top, files, figure, marker, sequencer=sequencer)
    return count, (tmp_path / "tb_sequencer.log").read_text()


def test_testbench_passes_the_sequencer(tmp_path):
    count, log = run_testbench(tmp_path)
    assert count == 0
    assert "frames read: 31" in log


def test_testbench_catches_a_zero_count_that_is_not_raised_to_one(tmp_path):
    sequencer = edited_sequencer(tmp_path, "(n_int == 8'd0) ? 8'd1 : n_int", "n_int")
    count, log = run_testbench(tmp_path, sequencer)
    assert count > 0
    assert "frame 'n_int 0' (gain_low 0, n_int 0, n_settle 40): integrate lasted 4 cycles, not 1" in log


def test_testbench_catches_a_missing_synchroniser(tmp_path):
    sequencer = edited_sequencer(tmp_path, "assign core_rst_n = reset_sync[1];", "assign core_rst_n = rst_n;")
    count, log = run_testbench(tmp_path, sequencer)
    assert count > 0
    assert "frame 'first after reset' (gain_low 0, n_int 20, n_settle 40): reset lasted 4 cycles, not 6" in log


def test_testbench_catches_a_synchroniser_of_three_flops(tmp_path):
    sequencer = edited_sequencer(tmp_path, "assign core_rst_n = reset_sync[1];",
                                 "logic third;\n    always_ff @(posedge clk or negedge rst_n) "
                                 "third <= !rst_n ? 1'b0 : reset_sync[1];\n    assign core_rst_n = third;")
    count, log = run_testbench(tmp_path, sequencer)
    assert count > 0
    assert "reset lasted 7 cycles, not 6" in log



@pytest.mark.parametrize("old, new, message", [
    ("assign tr   = window && window_late;", "assign tr   = window;",
     "tr closed 0.0 ns after az opened, under 50 ns"),
    ("assign az   = !window && !window_late;", "assign az   = !window;",
     "az closed 0.0 ns after tr opened, under 50 ns"),
    ("assign int_ = window && window_late;", "assign int_ = !window;",
     "int is closed while az is closed"),
    ("assign int_ = window && window_late;", "assign int_ = window_late;",
     "az closed 0.0 ns after int opened, under 50 ns"),
    ("assign cap  = !window_late;", "assign cap  = !window;",
     "cap opened 0.0 ns after az opened, under 50 ns"),
])
def test_testbench_catches_a_short_dead_time(tmp_path, old, new, message):
    count, log = run_testbench(tmp_path, edited_sequencer(tmp_path, old, new))
    assert count > 0
    assert message in log

def test_reset_test_counts_a_late_window_without_reset(tmp_path):
    sequencer = edited_sequencer(tmp_path, "        if (!core_rst_n)\n            window_late <= 1'b0;\n        else\n"
                                 "            window_late <= window;", "        window_late <= window;")
    name, top, files, figure, marker = BENCHES[1]
    assert run_bench(tmp_path, name, top, files, figure, marker, sequencer=sequencer) == 2
    log = (tmp_path / "tb_reset.log").read_text()
    assert "rst_n asserted, clock stopped: az is x" in log
    assert "rst_n asserted, clock stopped: cap is x" in log

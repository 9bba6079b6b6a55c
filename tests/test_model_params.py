# Model parameter extraction, model bench and channel model tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from readout import ReadoutError
from readout import model_bench, model_params
from readout.runlog import RunLogError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHANNEL = """* channel
Cjoin_in pd vss 1f
Cjoin_out out vss 1f
Cjoin_in_out pd out 0.005f
"""


def extract(case, tmp_path, temp_c=27.0, channel=CHANNEL):
    folder = CASES / case
    netlist = tmp_path / "channel.spice"
    netlist.write_text(channel)
    return model_params.read_block_runs(folder / "blocks.log", folder / "switches.log",
                                        folder / "ota_swing.txt", folder / "follower.txt", netlist, temp_c)


@pytest.fixture
def good(tmp_path):
    print("extracting the model_good case")
    return extract("model_good", tmp_path)


def test_capacitances_have_their_known_values(good):
    assert good["cfb"] == pytest.approx(2.035e-15, rel=1e-9)
    assert good["cf"] == pytest.approx(24.035e-15, rel=1e-9)
    assert good["cin_high"] == pytest.approx(175e-15, rel=1e-9)
    assert good["cin_low"] == pytest.approx(155e-15, rel=1e-9)
    assert good["cout_high"] == pytest.approx(57e-15, rel=1e-9)
    assert good["cout_low"] == pytest.approx(297e-15, rel=1e-9)
    assert good["cds_tracking"] == pytest.approx(1030e-15, rel=1e-9)
    assert good["cr"] == pytest.approx(115e-15, rel=1e-9)


def test_ota_and_loop_have_their_known_values(good):
    assert good["gm"] == pytest.approx(120e-6, rel=1e-9)
    assert good["a0"] == pytest.approx(40000, rel=1e-9)
    tracking, held, beta = model_params.loop_time_constants(good)
    assert beta == pytest.approx(2.035 / (1300 + 175 + 2.035), rel=1e-9)
    assert tracking == pytest.approx(1087e-15 / (beta * 120e-6), rel=1e-9)
    assert held == pytest.approx(972e-15 / (beta * 120e-6), rel=1e-9)


def test_pedestals_keep_their_signs(good):
    assert good["reset_pedestal"] == pytest.approx(-0.2e-3 * 1.346e-12 / 24.035e-15, rel=1e-6)
    assert good["gain_pedestal"] == pytest.approx(-6.0e-3, rel=1e-6)
    assert good["sr_pedestal"] == pytest.approx(2.0e-3, rel=1e-6)
    assert good["sr_pedestal_slope"] == pytest.approx(-7.5e-3, rel=1e-6)
    assert good["ss_pedestal"] == pytest.approx(0.5e-3, rel=1e-6)
    assert good["ss_pedestal_slope"] == pytest.approx(-2.5e-3, rel=1e-6)
    assert good["hr_max"] == 1.65 and good["hs_max"] == 2.48


def test_window_and_follower_have_their_known_values(good):
    assert good["window_low"] == pytest.approx(0.505, abs=0.006)
    assert good["window_high"] == pytest.approx(2.495, abs=0.006)
    assert good["follower_gain"] == pytest.approx(0.95, rel=1e-6)
    assert good["follower_offset"] == pytest.approx(0.6, abs=1e-6)
    assert good["follower_max"] == pytest.approx(3.1, abs=1e-9)


def test_dark_current_doubles_every_seven_degrees():
    assert model_params.dark_current(70) == pytest.approx(100e-15)
    assert model_params.dark_current(63) == pytest.approx(50e-15)
    assert model_params.dark_current(77) == pytest.approx(200e-15)


def test_a_doubled_transfer_capacitance_doubles_cfb():
    print("comparing Cfb from a transfer of 2 fF and of 4 fF")
    base = dict(tn_transfer_ff=2.0, ota_in_out_ff=0.0)
    joins = {"cjoin_in": 0.0, "cjoin_out": 0.0, "cjoin_in_out": 0.0}
    folder = CASES / "model_good"
    good = model_params.RunLog.read(folder / "blocks.log").values(model_params.BLOCK_NAMES)
    switches = model_params.RunLog.read(folder / "switches.log").values(model_params.SWITCH_NAMES)
    swing = model_params.read_columns(folder / "ota_swing.txt", 4)
    follower = model_params.read_columns(folder / "follower.txt", 2)
    single = model_params.parameters(good | base, switches, swing, follower, joins, 27)
    double = model_params.parameters(good | base | {"tn_transfer_ff": 4.0}, switches, swing, follower, joins, 27)
    assert double["cfb"] == pytest.approx(2 * single["cfb"], rel=1e-9)


def test_the_window_edges_come_out_in_order_from_a_reversed_sweep():
    rows = model_params.read_columns(CASES / "model_good" / "ota_swing.txt", 4)
    assert model_params.output_window(rows[::-1]) == model_params.output_window(rows)


def test_a_negative_capacitance_fails(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="must be positive|not below"):
        extract("model_negative_cap", tmp_path)


def test_a_failed_measure_fails(tmp_path):
    with pytest.raises(RunLogError, match="sr_high_v is invalid"):
        extract("model_failed_measure", tmp_path)


def test_a_garbled_sweep_fails(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="not a row of numbers"):
        extract("model_garbled", tmp_path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="cannot read"):
        model_params.read_columns(tmp_path / "follower.txt", 2)


def test_a_channel_without_its_join_estimates_fails(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="cjoin_in_out"):
        extract("model_good", tmp_path, channel=CHANNEL.replace("Cjoin_in_out", "* Cjoin_in_out"))


def test_a_follower_without_gain_fails():
    rows = [[0.8 + 0.01 * k, 1.5] for k in range(100)]
    with pytest.raises(model_params.ModelParamError, match="follower gain"):
        model_params.follower_fit(rows)


def test_parameters_round_trip_and_a_garbled_file_fails(good, tmp_path):
    path = tmp_path / "params.txt"
    model_params.write_parameters(good, path)
    assert model_params.read_parameters(path) == pytest.approx(good, rel=1e-8)

    path.write_text(path.read_text().replace("cfb ", "cfb 1.0 "))
    with pytest.raises(model_params.ModelParamError, match="not a parameter and a value"):
        model_params.read_parameters(path)
    path.write_text("cfb 2e-15\n")
    with pytest.raises(model_params.ModelParamError, match="missing"):
        model_params.read_parameters(path)


def test_error_pct_is_a_magnitude_either_way():
    assert model_bench.error_pct(210.0, 200.0) == pytest.approx(5.0)
    assert model_bench.error_pct(190.0, 200.0) == pytest.approx(5.0)
    assert model_bench.error_pct(200.0, 190.0) == pytest.approx(100 * 10 / 190)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(200.0, -190.0)


def test_a_tool_error_line_or_exit_fails(tmp_path):
    print("running a tool that prints an ngspice error, then one that exits 1")
    with pytest.raises(model_bench.BenchError, match="line 2"):
        model_bench.run([sys.executable, "-c", "print('ok'); print('Error: no such vector v(x)')"],
                        tmp_path / "a.log", tmp_path)
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.run([sys.executable, "-c", "raise SystemExit(1)"], tmp_path / "b.log", tmp_path)
    with pytest.raises(model_bench.BenchError, match="line 1"):
        model_bench.run([sys.executable, "-c", "print('VVP ERROR: operand width mismatch')"],
                        tmp_path / "c.log", tmp_path)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.main()


# Channel model in Icarus: an ideal channel, then each term on its own

IDEAL = {
    "cfb": 2e-15, "cf": 20e-15, "a0": 1e12, "gm": 1.0, "idark": 0.0, "reset_pedestal": 0.0,
    "gain_pedestal": 0.0, "sr_pedestal": 0.0, "sr_pedestal_slope": 0.0, "ss_pedestal": 0.0,
    "ss_pedestal_slope": 0.0, "follower_gain": 1.0, "follower_offset": 0.0, "follower_max": 3.3,
    "window_low": 0.1, "window_high": 3.0, "hr_max": 3.0, "hs_max": 3.0,
}


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the channel model can't be tested")
    out = tmp_path_factory.mktemp("model") / "tb_frame.vvp"
    print("compiling the channel model")
    model_bench.compile_model(out, out.parent)
    return out


def model_mv(vvp, tmp_path, changes=(), settings=()):
    good = extract("model_good", tmp_path)
    params = good | IDEAL | dict(changes)
    path = tmp_path / "params.txt"
    model_params.write_parameters(params, path)
    return model_bench.model_frame(vvp, path, tmp_path, "model.log", list(settings))


def test_an_ideal_channel_gives_charge_over_cfb(model_vvp, tmp_path):
    assert model_mv(model_vvp, tmp_path) == pytest.approx(200.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"cfb": 4e-15}) == pytest.approx(100.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, settings=["+gain_low=1", "+iph_pa=200"]) == pytest.approx(200.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, settings=["+n_int=40"]) == pytest.approx(400.0, abs=0.1)


def test_loop_gain_and_follower_scale_the_output(model_vvp, tmp_path):
    # A0*beta is 40 here: cfb / (cpd + cin_high + cfb) with the good case's 175 fF
    beta = 2e-15 / (1.3e-12 + 175e-15 + 2e-15)
    assert model_mv(model_vvp, tmp_path, {"a0": 40 / beta}) == pytest.approx(200.0 / 1.025, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"follower_gain": 0.9}) == pytest.approx(180.0, abs=0.05)


def test_pedestals_enter_with_their_signs(model_vvp, tmp_path):
    assert model_mv(model_vvp, tmp_path, {"sr_pedestal": 2e-3}) == pytest.approx(198.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"ss_pedestal": 2e-3}) == pytest.approx(202.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"reset_pedestal": 50e-3, "gain_pedestal": -30e-3}) \
        == pytest.approx(200.0, abs=0.05)


def test_the_lag_and_the_sr_step_add_to_the_output(model_vvp, tmp_path):
    # gm for tau = 8 us with both samples tracking
    good = extract("model_good", tmp_path)
    beta = 2e-15 / (1.3e-12 + good["cin_high"] + 2e-15)
    tracking = good["cout_high"] + good["cds_tracking"]
    gm = tracking / (beta * 8e-6)
    lagging = model_mv(model_vvp, tmp_path, {"gm": gm})
    without_sr_step = model_mv(model_vvp, tmp_path, {"gm": gm, "cr": 1e-18})
    assert lagging > without_sr_step
    assert 100 * (lagging / 200 - 1) == pytest.approx(2.8, abs=1.0)
    assert without_sr_step < 200.0


def test_the_clamp_keeps_an_overload_above_full_scale(model_vvp, tmp_path):
    clamped = model_mv(model_vvp, tmp_path, {"hr_max": 1.5, "hs_max": 2.4, "window_high": 2.6},
                       ["+iph_pa=200"])
    assert clamped == pytest.approx(900.0, abs=0.5)


def test_a_garbled_parameter_file_stops_the_model(model_vvp, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("cfb 2e-15\nnokit 1\n")
    with pytest.raises(ReadoutError):
        model_bench.model_frame(model_vvp, path, tmp_path, "bad.log")


def test_a_corner_record_without_its_bench_run_fails(tmp_path):
    from readout import model_records
    with pytest.raises(ReadoutError):
        model_records.corners(tmp_path / "tb_frame.vvp", tmp_path / "bench", tmp_path, tmp_path / "corners.csv")

# Model parameter extraction, model bench and channel model tests

import math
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
    return model_params.read_block_runs([folder / "blocks.log", folder / "switches.log"],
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
    tracking, held, beta = model_params.loop_time_constants(good)
    assert beta == pytest.approx(2.035 / (1300 + 175 + 2.035), rel=1e-9)
    assert tracking == pytest.approx(1087e-15 / (beta * 120e-6), rel=1e-9)
    assert held == pytest.approx(972e-15 / (beta * 120e-6), rel=1e-9)


def test_pedestals_keep_their_signs(good):
    assert good["reset_pedestal"] == pytest.approx(-0.2e-3 * 1.346e-12 / 24.035e-15, rel=1e-6)
    assert good["gain_pedestal"] == pytest.approx(-6.0e-3, rel=1e-6)
    assert good["hr_max"] == 1.65 and good["hs_max"] == 2.48


def test_pedestal_tables_have_their_known_values(good):
    sr = model_params.table(good, "sr_level", "sr_pedestal", 5)
    ss = model_params.table(good, "ss_level", "ss_pedestal", 5)
    assert sr[0] == pytest.approx([0.85, 0.95, 1.1, 1.3, 1.6], abs=1e-9)
    assert sr[1] == pytest.approx([3.6e-3, 2.1e-3, 0.7e-3, 0.0, -0.2e-3], abs=1e-9)
    assert ss[0] == pytest.approx([0.845, 0.945, 1.095, 1.295, 1.595], abs=1e-9)
    assert ss[1] == pytest.approx([0.3e-3, 0.2e-3, 0.0, -0.1e-3, -0.25e-3], abs=1e-9)


def test_pedestal_probes_in_either_order_give_one_table(good, tmp_path):
    print("extracting the probes in falling order")
    reversed_probes = extract("model_pedestals_reversed", tmp_path)
    assert reversed_probes == pytest.approx(good, rel=1e-12)


def test_two_probes_at_one_level_fail(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="distinct levels"):
        extract("model_pedestals_one_level", tmp_path)


def test_the_sr_kick_is_the_step_less_the_drift(good):
    # step -5.6 mV across the edge, drift +0.2 mV over the same 40 ns before it
    assert good["sr_kick"] == pytest.approx(-5.8e-3, rel=1e-6)
    rising = {"kick_early_v": 0.886, "kick_before_v": 0.8858, "kick_after_v": 0.8804}
    assert model_params.sr_kick(rising) == pytest.approx(-5.2e-3, rel=1e-6)


def test_interpolation_is_linear_and_held_at_the_ends():
    levels, values = [0.8, 1.0, 1.4], [4.0, 2.0, 0.0]
    assert model_params.interpolate(levels, values, 0.9) == pytest.approx(3.0)
    assert model_params.interpolate(levels, values, 1.1) == pytest.approx(1.5)
    assert model_params.interpolate(levels, values, 1.0) == pytest.approx(2.0)
    assert model_params.interpolate(levels, values, 0.5) == 4.0
    assert model_params.interpolate(levels, values, 2.0) == 0.0
    with pytest.raises(model_params.ModelParamError, match="do not rise"):
        model_params.interpolate(levels[::-1], values[::-1], 0.9)
    with pytest.raises(model_params.ModelParamError, match="at least two"):
        model_params.interpolate([1.0], [2.0], 0.9)


def test_the_a0_table_follows_the_gain_at_each_level(good):
    levels, gains = model_params.table(good, "a0_level", "a0", len(model_params.A0_LEVELS))
    assert levels == pytest.approx([0.8 + 0.1 * k for k in range(15)], abs=1e-9)
    for level, gain in zip(levels, gains):
        assert gain == pytest.approx(30000 + 20000 * (level - 0.8), rel=1e-3), level
    assert model_params.a0_at(good, 1.25) == pytest.approx(39000, rel=1e-3)
    assert model_params.a0_at(good, 0.3) == pytest.approx(30000, rel=1e-3)


def test_the_a0_table_of_a_reversed_sweep_is_the_same():
    rows = model_params.read_columns(CASES / "model_good" / "ota_swing.txt", 4)
    levels, gains = model_params.a0_table(rows)
    assert model_params.a0_table(rows[::-1])[1] == pytest.approx(gains, rel=1e-12)


def test_an_a0_level_outside_the_sweep_fails():
    rows = model_params.read_columns(CASES / "model_good" / "ota_swing.txt", 4)
    with pytest.raises(model_params.ModelParamError, match="within"):
        model_params.a0_table(rows, levels=(1.0, 3.5))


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
    with pytest.raises(RunLogError, match="sr_held_4_v is invalid"):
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
    text = path.read_text()

    path.write_text(text.replace("cfb ", "cfb 1.0 "))
    with pytest.raises(model_params.ModelParamError, match="not a parameter and a value"):
        model_params.read_parameters(path)
    path.write_text(text.replace("a0_7 ", "a0_7 4x"))
    with pytest.raises(model_params.ModelParamError, match="not a number"):
        model_params.read_parameters(path)
    path.write_text(text + "nokit 1\n")
    with pytest.raises(model_params.ModelParamError, match="not a parameter and a value"):
        model_params.read_parameters(path)
    path.write_text(text + "cfb 2e-15\n")
    with pytest.raises(model_params.ModelParamError, match="given twice"):
        model_params.read_parameters(path)
    path.write_text(text.replace("sr_level_3 ", "sr_level_3 nan #"))
    with pytest.raises(model_params.ModelParamError, match="not a parameter|not finite"):
        model_params.read_parameters(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("ss_pedestal_5 ")))
    with pytest.raises(model_params.ModelParamError, match="ss_pedestal_5 is missing"):
        model_params.read_parameters(path)


def test_table_levels_out_of_order_fail(good, tmp_path):
    swapped = good | {"a0_level_3": good["a0_level_4"], "a0_level_4": good["a0_level_3"]}
    with pytest.raises(model_params.ModelParamError, match="a0_level_1 to a0_level_15 do not rise"):
        model_params.write_parameters(swapped, tmp_path / "params.txt")


def test_an_unknown_parameter_is_not_written(good, tmp_path):
    with pytest.raises(model_params.ModelParamError, match="unknown parameters a0$"):
        model_params.write_parameters(good | {"a0": 40000.0}, tmp_path / "params.txt")


def test_error_pct_keeps_its_sign():
    assert model_bench.error_pct(210.0, 200.0) == pytest.approx(5.0)
    assert model_bench.error_pct(190.0, 200.0) == pytest.approx(-5.0)
    assert model_bench.error_pct(200.0, 190.0) == pytest.approx(100 * 10 / 190)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(200.0, -190.0)


def test_figures_print_the_signed_error_beside_its_magnitude(capsys):
    model_bench.print_figures("low_light_", 47.0, 50.0)
    model_bench.print_figures("", -2.5, -3.2, dark=True)
    printed = capsys.readouterr().out
    assert "low_light_error_signed_pct = -6.0000" in printed
    assert "low_light_error_pct = 6.0000" in printed
    assert "error_signed_mv = +0.7000" in printed
    assert "\nerror_mv = 0.7000" in printed


def test_the_analysis_temperature_must_be_the_bench_s():
    log = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    model_bench.check_temperature(log, "a.log", 70.0)
    with pytest.raises(model_bench.BenchError, match="ran at 70 C, not at the bench's 27 C"):
        model_bench.check_temperature(log, "a.log", 27.0)
    with pytest.raises(model_bench.BenchError, match="0 analysis temperatures"):
        model_bench.check_temperature("no analysis\n", "a.log", 27.0)
    with pytest.raises(model_bench.BenchError, match="2 analysis temperatures"):
        model_bench.check_temperature(log + log.replace("70.0", "27.0"), "a.log", 70.0)


def test_the_transient_leaves_its_margin_after_the_read():
    # first frame from 2.5 us, 49 fixed cycles and n_int, read 2 us into valid, 7.5 us spare
    assert model_bench.stop_time_us(20) == pytest.approx(81.0)
    assert model_bench.stop_time_us(40) == pytest.approx(101.0)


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
        model_bench.main([])


# Channel model in Icarus: an ideal channel, then each term on its own

IDEAL = {
    "cfb": 2e-15, "cf": 20e-15, "gm": 1.0, "idark": 0.0, "reset_pedestal": 0.0, "gain_pedestal": 0.0,
    "sr_kick": 0.0, "follower_gain": 1.0, "follower_offset": 0.0, "follower_max": 3.3,
    "window_low": 0.1, "window_high": 3.0, "hr_max": 3.0, "hs_max": 3.0,
} | {f"sr_pedestal_{k}": 0.0 for k in range(1, 6)} | {f"ss_pedestal_{k}": 0.0 for k in range(1, 6)} \
  | {f"a0_{k}": 1e12 for k in range(1, 16)}

# Pedestal table levels of the ideal channel's tests
LEVELS = {f"{switch}_level_{k}": level for switch in ("sr", "ss")
          for k, level in enumerate((0.8, 1.0, 1.2, 1.4, 1.6), start=1)}

# The good case's beta with Cfb = 2 fF: cfb / (cpd + cin_high + cfb)
BETA = 2e-15 / (1.3e-12 + 175e-15 + 2e-15)


def a0_steps(low, high, above, boundary=1.35):
    """An A0 table of low below the boundary and high above it (above=True), or the other way round."""
    return {f"a0_{k}": (high if (0.8 + 0.1 * (k - 1) > boundary) == above else low) for k in range(1, 16)}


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
    params = good | IDEAL | LEVELS | dict(changes)
    path = tmp_path / "params.txt"
    model_params.write_parameters(params, path)
    return model_bench.model_frame(vvp, path, tmp_path, "model.log", list(settings))


def test_an_ideal_channel_gives_charge_over_cfb(model_vvp, tmp_path):
    assert model_mv(model_vvp, tmp_path) == pytest.approx(200.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"cfb": 4e-15}) == pytest.approx(100.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, settings=["+gain_low=1", "+iph_pa=200"]) == pytest.approx(200.0, abs=0.05)
    assert model_mv(model_vvp, tmp_path, settings=["+n_int=40"]) == pytest.approx(400.0, abs=0.1)


def test_loop_gain_and_follower_scale_the_output(model_vvp, tmp_path):
    # A0*beta of 40 everywhere
    flat = {f"a0_{k}": 40 / BETA for k in range(1, 16)}
    assert model_mv(model_vvp, tmp_path, flat) == pytest.approx(200.0 / 1.025, abs=0.05)
    assert model_mv(model_vvp, tmp_path, {"follower_gain": 0.9}) == pytest.approx(180.0, abs=0.05)


def test_a0_is_taken_at_the_output_level(model_vvp, tmp_path):
    # At 20 pA the ideal channel holds hr at 1.305 V (5 mV of low-gain release, then 0.40 V of
    # settle) and hs at 1.505 V. With A0*beta 40 from 1.4 V up, the ramp loses 2.5% over its last
    # 105 mV only; with it at and below 1.2 V, the settle is slower but the CDS does not move.
    print("A0 low above 1.35 V, then below 1.25 V")
    high_side = model_mv(model_vvp, tmp_path, a0_steps(1e12, 40 / BETA, above=True))
    low_side = model_mv(model_vvp, tmp_path, a0_steps(1e12, 40 / BETA, above=False, boundary=1.25))
    assert high_side == pytest.approx(95.0 + 105.0 / 1.025, abs=0.1)
    assert low_side == pytest.approx(200.0, abs=0.02)


def test_pedestals_are_interpolated_at_the_held_level(model_vvp, tmp_path):
    # dark: both samples at 0.9 V, halfway between the 0.8 and 1.0 V points
    sr = {"sr_pedestal_1": 4e-3, "sr_pedestal_2": 2e-3}
    assert model_mv(model_vvp, tmp_path, sr, ["+iph_pa=0"]) == pytest.approx(-3.0, abs=0.01)
    ss = {"ss_pedestal_1": 4e-3, "ss_pedestal_2": 2e-3}
    assert model_mv(model_vvp, tmp_path, ss, ["+iph_pa=0"]) == pytest.approx(3.0, abs=0.01)

    # 20 pA: hr at 1.305 V and hs at 1.505 V (5 mV of low-gain release first) take their own
    # segments, whichever order the values come in
    points = {"sr_pedestal_3": 1e-3, "sr_pedestal_4": 3e-3, "ss_pedestal_3": 5e-3, "ss_pedestal_4": 2e-3}
    assert model_mv(model_vvp, tmp_path, points) == pytest.approx(200.0 + 0.95 - 2.05, abs=0.02)
    swapped = {"sr_pedestal_3": 3e-3, "sr_pedestal_4": 1e-3, "ss_pedestal_3": 2e-3, "ss_pedestal_4": 5e-3}
    assert model_mv(model_vvp, tmp_path, swapped) == pytest.approx(200.0 + 2.375 - 1.95, abs=0.02)


def test_pedestals_enter_with_their_signs(model_vvp, tmp_path):
    flat = {f"{switch}_pedestal_{k}": 2e-3 for switch in ("sr",) for k in range(1, 6)}
    assert model_mv(model_vvp, tmp_path, flat) == pytest.approx(198.0, abs=0.05)
    flat = {f"ss_pedestal_{k}": 2e-3 for k in range(1, 6)}
    assert model_mv(model_vvp, tmp_path, flat) == pytest.approx(202.0, abs=0.05)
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

    # The 10 mV/us ramp lags by 10 mV/us x tau, nearly settled over the 40 us settle, and sr takes
    # the lag down towards that of tau_held over the 20 us integration
    tau_held = (tracking - good["cr"]) / (beta * gm)
    lag_sr = 10.0 * 8.0 * (1 - math.exp(-40 / 8.0))
    lag_ss = 10.0 * tau_held * 1e6 + (lag_sr - 10.0 * tau_held * 1e6) * math.exp(-20e-6 / tau_held)
    assert lagging == pytest.approx(200.0 + lag_sr - lag_ss, abs=0.3)
    assert without_sr_step < 200.0


def test_the_clamp_keeps_an_overload_above_full_scale(model_vvp, tmp_path):
    clamped = model_mv(model_vvp, tmp_path, {"hr_max": 1.5, "hs_max": 2.4, "window_high": 2.6},
                       ["+iph_pa=200"])
    assert clamped == pytest.approx(900.0, abs=0.5)


def test_the_sr_kick_decays_with_the_loop(model_vvp, tmp_path):
    # gm for tau = 8 us with both samples tracking; the kick falls by exp(-20 us/tau) with sr open
    good = extract("model_good", tmp_path)
    tracking = good["cout_high"] + good["cds_tracking"]
    gm = tracking / (BETA * 8e-6)
    tau_held = (tracking - good["cr"]) / (BETA * gm)
    print(f"kicking a loop of {tau_held * 1e6:.2f} us with sr open")
    quiet = model_mv(model_vvp, tmp_path, {"gm": gm})
    kicked = model_mv(model_vvp, tmp_path, {"gm": gm, "sr_kick": -5e-3})
    assert kicked - quiet == pytest.approx(-5.0 * math.exp(-20e-6 / tau_held), rel=0.02)
    lifted = model_mv(model_vvp, tmp_path, {"gm": gm, "sr_kick": 5e-3})
    assert lifted - quiet == pytest.approx(5.0 * math.exp(-20e-6 / tau_held), rel=0.02)


def test_the_sr_kick_misses_the_held_reset_sample(model_vvp, tmp_path):
    # an ideal loop takes the kick back at once, so only a kick that reached hr would show
    assert model_mv(model_vvp, tmp_path, {"sr_kick": -5e-3}) == pytest.approx(200.0, abs=0.05)


def test_a_garbled_parameter_file_stops_the_model(model_vvp, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("cfb 2e-15\nnokit 1\n")
    with pytest.raises(ReadoutError):
        model_bench.model_frame(model_vvp, path, tmp_path, "bad.log")


def good_file(tmp_path):
    good = extract("model_good", tmp_path)
    path = tmp_path / "params.txt"
    model_params.write_parameters(good | IDEAL | LEVELS, path)
    return path, path.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "nokit 1\n", "unknown parameter nokit"),
    (lambda text: text.replace("a0_15 ", "a0_15 1 "), "line 72 is not a name and a value"),
    (lambda text: text.replace("sr_kick 0", "sr_kick x0"), "is not a number"),
    (lambda text: text.replace("cfb 2", "cfb 2e999"), "is not a number"),
    (lambda text: text + "cfb 2e-15\n", "cfb is given twice"),
    (lambda text: text.replace("ss_pedestal_4 ", "ss_pedestal_x "), "no parameter ss_pedestal_4"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hs_max ")),
     "no parameter hs_max"),
    (lambda text: text.replace("sr_level_2 1.0", "sr_level_2 0.7"), "sr_level_1 to sr_level_5 do not rise"),
])
def test_the_model_stops_on_a_bad_parameter_file(model_vvp, tmp_path, change, message):
    path, text = good_file(tmp_path)
    path.write_text(change(text))
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.model_frame(model_vvp, path, tmp_path, "bad.log")
    assert message in (tmp_path / "bad.log").read_text()


def test_the_model_stops_without_a_parameter_file(model_vvp, tmp_path):
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.run(["vvp", "-n", model_vvp], tmp_path / "none.log", tmp_path, quiet=True)
    assert "no parameter file" in (tmp_path / "none.log").read_text()
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.model_frame(model_vvp, tmp_path / "absent.txt", tmp_path, "absent.log")
    assert "cannot open" in (tmp_path / "absent.log").read_text()


def test_a_corner_record_without_its_bench_run_fails(tmp_path):
    from readout import model_records
    with pytest.raises(ReadoutError):
        model_records.corners(tmp_path / "tb_frame.vvp", tmp_path / "bench", tmp_path, tmp_path / "corners.csv")


def test_a_corner_record_gives_the_signed_error(model_vvp, tmp_path):
    from readout import model_records
    run_dir = tmp_path / "bench.tt" / "spec" / "model" / "tt"
    run_dir.mkdir(parents=True)
    good = extract("model_good", tmp_path)
    model_params.write_parameters(good | IDEAL | LEVELS, run_dir / "model_params.txt")
    (run_dir / "frame.log").write_text("transistor_mv = 2.500000e+02\n")
    print("recording an ideal 200 mV model against 250 mV of transistors")
    model_records.corners(model_vvp, tmp_path / "bench", tmp_path, tmp_path / "corners.csv", names=("tt",))
    rows = (tmp_path / "corners.csv").read_text().splitlines()
    assert rows[0] == "corner,model_mv,transistor_mv,error_signed_pct"
    corner, model, transistors, signed = rows[1].split(",")
    assert (corner, float(transistors)) == ("tt", 250.0)
    assert float(model) == pytest.approx(200.0, abs=0.05)
    assert float(signed) == pytest.approx(-20.0, abs=0.02)

# Offset-storing model parameters and stage model tests

import math
import shutil

import pytest

from readout import model_bench, model_params
from readout.runlog import RunLogError

from test_model_params import CASES, CHANNEL, IDEAL

# values stated in tests/cases/model_cases.py
STAGE_GAIN = 0.98
CAP_MAX = 1.8
STAGE_LEVELS = [0.85, 0.95, 1.1, 1.3, 1.6]
STAGE_PEDESTALS = [0.4e-3, 0.3e-3, 0.2e-3, 0.1e-3, 0.0]


def extract(case, tmp_path, temp_c=27.0):
    folder = CASES / case
    netlist = tmp_path / "channel_os.spice"
    netlist.write_text(CHANNEL)
    logs = [folder / name for name in ("blocks.log", "switches.log", "cds_os.log")]
    return model_params.read_os_runs(logs, folder / "ota_swing.txt", netlist, temp_c)


@pytest.fixture
def good(tmp_path):
    print("extracting the model_os_good case")
    return extract("model_os_good", tmp_path)


def test_the_stage_has_its_known_gain_range_and_cap(good):
    _, stage = good
    assert stage["stage_gain"] == pytest.approx(STAGE_GAIN, rel=1e-9)
    assert stage["cap_max"] == pytest.approx(CAP_MAX, rel=1e-9)
    assert (stage["out_low"], stage["vcm"], stage["out_high"]) == (0.43, 2.2, 3.17)
    levels, pedestals = model_params.table(stage, "pedestal_level", "pedestal", 5)
    assert levels == pytest.approx(STAGE_LEVELS, abs=1e-12)
    assert pedestals == pytest.approx(STAGE_PEDESTALS, abs=1e-12)


def test_the_ctia_is_loaded_by_the_stage_alone_and_kicked_at_the_az_edge(good):
    ctia, _ = good
    assert ctia["cds_tracking"] == pytest.approx(1.4e-12, rel=1e-9)
    assert "cr" not in ctia and "hr_max" not in ctia and "sr_pedestal_1" not in ctia
    beta = 2.035 / (1300 + 175 + 2.035)
    tau = (57e-15 + 1.4e-12) / (beta * 120e-6)
    assert model_params.ctia_time_constant(ctia) == pytest.approx(tau, rel=1e-9)
    assert ctia["sr_kick"] == pytest.approx(-1e-3 * math.exp(2.5e-6 / tau), rel=1e-9)
    assert ctia["sr_kick"] < -1e-3


def test_the_ctia_part_equals_the_passive_channel_s(good, tmp_path):
    from test_model_params import extract as extract_passive
    passive = extract_passive("model_good", tmp_path)
    ctia, _ = good
    for name in model_params.CTIA_PARAMETER_NAMES:
        if name not in ("cds_tracking", "sr_kick"):
            assert ctia[name] == pytest.approx(passive[name], rel=1e-12), name


def test_stage_probes_in_either_order_give_one_table(good, tmp_path):
    assert extract("model_os_reversed", tmp_path) == (pytest.approx(good[0], rel=1e-12),
                                                      pytest.approx(good[1], rel=1e-12))


def test_a_failed_stage_measure_fails(tmp_path):
    with pytest.raises(RunLogError, match="capped_out_v is invalid"):
        extract("model_os_failed_measure", tmp_path)


def test_a_gain_probe_without_a_ramp_fails(tmp_path):
    with pytest.raises(model_params.ModelParamError, match="not a ramp"):
        extract("model_os_no_ramp", tmp_path)


def test_a_missing_stage_log_fails(tmp_path):
    folder = CASES / "model_os_good"
    netlist = tmp_path / "channel_os.spice"
    netlist.write_text(CHANNEL)
    with pytest.raises(model_params.ModelParamError, match="prints stage_load_ff"):
        model_params.read_os_runs([folder / "blocks.log", folder / "switches.log"], folder / "ota_swing.txt",
                                  netlist, 27.0)


def test_a_name_printed_by_two_logs_fails(tmp_path):
    folder = CASES / "model_os_good"
    shutil.copy(folder / "blocks.log", tmp_path / "again.log")
    with pytest.raises(model_params.ModelParamError, match="tn_in_ff is printed by"):
        model_params.read_logs([folder / "blocks.log", tmp_path / "again.log"], ("tn_in_ff",))


def test_parameter_files_round_trip_by_kind(good, tmp_path):
    ctia, stage = good
    model_params.write_parameters(ctia, tmp_path / "ctia.txt", kind="ctia")
    model_params.write_parameters(stage, tmp_path / "stage.txt", kind="stage")
    assert model_params.read_parameters(tmp_path / "ctia.txt", kind="ctia") == pytest.approx(ctia, rel=1e-8)
    assert model_params.read_parameters(tmp_path / "stage.txt", kind="stage") == pytest.approx(stage, rel=1e-8)

    # each file is refused as the other kind
    with pytest.raises(model_params.ModelParamError, match="missing"):
        model_params.read_parameters(tmp_path / "ctia.txt")
    with pytest.raises(model_params.ModelParamError, match="not a parameter"):
        model_params.read_parameters(tmp_path / "stage.txt", kind="ctia")


@pytest.mark.parametrize("change, message", [
    ({"stage_gain": -0.98}, "stage_gain"),
    ({"out_high": 2.1}, "does not hold vcm"),
    ({"cap_max": 0.8}, "capped reset level"),
    ({"pedestal_level_2": 0.8}, "pedestal_level_1 to pedestal_level_5 do not rise"),
    ({"vcm": math.nan}, "vcm is missing or not finite"),
])
def test_a_stage_that_cannot_work_is_refused(good, tmp_path, change, message):
    with pytest.raises(model_params.ModelParamError, match=message):
        model_params.write_parameters(good[1] | change, tmp_path / "stage.txt", kind="stage")


# Stage model in the frame testbench, on an ideal CTIA
IDEAL_STAGE = {"vcm": 2.2, "stage_gain": 1.0, "out_low": 0.1, "out_high": 3.2, "cap_max": 3.0} \
    | {f"pedestal_level_{k}": level for k, level in enumerate((0.8, 1.0, 1.2, 1.4, 1.6), start=1)} \
    | {f"pedestal_{k}": 0.0 for k in range(1, 6)}


@pytest.fixture(scope="module")
def os_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the stage model can't be tested")
    out = tmp_path_factory.mktemp("model_os") / "tb_frame.vvp"
    print("compiling the channel model with the offset-storing stage")
    model_bench.compile_model(out, out.parent, "os")
    return out


def stage_mv(vvp, tmp_path, stage=(), ctia=(), settings=()):
    good, _ = extract("model_os_good", tmp_path)
    params = good | {name: value for name, value in IDEAL.items() if name in model_params.CTIA_PARAMETER_NAMES}
    model_params.write_parameters(params | dict(ctia), tmp_path / "ctia.txt", kind="ctia")
    model_params.write_parameters(IDEAL_STAGE | dict(stage), tmp_path / "stage.txt", kind="stage")
    return model_bench.model_frame(vvp, tmp_path / "ctia.txt", tmp_path, "model.log", list(settings),
                                   stage_file=tmp_path / "stage.txt")


def test_an_ideal_stage_gives_charge_over_cfb_times_its_gain(os_vvp, tmp_path):
    assert stage_mv(os_vvp, tmp_path) == pytest.approx(200.0, abs=0.05)
    assert stage_mv(os_vvp, tmp_path, {"stage_gain": 0.5}) == pytest.approx(100.0, abs=0.05)
    assert stage_mv(os_vvp, tmp_path, settings=["+n_int=40"]) == pytest.approx(400.0, abs=0.1)


def test_the_pedestal_enters_with_its_sign_at_the_held_level(os_vvp, tmp_path):
    flat = {f"pedestal_{k}": 2e-3 for k in range(1, 6)}
    assert stage_mv(os_vvp, tmp_path, flat) == pytest.approx(202.0, abs=0.05)
    assert stage_mv(os_vvp, tmp_path, {f"pedestal_{k}": -2e-3 for k in range(1, 6)}) \
        == pytest.approx(198.0, abs=0.05)

    # dark: the CTIA holds 0.9 V, halfway between the 0.8 and 1.0 V points, in either order
    assert stage_mv(os_vvp, tmp_path, {"pedestal_1": 4e-3, "pedestal_2": 2e-3}, settings=["+iph_pa=0"]) \
        == pytest.approx(3.0, abs=0.01)
    assert stage_mv(os_vvp, tmp_path, {"pedestal_1": 2e-3, "pedestal_2": 4e-3}, settings=["+iph_pa=0"]) \
        == pytest.approx(3.0, abs=0.01)


def test_an_overload_reads_from_the_capped_level_and_clips(os_vvp, tmp_path):
    # at 200 pA the ideal CTIA rails at its 3.0 V window before az opens and stays there
    capped = stage_mv(os_vvp, tmp_path, {"cap_max": 1.5}, settings=["+iph_pa=200"])
    assert capped == pytest.approx(1500.0, abs=0.5)
    clipped = stage_mv(os_vvp, tmp_path, {"cap_max": 1.5, "out_low": 1.0}, settings=["+iph_pa=200"])
    assert clipped == pytest.approx(1200.0, abs=0.5)
    uncapped = stage_mv(os_vvp, tmp_path, settings=["+iph_pa=200"])
    assert uncapped == pytest.approx(0.0, abs=0.5)


def test_the_stage_needs_its_own_parameter_file(os_vvp, tmp_path):
    good, _ = extract("model_os_good", tmp_path)
    model_params.write_parameters(good, tmp_path / "ctia.txt", kind="ctia")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.model_frame(os_vvp, tmp_path / "ctia.txt", tmp_path, "none.log")
    assert "no parameter file; give +stage_params=FILE" in (tmp_path / "none.log").read_text()

    (tmp_path / "stage.txt").write_text("vcm 2.2\nstage_gain 1 1\n")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.model_frame(os_vvp, tmp_path / "ctia.txt", tmp_path, "bad.log", stage_file=tmp_path / "stage.txt")
    assert "line 2 is not a name and a value" in (tmp_path / "bad.log").read_text()


def test_a_passive_parameter_file_is_refused_by_the_ctia_alone(os_vvp, tmp_path):
    from test_model_params import extract as extract_passive
    passive = extract_passive("model_good", tmp_path)
    model_params.write_parameters(passive, tmp_path / "channel.txt")
    model_params.write_parameters(IDEAL_STAGE, tmp_path / "stage.txt", kind="stage")
    with pytest.raises(model_bench.BenchError, match="exited with 1"):
        model_bench.model_frame(os_vvp, tmp_path / "channel.txt", tmp_path, "passive.log",
                                stage_file=tmp_path / "stage.txt")
    assert "unknown parameter" in (tmp_path / "passive.log").read_text()


def test_a_later_release_moves_the_frame_and_its_stop_time(os_vvp, tmp_path):
    assert model_bench.stop_time_us(20, 20.2) == pytest.approx(101.0)
    good, _ = extract("model_os_good", tmp_path)
    params = good | {name: value for name, value in IDEAL.items() if name in model_params.CTIA_PARAMETER_NAMES}
    model_params.write_parameters(params, tmp_path / "ctia.txt", kind="ctia")
    model_params.write_parameters(IDEAL_STAGE, tmp_path / "stage.txt", kind="stage")
    reads = [model_bench.model_frame(os_vvp, tmp_path / "ctia.txt", tmp_path, f"release_{release}.log",
                                     [f"+release_us={release}"], read_time=True, stage_file=tmp_path / "stage.txt")
             for release in (0.2, 20.2)]
    assert reads[0][1] == pytest.approx(71.5, abs=0.01)
    assert reads[1][1] - reads[0][1] == pytest.approx(20.0, abs=0.01)
    assert reads[1][0] == pytest.approx(reads[0][0], abs=0.01)

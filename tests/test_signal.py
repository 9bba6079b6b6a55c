# Signal bench post-processing tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from readout import ReadoutError
from readout.signal import estimate, main, read_noise_spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
Q = 1.602176634e-19

# synthetic spectrum of the signal cases: onoise is white with one pole, and the
# transimpedance onoise/inoise an ideal integrator on the high-gain Cfb
WHITE_V_PER_RTHZ = 1.6e-6
POLE_HZ = 2e6
CFB = 1.915e-15

# values in the cases' run.log
CDS_MV = 174.21
TS = 20e-6
CURRENT = 20e-12 + 1.4e-15

READ_MV = 1e3 * math.sqrt(math.pi * WHITE_V_PER_RTHZ**2 * POLE_HZ * (1 - math.exp(-2 * math.pi * POLE_HZ * TS)))
# Poisson count through the conversion gain that the case's CDS output gives, and the
# stationary figure through its ideal integrator
UV_PER_E = 1e3 * CDS_MV / (20e-12 * TS / Q)
SHOT_MV = 1e-3 * UV_PER_E * math.sqrt(CURRENT * TS / Q)
STATIONARY_MV = 1e3 * math.sqrt(Q * CURRENT * TS) / CFB
TOTAL_MV = math.hypot(READ_MV, SHOT_MV)

FIGURE = re.compile(r"([a-z_]\w*) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")


def run_signal(folder):
    return subprocess.run([sys.executable, "-m", "readout.signal", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    lines = stdout.splitlines()
    assert lines[0].startswith("note:") and "estimate" in lines[0]
    parsed = [FIGURE.fullmatch(line) for line in lines[1:]]
    assert all(parsed), lines
    return {found[1]: float(found[2]) for found in parsed}


def test_signal_case_matches_its_stated_spectrum():
    freq, onoise, inoise = read_noise_spectrum(CASES / "signal_good" / "noise.txt")
    assert freq.size == 181 and freq[0] == 1.0 and freq[-1] == 1e9
    assert onoise == pytest.approx(WHITE_V_PER_RTHZ / np.sqrt(1 + (freq / POLE_HZ) ** 2), rel=1e-8)
    assert onoise / inoise == pytest.approx(1 / (2 * np.pi * freq * CFB), rel=1e-7)


def test_known_spectrum_gives_known_noise_and_snr():
    done = run_signal(CASES / "signal_good")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["read_noise_mv", "shot_noise_mv", "total_noise_mv", "snr", "conversion_gain_uv_per_e",
                           "read_noise_e", "shot_noise_stationary_mv", "snr_stationary"]
    assert found["read_noise_mv"] == pytest.approx(READ_MV, rel=0.01)
    assert found["shot_noise_mv"] == pytest.approx(SHOT_MV, rel=1e-4)
    assert found["total_noise_mv"] == pytest.approx(TOTAL_MV, rel=0.01)
    assert found["snr"] == pytest.approx(CDS_MV / TOTAL_MV, rel=0.01)
    assert found["conversion_gain_uv_per_e"] == pytest.approx(UV_PER_E, rel=1e-4)
    assert found["read_noise_e"] == pytest.approx(1e3 * READ_MV / UV_PER_E, rel=0.01)
    assert found["shot_noise_stationary_mv"] == pytest.approx(STATIONARY_MV, rel=0.01)
    assert found["snr_stationary"] == pytest.approx(CDS_MV / math.hypot(READ_MV, STATIONARY_MV), rel=0.01)


def test_poisson_and_stationary_shot_noise_are_not_swapped():
    # the case's conversion gain is 17% under q/Cfb, so the two figures differ
    assert STATIONARY_MV / SHOT_MV > 1.15
    found = figures(run_signal(CASES / "signal_good").stdout)
    assert found["shot_noise_stationary_mv"] > 1.15 * found["shot_noise_mv"]


def test_poisson_shot_noise_grows_as_the_root_of_the_current():
    freq, onoise, inoise = read_noise_spectrum(CASES / "signal_good" / "noise.txt")
    base = {"ts_us": 20.0, "iph_pa": 20.0, "idark_fa": 0.0, "cds_mv": 200.0}
    single = estimate(base, freq, onoise, inoise)
    quadruple = estimate(base | {"iph_pa": 80.0, "cds_mv": 800.0}, freq, onoise, inoise)
    assert single["conversion_gain_uv_per_e"] == pytest.approx(quadruple["conversion_gain_uv_per_e"])
    assert quadruple["shot_noise_mv"] == pytest.approx(2 * single["shot_noise_mv"], rel=1e-9)


@pytest.mark.parametrize("change", [{"cds_mv": -5.0}, {"cds_mv": 0.0}, {"iph_pa": 0.0}])
def test_no_conversion_gain_without_a_positive_signal(change):
    freq, onoise, inoise = read_noise_spectrum(CASES / "signal_good" / "noise.txt")
    base = {"ts_us": 20.0, "iph_pa": 20.0, "idark_fa": 1.0, "cds_mv": 200.0}
    with pytest.raises(ReadoutError):
        estimate(base | change, freq, onoise, inoise)


def test_read_and_shot_noise_are_not_swapped():
    # the case is built with unequal parts, so an exchange would show
    assert abs(READ_MV - SHOT_MV) / SHOT_MV > 0.04
    found = figures(run_signal(CASES / "signal_good").stdout)
    assert found["read_noise_mv"] > found["shot_noise_mv"]


def test_named_columns_give_same_figures(capsys):
    assert main([str(CASES / "signal_named_columns")]) == 0
    named = figures(capsys.readouterr().out)
    assert main([str(CASES / "signal_good")]) == 0
    assert named == figures(capsys.readouterr().out)


def test_swapped_noise_columns_fail(capsys):
    assert main([str(CASES / "signal_swapped_columns")]) == 1
    assert "inoise_spectrum frequency onoise_spectrum" in capsys.readouterr().err


def test_garbled_noise_file_fails():
    done = run_signal(CASES / "signal_garbled")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "line 91: 2 columns" in done.stderr


def test_missing_noise_file_fails(capsys):
    assert main([str(CASES / "signal_no_noise")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_operating_point_outside_window_fails():
    done = run_signal(CASES / "signal_op_outside")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "out = 1.612 V lies outside" in done.stderr


def test_failed_measure_of_signal_fails(capsys):
    assert main([str(CASES / "signal_failed_measure")]) == 1
    assert "cds_mv is invalid" in capsys.readouterr().err


def test_missing_run_log_fails(tmp_path, capsys):
    shutil.copy(CASES / "signal_good" / "noise.txt", tmp_path)
    assert main([str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["ts_us", "iph_pa", "idark_fa", "op_vref_v"])
def test_missing_log_value_fails(tmp_path, capsys, name):
    shutil.copy(CASES / "signal_good" / "noise.txt", tmp_path)
    text = (CASES / "signal_good" / "run.log").read_text()
    (tmp_path / "run.log").write_text(re.sub(rf"(?m)^{name}\b.*\n", "", text))
    assert main([str(tmp_path)]) == 1
    assert f"{name} is missing" in capsys.readouterr().err


def test_missing_directory_argument_exits_non_zero():
    done = subprocess.run([sys.executable, "-m", "readout.signal"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "directory" in done.stderr


def write_noise(folder, rows):
    (folder / "noise.txt").write_text("".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows))


def good_rows():
    freq, onoise, inoise = read_noise_spectrum(CASES / "signal_good" / "noise.txt")
    return np.column_stack([freq, onoise, freq, inoise])


@pytest.mark.parametrize("column, value", [(2, 1.2345e3), (1, -1e-6), (3, 0.0), (3, math.nan)],
                         ids=["unequal frequency columns", "negative onoise", "zero inoise", "nan inoise"])
def test_noise_file_with_bad_value_fails(tmp_path, column, value):
    rows = good_rows()
    rows[50, column] = value
    write_noise(tmp_path, rows)
    with pytest.raises(ReadoutError):
        read_noise_spectrum(tmp_path / "noise.txt")


def test_noise_file_with_text_in_a_row_fails(tmp_path):
    write_noise(tmp_path, good_rows())
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / "noise.txt").write_text("\n".join(lines))
    with pytest.raises(ReadoutError, match="line 21: not a row of numbers"):
        read_noise_spectrum(tmp_path / "noise.txt")


def test_empty_noise_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("\n")
    with pytest.raises(ReadoutError, match="holds 0 rows"):
        read_noise_spectrum(tmp_path / "noise.txt")


def spectrum():
    return read_noise_spectrum(CASES / "signal_good" / "noise.txt")


def values(**changes):
    return {"cds_mv": CDS_MV, "ts_us": 20.0, "iph_pa": 20.0, "idark_fa": 1.4,
            "op_out_v": 1.05, "op_in_v": 0.9, "op_vref_v": 0.9} | changes


def test_shot_noise_counts_dark_current():
    alone = estimate(values(idark_fa=0.0), *spectrum())
    doubled = estimate(values(idark_fa=20000.0), *spectrum())
    assert doubled["shot_noise_mv"] == pytest.approx(math.sqrt(2) * alone["shot_noise_mv"], rel=1e-9)
    assert doubled["conversion_gain_uv_per_e"] == pytest.approx(alone["conversion_gain_uv_per_e"])


def test_shot_noise_follows_ts():
    longer = estimate(values(ts_us=40.0, cds_mv=2 * CDS_MV), *spectrum())
    assert longer["shot_noise_mv"] == pytest.approx(math.sqrt(2) * SHOT_MV, rel=1e-4)


@pytest.mark.parametrize("changes", [{"iph_pa": -20.0}, {"idark_fa": -1.0}, {"ts_us": 0.0}, {"ts_us": -20.0}])
def test_negative_current_or_interval_fails(changes):
    with pytest.raises(ReadoutError):
        estimate(values(**changes), *spectrum())


def test_dark_silent_circuit_fails_rather_than_dividing_by_zero():
    freq, onoise, inoise = spectrum()
    with pytest.raises(ReadoutError, match="photocurrent"):
        estimate(values(iph_pa=0.0, idark_fa=0.0), freq, 0 * onoise, inoise)


# Offset-storing variant: the stage's operating point is checked as well
def test_integrating_stage_gives_the_passive_figures(capsys):
    assert main(["--variant", "os", str(CASES / "signal_os_good")]) == 0
    stage = figures(capsys.readouterr().out)
    assert main([str(CASES / "signal_good")]) == 0
    assert stage == figures(capsys.readouterr().out)


def test_stage_with_az_closed_fails(capsys):
    assert main(["--variant", "os", str(CASES / "signal_os_az_closed")]) == 1
    assert "az is not open" in capsys.readouterr().err


def test_passive_log_lacks_the_stage_and_fails_as_offset_storing(capsys):
    assert main(["--variant", "os", str(CASES / "signal_good")]) == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["op_x_v", "op_hold_v", "op_vdd_v"])
def test_missing_stage_value_fails(tmp_path, capsys, name):
    shutil.copy(CASES / "signal_os_good" / "noise.txt", tmp_path)
    text = (CASES / "signal_os_good" / "run.log").read_text()
    (tmp_path / "run.log").write_text(re.sub(rf"(?m)^{name}\b.*\n", "", text))
    assert main(["--variant", "os", str(tmp_path)]) == 1
    assert f"{name} is missing" in capsys.readouterr().err

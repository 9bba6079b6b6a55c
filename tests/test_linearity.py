# Linearity fit and post-processing tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from readout.linearity import LinearityError, fit_line, inl_pct
from readout.linearity_post import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CURRENTS = np.array([20.0, 90.0, 160.0, 230.0, 300.0])
SLOPE = 1.05
OFFSET = 10.0
FULL_SCALE = SLOPE * (CURRENTS[-1] - CURRENTS[0])

# zero sum and zero first moment on five equally spaced currents, so the fit ignores it
RESIDUAL = np.array([1.0, -2.0, 1.5, -1.0, 0.5])


def line(currents):
    return OFFSET + SLOPE * np.asarray(currents)


def bow(height, currents=CURRENTS):
    x = (currents - currents.min()) / np.ptp(currents)
    return height * 4 * x * (1 - x)


def test_exactly_linear_frames_give_zero_inl():
    assert inl_pct(CURRENTS, line(CURRENTS)) == pytest.approx(0.0, abs=1e-9)


def test_fit_line_returns_slope_and_intercept():
    assert fit_line(CURRENTS, line(CURRENTS)) == pytest.approx((SLOPE, OFFSET))


@pytest.mark.parametrize("height", [2.8, -2.8])
def test_parabolic_bow_gives_half_its_height_over_full_scale(height):
    # five equal steps put the fitted line at half the bow's height
    assert inl_pct(CURRENTS, line(CURRENTS) + bow(height)) == pytest.approx(0.5 * 2.8 / FULL_SCALE * 100, rel=1e-9)


@pytest.mark.parametrize("residual", [RESIDUAL, RESIDUAL[::-1], -RESIDUAL, -RESIDUAL[::-1]])
def test_largest_residual_is_found_in_either_order_and_sign(residual):
    assert inl_pct(CURRENTS, line(CURRENTS) + residual) == pytest.approx(2.0 / FULL_SCALE * 100, rel=1e-9)


def test_full_scale_is_span_of_fitted_line_not_of_outputs():
    # the end residuals leave the outputs' own span 0.5 mV short of the line's
    outputs = line(CURRENTS) + RESIDUAL
    assert np.ptp(outputs) != pytest.approx(FULL_SCALE)
    assert inl_pct(CURRENTS, outputs) == pytest.approx(2.0 / FULL_SCALE * 100, rel=1e-9)


def test_unsorted_and_repeated_currents_are_accepted():
    currents = np.array([300.0, 20.0, 160.0, 90.0, 230.0, 160.0, 20.0])
    outputs = line(currents) + bow(2.8, currents)
    order = np.argsort(currents, kind="stable")
    assert inl_pct(currents, outputs) == pytest.approx(inl_pct(currents[order], outputs[order]), rel=1e-12)
    assert inl_pct(currents, outputs) > 0


def test_swapped_pair_of_outputs_fails():
    outputs = line(CURRENTS)
    outputs[[1, 2]] = outputs[[2, 1]]
    with pytest.raises(LinearityError, match="does not rise"):
        inl_pct(CURRENTS, outputs)


def test_falling_transfer_fails():
    with pytest.raises(LinearityError, match="does not rise"):
        inl_pct(CURRENTS, 400.0 - SLOPE * CURRENTS)


def test_flat_step_in_transfer_fails():
    outputs = line(CURRENTS)
    outputs[3] = outputs[2]
    with pytest.raises(LinearityError, match="does not rise"):
        inl_pct(CURRENTS, outputs)


def test_fewer_than_five_frames_fail():
    with pytest.raises(LinearityError, match="4 frames"):
        inl_pct(CURRENTS[:4], line(CURRENTS[:4]))


@pytest.mark.parametrize("where", ["current", "output"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_frame_fails(where, bad):
    currents, outputs = CURRENTS.copy(), line(CURRENTS)
    (currents if where == "current" else outputs)[2] = bad
    with pytest.raises(LinearityError, match="finite"):
        inl_pct(currents, outputs)


def test_unequal_lengths_fail():
    with pytest.raises(LinearityError, match="equal"):
        inl_pct(CURRENTS, line(CURRENTS)[:-1])


def test_single_current_fails():
    with pytest.raises(LinearityError, match="same current"):
        inl_pct([100.0] * 5, [1.0, 2.0, 3.0, 4.0, 5.0])


def write_log(folder, frames, extra=""):
    lines = [f"cds_mv_{k} = {output:.6e}\niph_pa_{k} = {current:.6e}" for k, (current, output) in frames.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def good_frames():
    return {k: (current, output) for k, current, output in
            zip(range(1, 6), CURRENTS, line(CURRENTS) + bow(2.8))}


def test_post_prints_inl_of_bowed_case_log():
    done = subprocess.run([sys.executable, "-m", "readout.linearity_post", str(CASES / "linearity_bow")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    # six equal steps from 20 to 300 pA at 1.05 mV/pA with a 3 mV bow put the line at 8/15 of the bow
    name, value = done.stdout.strip().split(" = ")
    assert name == "inl_pct"
    assert float(value) == pytest.approx((8 / 15) * 3.0 / (1.05 * 280) * 100, rel=1e-4)


def test_post_reads_frames_from_log(tmp_path, capsys):
    write_log(tmp_path, good_frames())
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"inl_pct = {0.5 * 2.8 / FULL_SCALE * 100:.6g}\n"


def test_post_fails_on_gap_in_frame_numbers(tmp_path, capsys):
    frames = good_frames()
    frames[6] = frames.pop(3)
    write_log(tmp_path, frames)
    assert main([str(tmp_path)]) == 1
    assert "not 1 to 5" in capsys.readouterr().err


def test_post_fails_on_missing_output(tmp_path, capsys):
    write_log(tmp_path, good_frames())
    text = (tmp_path / "run.log").read_text().replace("cds_mv_4 =", "other_4 =")
    (tmp_path / "run.log").write_text(text)
    assert main([str(tmp_path)]) == 1
    assert "cds_mv" in capsys.readouterr().err


def test_post_fails_on_failed_measure(tmp_path, capsys):
    write_log(tmp_path, good_frames(), extra="meas tran cds_mv_2 find v(outs) at=33u failed!\n")
    assert main([str(tmp_path)]) == 1
    assert "cds_mv_2 is invalid" in capsys.readouterr().err


def test_post_fails_on_four_frames(tmp_path, capsys):
    frames = good_frames()
    del frames[5]
    write_log(tmp_path, frames)
    assert main([str(tmp_path)]) == 1
    assert "4 frames" in capsys.readouterr().err


def test_post_fails_on_swapped_pair_of_outputs(tmp_path, capsys):
    frames = good_frames()
    (i2, v2), (i3, v3) = frames[2], frames[3]
    frames[2], frames[3] = (i2, v3), (i3, v2)
    write_log(tmp_path, frames)
    assert main([str(tmp_path)]) == 1
    assert "does not rise" in capsys.readouterr().err


def test_post_exits_non_zero_without_log():
    done = subprocess.run([sys.executable, "-m", "readout.linearity_post", str(CASES / "no_such_run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot read" in done.stderr

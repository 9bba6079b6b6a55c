# Noise operating point tests

import math

import pytest

from readout.operating_point import OperatingPointError, check, check_stage

VREF = 0.9


@pytest.mark.parametrize("out", [0.85, 1.2, 1.6])
@pytest.mark.parametrize("offset", [-1e-3, 0.0, 1e-3])
def test_point_inside_window_passes(out, offset):
    check(out, VREF + offset, VREF)


@pytest.mark.parametrize("out", [0.849, 1.601])
def test_out_just_outside_either_edge_fails(out):
    with pytest.raises(OperatingPointError, match="out = .* window") as raised:
        check(out, VREF, VREF)
    assert "vref" not in str(raised.value)


@pytest.mark.parametrize("offset", [1.1e-3, -1.1e-3])
def test_in_just_over_one_millivolt_either_side_of_vref_fails(offset):
    with pytest.raises(OperatingPointError, match="in = .* from vref") as raised:
        check(1.2, VREF + offset, VREF)
    assert "window" not in str(raised.value)


def test_in_and_vref_swapped_fail_alike():
    for inp, vref in [(0.9012, 0.9), (0.9, 0.9012)]:
        with pytest.raises(OperatingPointError, match="1.2 mV from vref"):
            check(1.2, inp, vref)


def test_out_and_in_both_outside_are_both_named():
    with pytest.raises(OperatingPointError) as raised:
        check(1.7, 0.95, VREF)
    assert "out = 1.7 V" in str(raised.value)
    assert "+50 mV from vref" in str(raised.value)


@pytest.mark.parametrize("bad", [None, "abc", math.nan, math.inf])
def test_missing_or_non_finite_value_fails(bad):
    for values in [(bad, VREF, VREF), (1.2, bad, VREF), (1.2, VREF, bad)]:
        with pytest.raises(OperatingPointError):
            check(*values)


# Offset-storing stage in its integrate state
VDD = 3.3
VCM = 2.2
INTEGRATING = {"az": 0.0, "cap": 0.0, "tr": VDD, "int": VDD, "hold": VDD}


def test_integrating_stage_passes():
    print("checking a stage with az open, x 5 mV above vcm and out 88 mV above it")
    check_stage(VDD, INTEGRATING, VCM + 5e-3, VCM, VCM + 88e-3)


@pytest.mark.parametrize("switch, level", [("az", VDD), ("cap", 2.2), ("tr", 0.0), ("int", 0.0), ("hold", 0.0)])
def test_a_switch_in_the_wrong_state_fails(switch, level):
    with pytest.raises(OperatingPointError, match=f"{switch} is not (open|closed)") as raised:
        check_stage(VDD, INTEGRATING | {switch: level}, VCM, VCM, VCM)
    assert "vcm" not in str(raised.value)


def test_az_closed_fails_even_with_the_levels_right():
    with pytest.raises(OperatingPointError, match="az is not open"):
        check_stage(VDD, INTEGRATING | {"az": VDD}, VCM, VCM, VCM)


@pytest.mark.parametrize("x", [VCM + 21e-3, VCM - 21e-3])
def test_x_more_than_20_mv_from_vcm_either_side_fails(x):
    with pytest.raises(OperatingPointError, match="x lies .* from vcm"):
        check_stage(VDD, INTEGRATING, x, VCM, x)


@pytest.mark.parametrize("step", [0.101, -0.101])
def test_out_more_than_100_mv_from_vcm_fails(step):
    with pytest.raises(OperatingPointError, match="out lies .* from vcm"):
        check_stage(VDD, INTEGRATING, VCM, VCM, VCM + step)


def test_a_railed_stage_names_every_fault():
    with pytest.raises(OperatingPointError) as raised:
        check_stage(VDD, INTEGRATING | {"tr": 0.0}, 1.9, VCM, 0.2)
    message = str(raised.value)
    assert "tr is not closed" in message and "x lies -300 mV from vcm" in message and "out lies -2e+03 mV" in message


@pytest.mark.parametrize("bad", [None, "abc", math.nan])
def test_a_missing_or_garbled_stage_value_fails(bad):
    with pytest.raises(OperatingPointError):
        check_stage(bad, INTEGRATING, VCM, VCM, VCM)
    with pytest.raises(OperatingPointError):
        check_stage(VDD, INTEGRATING | {"int": bad}, VCM, VCM, VCM)
    with pytest.raises(OperatingPointError, match="no drive for hold"):
        check_stage(VDD, {name: level for name, level in INTEGRATING.items() if name != "hold"}, VCM, VCM, VCM)

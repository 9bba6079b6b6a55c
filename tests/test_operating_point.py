# Noise operating point tests

import math

import pytest

from readout.operating_point import OperatingPointError, check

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

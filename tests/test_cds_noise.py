# CDS noise weighting tests

import numpy as np
import pytest

from readout import cds_noise
from readout.cds_noise import SpectrumError, cds_rms, cds_variance, weight

Q = 1.602176634e-19
TS = 20e-6
FREQ = np.logspace(0, 9, 9 * 20 + 1)


def integrator_density(current, cfb, freq=FREQ):
    return np.sqrt(2 * Q * current) / (2 * np.pi * freq * cfb)


def single_pole_density(s0, fc, freq=FREQ):
    return np.sqrt(s0 / (1 + (freq / fc) ** 2))


def single_pole_variance(s0, fc, ts):
    return np.pi * s0 * fc * (1 - np.exp(-2 * np.pi * fc * ts))


def test_weight_is_zero_at_multiples_of_sample_rate():
    assert weight([0.0, 1 / TS, 2 / TS, 7 / TS], TS) == pytest.approx([0, 0, 0, 0], abs=1e-20)


def test_weight_is_four_halfway_between_zeros():
    assert weight([0.5 / TS, 1.5 / TS, 20.5 / TS], TS) == pytest.approx([4, 4, 4])


def test_weight_averages_two_over_a_period():
    freq = np.linspace(0, 1 / TS, 4001)[:-1]
    assert np.mean(weight(freq, TS)) == pytest.approx(2.0, rel=1e-9)


def test_white_current_through_integrator_gives_q_i_ts_over_cfb_squared():
    expected = Q * 20e-12 * TS / (2e-15) ** 2
    assert expected == pytest.approx(1.6022e-5, rel=1e-4)
    assert cds_variance(FREQ, integrator_density(20e-12, 2e-15), TS) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("points_per_decade", [10, 50])
def test_integrator_answer_holds_to_a_tenth_percent_at_coarse_and_fine_grids(points_per_decade):
    freq = np.logspace(0, 9, 9 * points_per_decade + 1)
    density = integrator_density(20e-12, 1.915e-15, freq)
    assert cds_variance(freq, density, TS) == pytest.approx(Q * 20e-12 * TS / 1.915e-15**2, rel=1e-3)


@pytest.mark.parametrize("fc_times_ts", [0.01, 1.0, 100.0])
def test_single_pole_spectrum_matches_closed_form(fc_times_ts):
    fc = fc_times_ts / TS
    variance = cds_variance(FREQ, single_pole_density(1e-12, fc), TS)
    assert variance == pytest.approx(single_pole_variance(1e-12, fc, TS), rel=0.01)


def test_single_pole_answer_holds_for_other_sample_interval():
    ts = 3e-6
    variance = cds_variance(FREQ, single_pole_density(4e-14, 1 / ts), ts)
    assert variance == pytest.approx(single_pole_variance(4e-14, 1 / ts, ts), rel=0.01)


def test_factor_of_two_in_ts_is_caught():
    integrator = integrator_density(20e-12, 2e-15)
    expected = Q * 20e-12 * TS / (2e-15) ** 2
    assert cds_variance(FREQ, integrator, 2 * TS) == pytest.approx(2 * expected, rel=0.01)
    assert cds_variance(FREQ, integrator, 2 * TS) != pytest.approx(expected, rel=0.2)

    pole = single_pole_density(1e-12, 0.1 / TS)
    assert cds_variance(FREQ, pole, 2 * TS) == pytest.approx(single_pole_variance(1e-12, 0.1 / TS, 2 * TS), rel=0.01)
    assert cds_variance(FREQ, pole, 2 * TS) != pytest.approx(single_pole_variance(1e-12, 0.1 / TS, TS), rel=0.2)


def test_weight_of_sin_instead_of_two_sin_is_caught(monkeypatch):
    monkeypatch.setattr(cds_noise, "weight", lambda f, ts: np.sin(np.pi * np.asarray(f) * ts) ** 2)
    expected = Q * 20e-12 * TS / (2e-15) ** 2
    assert cds_variance(FREQ, integrator_density(20e-12, 2e-15), TS) != pytest.approx(expected, rel=0.2)


def test_rms_is_square_root_of_variance():
    density = integrator_density(20e-12, 2e-15)
    assert cds_rms(FREQ, density, TS) == pytest.approx(np.sqrt(Q * 20e-12 * TS) / 2e-15, rel=0.005)


def test_silent_spectrum_gives_zero_variance():
    assert cds_variance(FREQ, np.zeros_like(FREQ), TS) == 0.0


def test_lists_are_accepted_as_well_as_arrays():
    density = single_pole_density(1e-12, 1 / TS)
    assert cds_variance(list(FREQ), list(density), TS) == cds_variance(FREQ, density, TS)


def bad_spectra():
    density = single_pole_density(1e-12, 1 / TS)
    with_nan = density.copy()
    with_nan[40] = np.nan
    negative = density.copy()
    negative[40] = -density[40]
    infinite = density.copy()
    infinite[-1] = np.inf
    repeated = FREQ.copy()
    repeated[41] = repeated[40]
    zero_first = FREQ.copy()
    zero_first[0] = 0.0
    nan_freq = FREQ.copy()
    nan_freq[10] = np.nan
    return {
        "decreasing frequency": (FREQ[::-1], density[::-1], TS),
        "repeated frequency": (repeated, density, TS),
        "zero frequency": (zero_first, density, TS),
        "nan frequency": (nan_freq, density, TS),
        "nan density": (FREQ, with_nan, TS),
        "negative density": (FREQ, negative, TS),
        "infinite density": (FREQ, infinite, TS),
        "unequal lengths": (FREQ, density[:-1], TS),
        "four points": (np.logspace(0, 9, 4), np.ones(4), TS),
        "two-dimensional": (FREQ[None, :], density[None, :], TS),
        "text density": (FREQ, ["x"] * FREQ.size, TS),
        "zero ts": (FREQ, density, 0.0),
        "negative ts": (FREQ, density, -TS),
        "nan ts": (FREQ, density, np.nan),
        "ends below passband": (FREQ[FREQ <= 1e6], density[FREQ <= 1e6], TS),
        "starts above passband": (FREQ[FREQ >= 1e4], density[FREQ >= 1e4], TS),
    }


@pytest.mark.parametrize("case", list(bad_spectra()))
def test_bad_spectrum_is_rejected(case):
    freq, density, ts = bad_spectra()[case]
    with pytest.raises(SpectrumError):
        cds_variance(freq, density, ts)


def lagging_integrator_variance(current, capacitance, tau, ts):
    return Q * current * (ts - tau * (1 - np.exp(-ts / tau))) / capacitance**2


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6, 6e-6])
def test_white_current_through_a_lagging_integrator(tau):
    # H = 1/(sC(1 + s tau)), whose CDS variance is q I (Ts - tau (1 - exp(-Ts/tau)))/C^2
    current, capacitance = 20e-12, 2e-15
    freq = np.geomspace(1e-4 / TS, 1e5 / TS, 9 * 200 + 1)
    omega = 2 * np.pi * freq
    density = np.sqrt(2 * Q * current) / (omega * capacitance * np.sqrt(1 + (omega * tau) ** 2))
    expected = lagging_integrator_variance(current, capacitance, tau, TS)
    assert cds_variance(freq, density, TS) == pytest.approx(expected, rel=2e-3)

    # the lag lowers the figure, and by no less than it should
    assert expected < Q * current * TS / capacitance**2
    assert cds_variance(freq, density, TS) != pytest.approx(
        lagging_integrator_variance(current, capacitance, 2 * tau, TS), rel=2e-3)


def cin(x, terms=40):
    """Integral of (1 - cos t)/t from 0 to x, by its power series (small x)."""
    return sum((-1) ** (k + 1) * x ** (2 * k) / (2 * k * np.prod(np.arange(1, 2 * k + 1, dtype=float)))
               for k in range(1, terms))


@pytest.mark.parametrize("k_v2", [1e-10, 4e-9])
def test_flicker_spectrum_between_two_corners(k_v2):
    # S(f) = K/f from f1 to f2 and nothing outside gives
    # 2 K [Cin(2 pi f2 Ts) - Cin(2 pi f1 Ts)], and with f2 Ts a whole number
    # Cin(x2) = gamma + ln x2 - Ci(x2), Ci(x2) = -1/x2^2 to 1e-9
    low, high = 1e-3 / TS, 1000 / TS
    freq = np.geomspace(low, high, 6 * 200 + 1)
    density = np.sqrt(k_v2 / freq)
    x_low, x_high = 2 * np.pi * low * TS, 2 * np.pi * high * TS
    cin_high = np.euler_gamma + np.log(x_high) + 1 / x_high**2
    expected = 2 * k_v2 * (cin_high - cin(x_low))
    assert cds_variance(freq, density, TS) == pytest.approx(expected, rel=1e-3)

    # a factor of two in K shows
    assert cds_variance(freq, np.sqrt(2) * density, TS) == pytest.approx(2 * expected, rel=1e-3)

# CDS noise weighting

import numpy as np

from readout import ReadoutError

MIN_POINTS = 5

# passband that a spectrum must span, in units of 1/Ts
LOWEST_COVER = 0.01
HIGHEST_COVER = 100.0

FINE_POINTS_PER_PERIOD = 32
FINE_POINTS_PER_DECADE = 200
HANDOVER_MIN_PERIODS = 8
HANDOVER_MAX_PERIODS = 1000


class SpectrumError(ReadoutError):
    pass


def weight(f, ts):
    """|2 sin(pi f Ts)|^2, the power transfer of a difference of two samples Ts apart."""
    return (2.0 * np.sin(np.pi * np.asarray(f, dtype=float) * ts)) ** 2


def _check(freq, density, ts):
    try:
        freq = np.asarray(freq, dtype=float)
        density = np.asarray(density, dtype=float)
        ts = float(ts)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"spectrum is not numeric: {error}") from None

    if freq.ndim != 1 or density.shape != freq.shape:
        raise SpectrumError(f"frequency {freq.shape} and density {density.shape} must be equal 1-D arrays")
    if freq.size < MIN_POINTS:
        raise SpectrumError(f"spectrum has {freq.size} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(freq)) or not np.all(freq > 0):
        raise SpectrumError("frequencies must be finite and positive")
    if not np.all(np.diff(freq) > 0):
        raise SpectrumError("frequencies must be strictly increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SpectrumError("noise density must be finite and not negative")
    if not np.isfinite(ts) or ts <= 0:
        raise SpectrumError(f"sample interval {ts} s must be finite and positive")

    # refuse a spectrum that misses part of the CDS passband
    if freq[0] > LOWEST_COVER / ts or freq[-1] < HIGHEST_COVER / ts:
        raise SpectrumError(
            f"spectrum spans {freq[0]:.3g} Hz to {freq[-1]:.3g} Hz, but Ts = {ts:.3g} s needs "
            f"{LOWEST_COVER / ts:.3g} Hz to {HIGHEST_COVER / ts:.3g} Hz")
    return freq, density**2, ts


def _interpolate(freq, power, f):
    # power law between points, straight line where an end is zero
    index = np.clip(np.searchsorted(freq, f, side="right") - 1, 0, freq.size - 2)
    f0, f1 = freq[index], freq[index + 1]
    p0, p1 = power[index], power[index + 1]
    positive = (p0 > 0) & (p1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(p1 / p0) / np.log(f1 / f0), 0.0)
        power_law = p0 * (f / f0) ** slope
    linear = p0 + (p1 - p0) * (f - f0) / (f1 - f0)
    return np.where(positive, power_law, linear)


def _integrate_mean(freq, power, start):
    # exact integral of the interpolated power from start to the last point
    total = 0.0
    for i in range(freq.size - 1):
        f0, f1 = freq[i], freq[i + 1]
        if f1 <= start:
            continue
        low = max(f0, start)
        p0, p1 = power[i], power[i + 1]
        if p0 > 0 and p1 > 0:
            exponent = np.log(p1 / p0) / np.log(f1 / f0) + 1.0
            upper, lower = np.log(f1 / f0), np.log(low / f0)
            if abs(exponent) < 1e-9:
                total += p0 * f0 * (upper - lower)
            else:
                total += p0 * f0 * (np.expm1(exponent * upper) - np.expm1(exponent * lower)) / exponent
        else:
            p_low = p0 + (p1 - p0) * (low - f0) / (f1 - f0)
            total += 0.5 * (p_low + p1) * (f1 - low)
    return total


def _handover(freq, ts):
    # start where the grid spacing first exceeds a quarter of the weight's period
    period = 1.0 / ts
    coarse = np.nonzero(np.diff(freq) > period / 4)[0]
    if coarse.size == 0:
        return None
    start = max(freq[coarse[0]], HANDOVER_MIN_PERIODS * period)
    return min(start, HANDOVER_MAX_PERIODS * period)


def cds_variance(freq, density_v_per_rthz, ts):
    """Variance (V^2) at the CDS output of a one-sided density (V/rtHz) sampled at freq (Hz).

    The density is interpolated as a power law between points. The exact weight is integrated
    on a fine grid (32 points a period of 1/Ts, 200 a decade) up to the hand-over, where the
    input grid stops resolving a quarter period (kept within 8 to 1000 periods). A raised-cosine
    blend one hand-over wide then passes to the weight's mean of 2, integrated exactly.
    """
    freq, power, ts = _check(freq, density_v_per_rthz, ts)

    # place the blend from the exact weight to its mean
    start = _handover(freq, ts)
    if start is None:
        blend_start = blend_stop = freq[-1]
    else:
        blend_start, blend_stop = start, min(2 * start, freq[-1])

    # integrate the exact weight on a fine grid
    decades = np.log10(blend_stop / freq[0])
    fine = np.unique(np.concatenate([
        np.geomspace(freq[0], blend_stop, max(int(np.ceil(decades * FINE_POINTS_PER_DECADE)), 2) + 1),
        np.arange(freq[0], blend_stop, 1.0 / (FINE_POINTS_PER_PERIOD * ts)),
        freq[freq <= blend_stop],
        [blend_stop],
    ]))
    blend = np.ones_like(fine)
    if blend_stop > blend_start:
        phase = np.clip((fine - blend_start) / (2 * start - blend_start), 0.0, 1.0)
        blend = 0.5 * (1.0 + np.cos(np.pi * phase))
    integrand = _interpolate(freq, power, fine) * (blend * weight(fine, ts) + (1.0 - blend) * 2.0)
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(fine)))

    # add the mean weight above the blend
    if blend_stop < freq[-1]:
        variance += 2.0 * _integrate_mean(freq, power, blend_stop)
    return variance


def cds_rms(freq, density_v_per_rthz, ts):
    """Rms (V) at the CDS output, the square root of cds_variance."""
    return float(np.sqrt(cds_variance(freq, density_v_per_rthz, ts)))

# Low-gain integral nonlinearity

import numpy as np

from readout import ReadoutError

MIN_FRAMES = 5


class LinearityError(ReadoutError):
    pass


def _frames(currents_pa, outputs_mv):
    try:
        currents = np.asarray(currents_pa, dtype=float)
        outputs = np.asarray(outputs_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"frames are not numeric: {error}") from None

    if currents.ndim != 1 or outputs.shape != currents.shape:
        raise LinearityError(f"currents {currents.shape} and outputs {outputs.shape} must be equal 1-D arrays")
    if currents.size < MIN_FRAMES:
        raise LinearityError(f"{currents.size} frames given, at least {MIN_FRAMES} are needed")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(outputs))):
        raise LinearityError("currents and outputs must be finite")
    if np.ptp(currents) == 0:
        raise LinearityError("every frame has the same current, so no line can be fitted")
    return currents, outputs


def _check_rising(currents, outputs):
    # every frame must read above every frame at a lower current
    lower = currents[:, None] < currents[None, :]
    falling = lower & (outputs[:, None] >= outputs[None, :])
    if np.any(falling):
        low, high = np.argwhere(falling)[0]
        raise LinearityError(
            f"transfer does not rise: {outputs[low]:.6g} mV at {currents[low]:.6g} pA, "
            f"but {outputs[high]:.6g} mV at {currents[high]:.6g} pA")


def fit_line(currents_pa, outputs_mv):
    """Least-squares line through the frames, as (slope mV/pA, intercept mV)."""
    currents, outputs = _frames(currents_pa, outputs_mv)
    slope, intercept = np.polyfit(currents, outputs, 1)
    return float(slope), float(intercept)


def inl_pct(currents_pa, outputs_mv):
    """Largest residual from the least-squares line, in percent of the line's span."""
    currents, outputs = _frames(currents_pa, outputs_mv)
    _check_rising(currents, outputs)

    slope, intercept = np.polyfit(currents, outputs, 1)
    residual = outputs - (slope * currents + intercept)
    full_scale = slope * (currents.max() - currents.min())
    if not full_scale > 0:
        raise LinearityError(f"fitted full scale {full_scale:.6g} mV is not positive")
    return float(np.max(np.abs(residual)) / full_scale * 100.0)

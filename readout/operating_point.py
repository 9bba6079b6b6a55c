# Noise operating point check

import math

from readout import ReadoutError

OUT_MIN_V = 0.85
OUT_MAX_V = 1.6
IN_TOLERANCE_V = 1e-3

# Offset-storing stage in its integrate state: shifter outputs as shares of vdd, x near vcm, and
# out near vcm too, off x by what the leakage of x drives through the noiseless DC path
OPEN_SHARE = 0.1
CLOSED_SHARE = 0.9
STAGE_OPEN = ("az", "cap")
STAGE_CLOSED = ("tr", "int", "hold")
X_TOLERANCE_V = 20e-3
OUT_TOLERANCE_V = 0.1

# absorbs the rounding of a value printed right at a limit
_ROUNDING_V = 1e-9


class OperatingPointError(ReadoutError):
    pass


def numbers(values):
    """The values as floats, or an error naming the first that is missing or not finite."""
    found = {}
    for name, value in values.items():
        try:
            found[name] = float(value)
        except (TypeError, ValueError):
            raise OperatingPointError(f"operating point {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise OperatingPointError(f"operating point {name} is not finite: {value!r}")
    return found


def check(out, inp, vref):
    """Raise unless out lies in the CTIA output window and in lies within 1 mV of vref."""
    values = numbers({"out": out, "in": inp, "vref": vref})
    out, inp, vref = values["out"], values["in"], values["vref"]

    # collect every violation before raising
    problems = []
    if not OUT_MIN_V - _ROUNDING_V <= out <= OUT_MAX_V + _ROUNDING_V:
        problems.append(f"out = {out:.4g} V lies outside the {OUT_MIN_V} V to {OUT_MAX_V} V window")
    offset = inp - vref
    if abs(offset) > IN_TOLERANCE_V + _ROUNDING_V:
        problems.append(
            f"in = {inp:.6g} V lies {offset * 1e3:+.3g} mV from vref = {vref:.6g} V, "
            f"more than {IN_TOLERANCE_V * 1e3:g} mV")
    if problems:
        raise OperatingPointError("invalid noise operating point: " + "; ".join(problems))


def check_stage(vdd, drives, x, vcm, out):
    """Raise unless the offset-storing stage integrates: az and cap open, tr, int and hold closed,
    x within 20 mV of vcm and out within 100 mV of vcm.

    drives maps each switch to its level shifter's output, V.
    """
    missing = [name for name in STAGE_OPEN + STAGE_CLOSED if name not in drives]
    if missing:
        raise OperatingPointError(f"operating point has no drive for {', '.join(missing)}")
    levels = numbers({"vdd": vdd, "x": x, "vcm": vcm, "out": out})
    levels.update(numbers({f"{name} drive": drives[name] for name in STAGE_OPEN + STAGE_CLOSED}))
    vdd = levels["vdd"]
    if vdd <= 0:
        raise OperatingPointError(f"operating point vdd = {vdd:.4g} V is not a supply")

    # collect every violation before raising
    problems = []
    for name in STAGE_OPEN:
        level = levels[f"{name} drive"]
        if level > OPEN_SHARE * vdd + _ROUNDING_V:
            problems.append(f"{name} is not open (drive {level:.4g} V, above {OPEN_SHARE:g} of vdd)")
    for name in STAGE_CLOSED:
        level = levels[f"{name} drive"]
        if level < CLOSED_SHARE * vdd - _ROUNDING_V:
            problems.append(f"{name} is not closed (drive {level:.4g} V, below {CLOSED_SHARE:g} of vdd)")
    offset = levels["x"] - levels["vcm"]
    if abs(offset) > X_TOLERANCE_V + _ROUNDING_V:
        problems.append(f"x lies {offset * 1e3:+.3g} mV from vcm = {levels['vcm']:.6g} V, "
                        f"more than {X_TOLERANCE_V * 1e3:g} mV")
    step = levels["out"] - levels["vcm"]
    if abs(step) > OUT_TOLERANCE_V + _ROUNDING_V:
        problems.append(f"out lies {step * 1e3:+.3g} mV from vcm, more than {OUT_TOLERANCE_V * 1e3:g} mV")
    if problems:
        raise OperatingPointError("invalid noise operating point of the stage: " + "; ".join(problems))

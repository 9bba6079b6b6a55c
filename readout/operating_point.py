# Noise operating point check

import math

from readout import ReadoutError

OUT_MIN_V = 0.85
OUT_MAX_V = 1.6
IN_TOLERANCE_V = 1e-3

# absorbs the rounding of a value printed right at a limit
_ROUNDING_V = 1e-9


class OperatingPointError(ReadoutError):
    pass


def check(out, inp, vref):
    """Raise unless out lies in the CTIA output window and in lies within 1 mV of vref."""
    values = {"out": out, "in": inp, "vref": vref}
    for name, value in values.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise OperatingPointError(f"operating point {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise OperatingPointError(f"operating point {name} is not finite: {value!r}")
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

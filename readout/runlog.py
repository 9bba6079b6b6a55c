# ngspice log values

import re
from pathlib import Path

from readout import ReadoutError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# meas and print write "name = value", echo may write "name = 1.7E+02"; ac results
# carry a zero imaginary part after a comma, and a vector from another plot a "tran1." prefix
_VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
_REAL = re.compile(rf"({NUMBER})(?:,-?0\.0*e\+00)?")
_FAILED = re.compile(r"\s*(?:error:\s*measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class RunLogError(ReadoutError):
    pass


class RunLog:
    def __init__(self, text, source="run log"):
        self.source = source
        self._last = {}
        self._invalid = {}

        for number, line in enumerate(text.splitlines(), start=1):
            failed = _FAILED.match(line)
            if failed:
                name = (failed[1] or failed[2]).lower()
                self._invalid.setdefault(name, f"its measure failed on line {number}")
                continue

            found = _VALUE.match(line)
            if not found:
                continue
            name = found[1].lower()
            real = _REAL.fullmatch(found[2])
            if real:
                self._last[name] = float(real[1])
            else:
                self._invalid.setdefault(name, f"line {number} gives {found[2]!r}, not a number")

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise RunLogError(f"cannot read {path}: {error.strerror or error}") from None
        return cls(text, str(path))

    def names(self):
        return sorted(set(self._last) | set(self._invalid))

    def value(self, name):
        name = name.lower()

        # a name is void once any of its lines failed, even if a later one holds a number
        if name in self._invalid:
            raise RunLogError(f"{self.source}: {name} is invalid ({self._invalid[name]})")
        if name not in self._last:
            raise RunLogError(f"{self.source}: {name} is missing")
        return self._last[name]

    def values(self, names):
        return {name.lower(): self.value(name) for name in names}


def read_values(path, names):
    return RunLog.read(path).values(names)

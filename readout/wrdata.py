# ngspice wrdata tables

import math
from pathlib import Path

import numpy as np

from readout import ReadoutError


class WrdataError(ReadoutError):
    pass


def _names(fields):
    """True for a line of vector names, whose first field starts with a letter, unlike any number."""
    return fields[0][0].isalpha() and fields[0].lower() not in ("nan", "inf", "infinity")


def read_table(path, columns=None, names=None, header="optional", min_rows=1):
    """Rows of an ngspice wrdata file as an array of shape (rows, columns).

    names are the column names that wr_vecnames writes on the first line. header is "required",
    "optional" (checked against names when present) or "none" (a first line of names is refused).
    """
    path = Path(path)
    if names is not None:
        names = [name.lower() for name in names]
        if columns is not None and columns != len(names):
            raise ValueError("columns and names disagree")
        columns = len(names)
    if header not in ("required", "optional", "none"):
        raise ValueError(f"header is {header!r}")
    if header == "required" and names is None:
        raise ValueError("a required header needs the column names")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error.strerror or error}") from None

    rows = []
    header_seen = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue

        # check the vector names on the first line
        if not rows and not header_seen and _names(fields):
            if header == "none" or names is None:
                raise WrdataError(f"{path} line {number}: a line of names where numbers were expected: "
                                  f"{line.strip()!r}")
            if [field.lower() for field in fields] != names:
                raise WrdataError(f"{path} line {number}: columns are {' '.join(fields)}, "
                                  f"expected {' '.join(names)}")
            header_seen = True
            continue
        if header == "required" and not header_seen:
            raise WrdataError(f"{path} line {number}: no line of column names before the data")

        if columns is not None and len(fields) != columns:
            raise WrdataError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path} line {number}: not a row of numbers: {line.strip()!r}") from None
        if rows and len(row) != len(rows[0]):
            raise WrdataError(f"{path} line {number}: {len(row)} columns where the first row has {len(rows[0])}")
        if not all(map(math.isfinite, row)):
            raise WrdataError(f"{path} line {number}: a value is not finite: {line.strip()!r}")
        rows.append(row)

    if header == "required" and not header_seen:
        raise WrdataError(f"{path} has no line of column names")
    if len(rows) < min_rows:
        raise WrdataError(f"{path} holds {len(rows)} rows, expected at least {min_rows}")
    return np.array(rows, dtype=float)


def read_vectors(path, vectors, scale="time", header="optional", min_rows=1):
    """The scale and each vector of a wrdata file that writes every vector beside its own copy of the scale."""
    names = [part for vector in vectors for part in (scale, vector)]
    table = read_table(path, names=names, header=header, min_rows=min_rows)
    scales = table[:, 0::2]
    if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0):
        raise WrdataError(f"{path}: the {scale} columns differ")
    return table[:, 0], {vector.lower(): table[:, 2 * index + 1] for index, vector in enumerate(vectors)}

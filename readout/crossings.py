# Crossing corner summary

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from readout import ReadoutError
from readout.runlog import RunLog

ROOT = Path(__file__).resolve().parent.parent
LIMIT_FILES = (ROOT / "signoff" / "readout.limits.toml", ROOT / "signoff" / "readout.toml")
SAMPLES = 20


class CrossingsError(ReadoutError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    heading: str
    bench: str
    log: str
    value: str
    row: str = ""
    statistic: str = ""
    scale: float = 1.0
    style: str = ".1f"


FIGURES = (
    Figure("read_noise_mv", "Read noise (mV rms)", "signal", "post.log", "read_noise_mv", "read_noise", style=".2f"),
    Figure("snr", "SNR", "signal", "post.log", "snr", "snr"),
    Figure("cds_mv", "CDS output (mV)", "signal", "run.log", "cds_mv", "cds_high_gain"),
    Figure("dark_mv", "Dark (mV)", "dark", "run.log", "cds_mv", "dark", style=".2f"),
    Figure("gain_sigma_pct", "Gain sigma (%)", "gain", "run.log", "gain_mv_per_pa", "gain_sigma",
           "sigma/mean", 100.0, ".3f"),
    Figure("dark_mismatch_mv", "Worst dark, mismatch (mV)", "gain", "run.log", "dark_mv", "dark_mismatch",
           "largest magnitude", style=".2f"),
    Figure("inl_pct", "INL (% FS)", "linearity", "post.log", "inl_pct", "inl_low_gain", style=".4f"),
    Figure("pm_deg", "Phase margin (deg)", "stability", "run.log", "pm_deg", "phase_margin"),
    Figure("low_gain_mv", "Low-gain frame (mV)", "frame", "run.log", "low_gain_mv"),
    Figure("overload_mv", "Overload (mV)", "frame", "run.log", "overload_mv", "overload"),
    Figure("high_gain_mv", "High-gain frame (mV)", "frame", "run.log", "high_gain_mv", "function"),
    Figure("power_uw", "Power (uW)", "frame", "run.log", "power_uw", "power"),
)

# The doc's two tables
TABLES = (
    ("read_noise_mv", "snr", "cds_mv", "inl_pct", "pm_deg"),
    ("dark_mv", "gain_sigma_pct", "dark_mismatch_mv", "low_gain_mv", "overload_mv", "high_gain_mv", "power_uw"),
)


def limits(paths=LIMIT_FILES):
    """min and max of every spec row in the configuration files, by row name."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError(f"cannot read limits from {path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def figure_limits(figure, rows):
    if not figure.row:
        return None, None
    if figure.row not in rows:
        raise CrossingsError(f"{figure.name}: no spec row {figure.row}")
    return tuple(None if value is None else value * figure.scale for value in rows[figure.row])


def _number(log, name):
    value = log.value(name)
    if not math.isfinite(value):
        raise CrossingsError(f"{log.source}: {name} is {value}")
    return value


def _read_log(path):
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    return RunLog.read(path)


def _sample_folders(bench_folder, corner, samples):
    """The run folders of one corner's mismatch samples, which must be exactly 1 to samples."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = pattern.fullmatch(folder.name)
            if match:
                found[int(match[1])] = folder
    if sorted(found) != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, samples + 1)))
        raise CrossingsError(f"{bench_folder}: samples of {corner} are not 1 to {samples} "
                             f"(missing {missing or 'none'}, unexpected {extra or 'none'})")
    return [found[index] for index in sorted(found)]


def corner_figure(runs, figure, corner, samples=SAMPLES):
    """One figure at one corner from the run folders of make crossings."""
    bench_folder = Path(runs) / figure.bench / "spec" / figure.bench
    if not figure.statistic:
        log = _read_log(bench_folder / corner / figure.log)
        return _number(log, figure.value) * figure.scale

    values = [_number(_read_log(folder / figure.log), figure.value)
              for folder in _sample_folders(bench_folder, corner, samples)]
    if figure.statistic == "sigma/mean":
        mean = statistics.fmean(values)
        if not mean > 0:
            raise CrossingsError(f"{bench_folder}: mean {figure.value} at {corner} is {mean:g}")
        return statistics.stdev(values) / mean * figure.scale
    if figure.statistic == "largest magnitude":
        return max(abs(value) for value in values) * figure.scale
    raise ValueError(f"unknown statistic {figure.statistic!r}")


def worst(values, low, high):
    """Corner of the value nearest its limit: the lowest against a min, the highest against a max."""
    if low is None and high is None:
        return None
    margins = {}
    for corner, value in values.items():
        margin = math.inf
        if low is not None:
            margin = min(margin, value - low)
        if high is not None:
            margin = min(margin, high - value)
        margins[corner] = margin
    return min(margins, key=margins.get)


def gather(runs, corners, samples=SAMPLES):
    table = {figure.name: {} for figure in FIGURES}
    for corner in corners:
        print(f"crossings: reading {corner}", flush=True)
        for figure in FIGURES:
            table[figure.name][corner] = corner_figure(runs, figure, corner, samples)
    return table


def _format(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{_format(low)} to {_format(high)}"
    if low is not None:
        return f"at least {_format(low)}"
    if high is not None:
        return f"at most {_format(high)}"
    return ""


def write_csv(path, table, corners):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + [figure.name for figure in FIGURES])
        for corner in corners:
            writer.writerow([corner] + [f"{table[figure.name][corner]:.6g}" for figure in FIGURES])


def rst_table(table, corners, rows, figures=FIGURES):
    """list-table of the figures, a corner a row, with a closing row of limits."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {figure.heading}" for figure in figures]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines += [f"     - {table[figure.name][corner]:{figure.style}}" for figure in figures]
    lines.append("   * - Limit")
    for figure in figures:
        text = limit_text(*figure_limits(figure, rows))
        lines.append(f"     - {text}" if text else "     -")
    return "\n".join(lines) + "\n"


def worst_lines(table, rows):
    lines = []
    for figure in FIGURES:
        values = table[figure.name]
        corner = worst(values, *figure_limits(figure, rows))
        if corner is None:
            lines.append(f"{figure.name}: {min(values.values()):{figure.style}} to "
                         f"{max(values.values()):{figure.style}}, no limit")
        else:
            limit = limit_text(*figure_limits(figure, rows))
            lines.append(f"{figure.name}: worst {values[corner]:{figure.style}} at {corner} ({limit})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.crossings",
                                     description="Gather the figures of make crossings into one table.")
    parser.add_argument("runs", type=Path, help="folder of the crossing runs, build/crossings")
    parser.add_argument("--corners", required=True, help="crossing corners, with commas between them")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--rst", type=Path, help="the same table as reStructuredText for doc/crossings.rst")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if not corners:
            raise CrossingsError("no corner given")
        rows = limits()
        table = gather(arguments.runs, corners, arguments.samples)
    except ReadoutError as error:
        print(f"readout.crossings: {error}", file=sys.stderr)
        return 1

    # Write the tables
    write_csv(arguments.csv, table, corners)
    by_name = {figure.name: figure for figure in FIGURES}
    text = "\n".join(rst_table(table, corners, rows, [by_name[name] for name in names]) for names in TABLES)
    if arguments.rst:
        arguments.rst.write_text(text)
    print(f"crossings: {len(corners)} corners into {arguments.csv}")
    print(text)
    for line in worst_lines(table, rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

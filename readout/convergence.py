# Integration method and MIM series resistor convergence

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from readout import ReadoutError
from readout.mim_series import MODEL, MimSeriesError, listed_devices, read_text, spice_number, units
from readout.runlog import RunLog

METHODS = ("gear", "trap")
SERIES = ("10", "1k", "bare")
SERIES_OHMS = {"10": 10.0, "1k": 1000.0}

# The decks run at 10 Ohm, which must agree with the resistor left out under both methods. 1 kOhm
# is printed as a record only: with the 100 fF holds and the 0.8 pF load it gives 0.1 to 0.8 ns,
# near the 2 ns switch edges, so it changes the circuit rather than the numerics.
JUDGED_SERIES = ("10", "bare")

# figure of each bench, and the spread that the variants must stay within
BENCHES = {"dark": "cds_mv", "signal": "cds_mv"}
DARK_SPREAD_MV = 0.05
SIGNAL_SPREAD_PCT = 0.1

NETLISTS = ("run.sp", "cells.spice")
_OPTION_METHOD = re.compile(r"(?i)^(\s*\.options?\b.*\bmethod\s*=\s*)(\w+)")
_MIM_SHELL = re.compile(r"(?i)^\s*shell\s+PYTHONPATH=(\S+)\s+python3\s+-m\s+readout\.mim_series\s")
_LISTING = re.compile(r"(?i)^\s*listing\s+expand\s*>\s*mim_listing\.txt\s*$")
_MIM_LINE = re.compile(r"(?i)readout\.mim_series|mim_alter\.cmd|mim_checked\.cmd")
_PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
_MIM_ECHO = re.compile(r"mim series: (\d+) cap_cmim units at (\S+) Ohm")
_BARE_ECHO = re.compile(r"mim bare: (\d+) cmim_core capacitors without series resistor")


class ConvergenceError(ReadoutError):
    pass


def set_method(deck, method):
    """The deck with its .option method replaced; it must name exactly one."""
    lines = deck.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if _OPTION_METHOD.match(line)]
    if len(found) != 1:
        raise ConvergenceError(f"the deck names the integration method {len(found)} times, expected once")
    index = found[0]
    lines[index] = _OPTION_METHOD.sub(lambda match: match[1] + method, lines[index], count=1)
    return "".join(lines)


def set_ohms(deck, ohms):
    """The deck with every mim_series step run at ohms."""
    lines = deck.splitlines(keepends=True)
    count = 0
    for index, line in enumerate(lines):
        if not _MIM_SHELL.match(line):
            continue
        if "--ohms" in line:
            raise ConvergenceError(f"deck line {index + 1} already sets --ohms")
        lines[index] = line.rstrip("\n") + f" --ohms {ohms:g}\n"
        count += 1
    if count < 1:
        raise ConvergenceError("the deck never runs mim_series, so it alters no series resistor")
    return "".join(lines)


def bare_netlist(text, source="netlist"):
    """The netlist with every cap_cmim instance written as its own cmim_core capacitor, and the count."""
    lines = text.splitlines(keepends=True)
    count = 0
    for index, line in enumerate(lines):
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.+" or "cap_cmim" not in (word.lower() for word in words):
            continue

        # Split an X line into nodes, subcircuit and parameters
        number = index + 1
        if words[0][0].lower() != "x":
            raise ConvergenceError(f"{source} line {number}: cap_cmim outside an X instance: {line.strip()!r}")
        first_parameter = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if words[first_parameter - 1].lower() != "cap_cmim" or first_parameter != 4:
            raise ConvergenceError(f"{source} line {number}: not a two-terminal cap_cmim unit: {line.strip()!r}")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise ConvergenceError(f"{source} line {number}: a cap_cmim unit continued on the next line")
        parameters = dict((name.lower(), value) for name, value in
                          _PARAMETER.findall(" ".join(words[first_parameter:])))
        if sorted(parameters) != ["l", "w"]:
            raise ConvergenceError(f"{source} line {number}: cap_cmim with parameters {sorted(parameters)}, "
                                   f"expected l and w alone")

        # Write the kit's C1 with l and w in um, as its subcircuit does, and no R1
        length = spice_number(parameters["l"]) / 1e-6
        width = spice_number(parameters["w"]) / 1e-6
        lines[index] = (f"C{words[0]} {words[1]} {words[2]} {MODEL} l={length:.12g} w={width:.12g} scale=1\n")
        count += 1
    return "".join(lines), count


def bare_deck(deck, units_expected):
    """The deck with its mim_series steps replaced by a check that every unit is bare."""
    lines = deck.splitlines(keepends=True)
    root = next((match[1] for match in map(_MIM_SHELL.match, lines) if match), None)
    listings = [index for index, line in enumerate(lines) if _LISTING.match(line)]
    if root is None or len(listings) != 1:
        raise ConvergenceError("the deck has no single mim_series step to replace")
    check = (f"listing expand > mim_listing.txt\n"
             f"shell PYTHONPATH={root} python3 -m readout.convergence bare mim_listing.txt "
             f"{units_expected} mim_bare.cmd\n"
             f"source mim_bare.cmd\n")
    result = []
    for index, line in enumerate(lines):
        if index == listings[0]:
            result.append(check)
        elif not _MIM_LINE.search(line):
            result.append(line)
    return "".join(result)


def _listing_capacitors(listing):
    """name -> (nodes, parameters) of every cmim_core capacitor, and the names of every resistor."""
    listed_resistors, listed_capacitors = listed_devices(listing)
    capacitors = {}
    for _number, name, words in listed_capacitors:
        parameters = {key.lower(): spice_number(value)
                      for key, value in _PARAMETER.findall(" ".join(words[4:]))}
        capacitors[name] = (words[1:3], parameters)
    resistors = set(listed_resistors)
    return capacitors, resistors


def check_bare(listing, units_expected, source="listing"):
    """Number of bare cmim_core capacitors, once none of them is a kit unit and the count is right."""
    capacitors, resistors = _listing_capacitors(listing)
    for name in capacitors:
        if name.startswith("c.") and name.endswith(".c1") and "r." + name[2:-3] + ".r1" in resistors:
            raise ConvergenceError(f"{source}: {name} is still a kit cap_cmim unit with its series resistor")
    if len(capacitors) != units_expected:
        raise ConvergenceError(f"{source}: {len(capacitors)} {MODEL} capacitors, expected {units_expected}")
    return len(capacitors)


def bare_main(listing_path, units_expected, script_path):
    script = Path(script_path)
    script.unlink(missing_ok=True)
    try:
        count = check_bare(read_text(listing_path), int(units_expected), listing_path)
    except (ReadoutError, ValueError) as error:
        print(f"Error: mim bare: {error}", flush=True)
        return 1
    script.write_text(f"*ng_script\necho mim bare: {count} {MODEL} capacitors without series resistor\n")
    return 0


def make_variant(source, target, method, series):
    """Copy a signoff run folder into target and rewrite it; the number of MIM units it holds."""
    source, target = Path(source), Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in source.iterdir():
        if item.is_symlink():
            os.symlink(os.readlink(item), target / item.name)
        elif item.name in NETLISTS:
            shutil.copy(item, target / item.name)

    texts = {name: read_text(target / name) for name in NETLISTS}
    units_expected = len(units(read_text(source / "mim_listing.txt"), str(source / "mim_listing.txt")))
    texts["run.sp"] = set_method(texts["run.sp"], method)
    if series == "bare":
        rewritten = 0
        for name in NETLISTS:
            texts[name], count = bare_netlist(texts[name], str(target / name))
            rewritten += count
        if rewritten == 0:
            raise ConvergenceError(f"{source}: no cap_cmim instance to rewrite")
        texts["run.sp"] = bare_deck(texts["run.sp"], units_expected)
    else:
        texts["run.sp"] = set_ohms(texts["run.sp"], SERIES_OHMS[series])
    for name, text in texts.items():
        (target / name).write_text(text)
    return units_expected


def check_log(text, series, units_expected, source="log"):
    """Fail unless the log shows every unit at the variant's resistance, or bare."""
    if series == "bare":
        found = _BARE_ECHO.findall(text)
        if not found or any(int(count) != units_expected for count in found):
            raise ConvergenceError(f"{source}: no check that all {units_expected} units are bare")
        if _MIM_ECHO.search(text):
            raise ConvergenceError(f"{source}: the bare deck still altered series resistors")
        return
    found = _MIM_ECHO.findall(text)
    if not found:
        raise ConvergenceError(f"{source}: no read-back of the series resistors")
    for count, ohms in found:
        if int(count) != units_expected or abs(spice_number(ohms) - SERIES_OHMS[series]) > 1e-9 * SERIES_OHMS[series]:
            raise ConvergenceError(f"{source}: {count} units at {ohms} Ohm, expected {units_expected} "
                                   f"at {SERIES_OHMS[series]:g} Ohm")


def run_variant(folder, spiceinit, figure, series, units_expected):
    """Run ngspice in folder and return (the figure's value, seconds)."""
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spiceinit).resolve()))
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment).returncode
    seconds = time.monotonic() - start
    text = read_text(folder / "run.log")
    if status != 0:
        raise ConvergenceError(f"{folder}: ngspice exited with {status}")
    errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise ConvergenceError(f"{folder}: {errors[0]}")
    check_log(text, series, units_expected, str(folder / "run.log"))
    return RunLog(text, str(folder / "run.log")).value(figure), seconds


def spreads(results, judged=JUDGED_SERIES):
    """Spread of each bench over the variants of the judged series: mV for dark, percent of the mean for signal."""
    figures = {}
    for (bench, _method, series), (value, _seconds) in results.items():
        if series in judged:
            figures.setdefault(bench, []).append(value)
    spread = {}
    for bench, values in figures.items():
        width = max(values) - min(values)
        spread[bench] = width if bench == "dark" else 100 * width / (sum(values) / len(values))
    return spread


def run_folder(bench_folder, corner=None):
    """The bench's run folder of that corner, or its only one."""
    if corner:
        folders = [bench_folder / corner]
    else:
        folders = sorted(path for path in bench_folder.glob("*") if path.is_dir())
    if len(folders) != 1 or not (folders[0] / "run.sp").is_file():
        raise ConvergenceError(f"{bench_folder}: expected one run folder with a run.sp, found "
                               f"{[path.name for path in folders]}")
    return folders[0]


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv and argv[0] == "bare":
        if len(argv) != 4:
            print("usage: python3 -m readout.convergence bare LISTING UNITS SCRIPT", file=sys.stderr)
            return 2
        return bare_main(*argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m readout.convergence",
                                     description="Rerun signoff's decks with other integration methods "
                                                 "and MIM series resistors, and compare their figures.")
    parser.add_argument("runs", type=Path, help="signoff sim --out folder that holds spec/ and spice/")
    parser.add_argument("--corner", help="run folder name of each bench; by default its only one")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    # Write every variant's folder
    variants = {}
    try:
        for bench in BENCHES:
            source = run_folder(arguments.runs / "spec" / bench, arguments.corner)
            for method in METHODS:
                for series in SERIES:
                    folder = arguments.out / f"{bench}.{method}.{series}"
                    units_expected = make_variant(source, folder, method, series)
                    variants[(bench, method, series)] = (folder, units_expected)
    except (ReadoutError, OSError) as error:
        print(f"readout.convergence: {error}", file=sys.stderr)
        return 1

    # Run them, at most jobs at once
    def run(key):
        folder, units_expected = variants[key]
        print(f"convergence: running {folder.name}", flush=True)
        result = run_variant(folder, arguments.runs / "spice", BENCHES[key[0]], key[2], units_expected)
        print(f"convergence: {folder.name} {BENCHES[key[0]]} = {result[0]:.6g} in {result[1]:.1f} s", flush=True)
        return result

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(run, key) for key in variants}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except ReadoutError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"readout.convergence: {failure}", file=sys.stderr)
        return 1

    # Write the record and the spread
    with open(arguments.out / "convergence.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "method", "series", "figure", "value", "seconds"])
        for (bench, method, series), (value, seconds) in results.items():
            writer.writerow([bench, method, series, BENCHES[bench], f"{value:.6g}", f"{seconds:.1f}"])

    spread = spreads(results)
    print(f"{'bench':<8}{'method':<8}{'series':<8}{'value':>12}{'seconds':>10}")
    for (bench, method, series), (value, seconds) in results.items():
        print(f"{bench:<8}{method:<8}{series:<8}{value:>12.4f}{seconds:>10.1f}")

    # Separate the method from the series resistor
    for bench in BENCHES:
        for series in SERIES:
            values = [results[(bench, method, series)][0] for method in METHODS]
            print(f"{bench} {series}: {' - '.join(METHODS)} = {values[0] - values[1]:+.4g}")

    every = spreads(results, SERIES)
    for bench, unit in (("dark", "mV"), ("signal", "%")):
        print(f"{bench} spread with 1 kOhm too, a record only: {every[bench]:.4g} {unit}")

    verdict = 0
    for bench, limit, unit in (("dark", DARK_SPREAD_MV, "mV"), ("signal", SIGNAL_SPREAD_PCT, "%")):
        agreed = spread[bench] <= limit
        print(f"{bench} spread over gear and trap, 10 Ohm and left out, {spread[bench]:.4g} {unit} (at most {limit:g} {unit}): "
              f"{'agrees' if agreed else 'DIFFERS'}")
        verdict |= 0 if agreed else 1
    return verdict


if __name__ == "__main__":
    sys.exit(main())

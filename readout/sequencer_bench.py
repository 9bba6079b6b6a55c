# Sequencer testbench and reset test in Icarus

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from readout import ReadoutError

ROOT = Path(__file__).resolve().parents[1]

# Typical model parameters for the logic benches, made by make model-params
MODEL_PARAMS = ROOT / "model" / "params_tt.txt"

# name, top file, files beside the sequencer, figure, the line that the bench prints for each count
BENCHES = (
    ("tb_sequencer", "rtl/tb_sequencer.sv", ("model/channel.sv",), "failures", "FAIL"),
    ("tb_reset", "rtl/tb_reset.sv", (), "unknown_outputs", "UNKNOWN"),
)


def read_count(text, name, marker, source):
    """The count printed as 'name = N', once, which must equal the number of marker lines."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(.*?)\s*")
    values = [found[1] for line in text.splitlines() if (found := pattern.fullmatch(line))]
    if not values:
        raise ReadoutError(f"{source}: no '{name} = N' line, so the bench did not finish")
    if len(values) > 1:
        raise ReadoutError(f"{source}: '{name}' is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise ReadoutError(f"{source}: {name} is {values[0]!r}, not a count")

    count = int(values[0])
    marked = sum(1 for line in text.splitlines() if line.startswith(marker + " "))
    if marked != count:
        raise ReadoutError(f"{source}: {name} is {count} but {marked} lines begin with {marker}")
    return count


def run(command, log):
    """Run a tool, keep its output in log, and fail on a non-zero exit."""
    print("$", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ReadoutError(f"cannot run {command[0]}: {error.strerror or error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        print(text.rstrip())
        raise ReadoutError(f"{command[0]} exited with {result.returncode} (log in {log})")
    return text


def run_bench(work, name, top, files, figure, marker, model=None, sequencer=None):
    """Compile and run one bench, echo what it printed but its figure, and return the figure."""
    if model is not None:
        files = tuple(model if path == "model/channel.sv" else path for path in files)
    sources = [ROOT / top, sequencer or ROOT / "rtl/sequencer.sv", *(ROOT / path for path in files)]
    for source in sources:
        if not source.is_file():
            raise ReadoutError(f"{source} is missing")

    program = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", program, *sources], work / f"{name}.compile.log")
    if not MODEL_PARAMS.is_file():
        raise ReadoutError(f"{MODEL_PARAMS} is missing")
    text = run(["vvp", "-n", program, f"+model_params={MODEL_PARAMS}"], work / f"{name}.log")

    figure_line = re.compile(rf"\s*{re.escape(figure)}\s*=")
    for line in text.splitlines():
        if not figure_line.match(line):
            print(f"  {line}")
    return read_count(text, figure, marker, f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer testbench and reset test in Icarus.")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/sequencer)")
    parser.add_argument("--model", type=Path, help="channel model in place of model/channel.sv")
    parser.add_argument("--only", choices=[bench[0] for bench in BENCHES], help="run one of the two")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    model = args.model.resolve() if args.model else None

    figures = {}
    try:
        for name, top, files, figure, marker in BENCHES:
            if args.only and name != args.only:
                continue
            print(f"== {name}", flush=True)
            figures[figure] = run_bench(work, name, top, files, figure, marker, model)
    except ReadoutError as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

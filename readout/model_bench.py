# Model bench: block runs, model frame and transistor frame at one corner

import os
import re
import subprocess
import sys
from pathlib import Path

from readout import ReadoutError
from readout import model_params
from readout.runlog import RunLog

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SEQUENCER_VVP = "sequencer_cosim.vvp"
MODEL_VVP = "tb_frame.vvp"
MODEL_SOURCES = ("model/tb_frame.sv", "model/channel.sv", "rtl/sequencer.sv")
SEQUENCER_SOURCES = ("rtl/sequencer_cosim.sv", "rtl/sequencer.sv")

_ERROR = re.compile(r"^\s*(error\b|vvp error|.*: error:|.*simulation\(s\) aborted|.*could not be simulated)", re.I)


class BenchError(ReadoutError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def run(command, log, cwd, quiet=False):
    """Run one tool, keep its output in log and fail on a non-zero exit or an error line."""
    if not quiet:
        print(f"model bench: running {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out,
                                stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    for number, line in enumerate(text.splitlines(), start=1):
        if _ERROR.match(line):
            raise BenchError(f"{log} line {number}: {line.strip()}")
    return text


def write_deck(template, path, fields):
    text = (DECKS / template).read_text()
    for name, value in fields.items():
        text = text.replace(f"${name}", str(value))
    leftover = re.search(r"\$[A-Z_]+", text)
    if leftover:
        raise BenchError(f"{template}: {leftover[0]} is not filled in")
    Path(path).write_text(text)


def write_sequencer(run_dir):
    """Copy the sequencer driver with its d_cosim path written out in lower case."""
    text = (ROOT / "benches" / "sequencer.spice").read_text()
    pattern = re.compile(r'sim_args=\["[^"]*"\]')
    if len(pattern.findall(text)) != 1:
        raise BenchError("benches/sequencer.spice must hold exactly one d_cosim sim_args")
    text = pattern.sub(f'sim_args=["./{SEQUENCER_VVP}"]', text)
    (run_dir / "sequencer.spice").write_text(text)


def write_mim_series(run_dir):
    """Copy the MIM series include with the project's root written out, as signoff does for its decks."""
    text = (ROOT / "benches" / "mim_series.spice").read_text().replace("$ROOT", str(ROOT))
    (run_dir / "mim_series.spice").write_text(text)


def model_frame(vvp, params_file, run_dir, log_name="model.log", settings=(), quiet=False):
    """CDS output of the model's last frame, mV."""
    command = ["vvp", "-n", vvp, f"+model_params={params_file}", *settings]
    text = run(command, run_dir / log_name, run_dir, quiet)
    if "cds_mv" not in RunLog(text).names():
        raise BenchError(f"the model printed no CDS output, see {run_dir / log_name}")
    return RunLog(text, str(run_dir / log_name)).value("cds_mv")


def compile_model(output, cwd):
    run(["iverilog", "-g2012", "-o", output, *[ROOT / source for source in MODEL_SOURCES]],
        Path(output).with_suffix(".iverilog.log"), cwd)


def error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise BenchError(f"the transistor frame reads {transistor_mv} mV, which is no high-gain output")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    fields = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "PDK_ROOT": environment("PDK_ROOT"),
        "ROOT": ROOT,
        "RUN": run_dir,
    }

    # Build the sequencer and the model from source
    run(["iverilog", "-g2012", "-o", run_dir / SEQUENCER_VVP, *[ROOT / s for s in SEQUENCER_SOURCES]],
        run_dir / "sequencer.iverilog.log", run_dir)
    compile_model(run_dir / MODEL_VVP, run_dir)
    write_sequencer(run_dir)
    write_mim_series(run_dir)

    # Simulate the blocks
    for deck in ("blocks", "switches", "frame"):
        write_deck(f"{deck}.spice", run_dir / f"{deck}.sp", fields)
    run(["ngspice", "-b", run_dir / "blocks.sp"], run_dir / "blocks.log", run_dir)
    run(["ngspice", "-b", run_dir / "switches.sp"], run_dir / "switches.log", run_dir)

    # Turn them into model parameters
    params = model_params.read_block_runs(
        run_dir / "blocks.log", run_dir / "switches.log", run_dir / "ota_swing.txt",
        run_dir / "follower.txt", ROOT / "cells" / "channel.spice", temp_c)
    params_file = run_dir / "model_params.txt"
    model_params.write_parameters(params, params_file)
    tau_tracking, tau_held, beta = model_params.loop_time_constants(params)
    print(f"model bench: Cfb {params['cfb'] * 1e15:.4f} fF, Cf {params['cf'] * 1e15:.3f} fF, "
          f"A0*beta {params['a0'] * beta:.1f}, tau {tau_tracking * 1e6:.2f} us tracking and "
          f"{tau_held * 1e6:.2f} us with sr open, window {params['window_low']:.3f} to "
          f"{params['window_high']:.3f} V, hr up to {params['hr_max']:.3f} V", flush=True)

    # Run the model, then the transistors, on one high-gain frame at 20 pA
    model_mv = model_frame(run_dir / MODEL_VVP, params_file, run_dir)
    text = run(["ngspice", "-b", run_dir / "frame.sp"], run_dir / "frame.log", run_dir)
    transistor_mv = RunLog(text, str(run_dir / "frame.log")).value("transistor_mv")

    print(f"model_mv = {model_mv:.4f}")
    print(f"transistor_mv = {transistor_mv:.4f}")
    print(f"error_pct = {error_pct(model_mv, transistor_mv):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReadoutError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)

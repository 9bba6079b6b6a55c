# Model bench: block runs, model frames and transistor frames at one corner

import argparse
import os
import re
import resource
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

# Each build of the channel: its block decks, its readout include for the transistor frame and
# what that frame reads, when rst_n is released, and what the model adds to its sources. The
# offset-storing decks release rst_n 20 us later, because the stage's amplifier takes up to about
# 11 us to come up from 0 V (benches/os/column.spice).
VARIANTS = {
    "passive": {
        "decks": ("blocks", "switches", "cds"),
        "channel": "readout.spice",
        "readout": "v(outs) - v(outr)",
        "probes": "v(outs) v(outr)",
        "release_us": 0.2,
        "sources": (),
        "defines": (),
    },
    "os": {
        "decks": ("blocks", "switches", "cds_os"),
        "channel": "readout_os.spice",
        "readout": "v(vcm) - v(out)",
        "probes": "v(vcm) v(out)",
        "release_us": 20.2,
        "sources": ("model/cds_os.sv",),
        "defines": ("-Ptb_frame.OFFSET_STORING=1",),
    },
}

# Frames of the comparison: name, photocurrent in pA, n_int
FRAMES = (("high", 20.0, 20), ("low_light", 5.0, 20), ("nint10", 20.0, 10), ("nint40", 20.0, 40))
DARK_FRAME = ("dark", 0.0, 20)

# Frame timing of the transistor deck, us: the first frame starts on the clock edge 2.3 us after
# rst_n's release, after reset, gain release and settle (4 + 5 + 40 cycles) and n_int cycles it
# reads 2 us into valid. The margin lets a frame that starts two cycles later still finish inside
# the transient.
FRAME_AFTER_RELEASE_US = 2.3
FRAME_FIXED_CYCLES = 4 + 5 + 40
READ_DELAY_US = 2.0
END_MARGIN_US = 7.5

# Model and transistor frames must read at the same valid edge
READ_TIME_TOLERANCE_US = 0.1

_TEMP = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", re.M)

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


def model_frame(vvp, params_file, run_dir, log_name="model.log", settings=(), quiet=False, read_time=False,
                stage_file=None):
    """CDS output of the model's last frame, mV, and with read_time the start of its read, us.

    stage_file is the offset-storing stage's parameter file, for a model built with that stage.
    """
    command = ["vvp", "-n", vvp, f"+model_params={params_file}", *settings]
    if stage_file is not None:
        command.append(f"+stage_params={stage_file}")
    text = run(command, run_dir / log_name, run_dir, quiet)
    if "cds_mv" not in RunLog(text).names():
        raise BenchError(f"the model printed no CDS output, see {run_dir / log_name}")
    log = RunLog(text, str(run_dir / log_name))
    return (log.value("cds_mv"), log.value("t_read_us")) if read_time else log.value("cds_mv")


def simulated_temperature(text, source):
    """The one temperature at which an ngspice log ran its analyses, C."""
    found = {float(value) for value in _TEMP.findall(text)}
    if len(found) != 1:
        raise BenchError(f"{source} names {len(found)} analysis temperatures, expected one")
    return found.pop()


def check_temperature(text, source, temp_c):
    simulated = simulated_temperature(text, source)
    if abs(simulated - temp_c) > 1e-3:
        raise BenchError(f"{source} ran at {simulated:g} C, not at the bench's {temp_c:g} C")


def stop_time_us(n_int, release_us=VARIANTS["passive"]["release_us"]):
    return release_us + FRAME_AFTER_RELEASE_US + FRAME_FIXED_CYCLES + n_int + READ_DELAY_US + END_MARGIN_US


def compile_model(output, cwd, variant="passive"):
    build = VARIANTS[variant]
    sources = MODEL_SOURCES + build["sources"]
    run(["iverilog", "-g2012", *build["defines"], "-o", output, *[ROOT / source for source in sources]],
        Path(output).with_suffix(".iverilog.log"), cwd)


def error_pct(model_mv, transistor_mv):
    """Signed error of the model against the transistors, % of the transistors' output."""
    if not transistor_mv > 0:
        raise BenchError(f"the transistor frame reads {transistor_mv} mV, which is no high-gain output")
    return 100.0 * (model_mv - transistor_mv) / transistor_mv


def compare(name, light_pa, n_int, run_dir, fields, params_file, temp_c, stage_file=None, release_us=0.2):
    """Model and transistor CDS outputs of one high-gain frame, mV."""
    suffix = "" if name == "high" else f"_{name}"
    settings = [f"+iph_pa={light_pa:g}", f"+n_int={n_int}", f"+release_us={release_us:g}"]
    model_mv, model_read_us = model_frame(run_dir / MODEL_VVP, params_file, run_dir, f"model{suffix}.log",
                                          settings, read_time=True, stage_file=stage_file)

    deck = run_dir / f"frame{suffix}.sp"
    write_deck("frame.spice", deck, fields | {"LIGHT_PA": f"{light_pa:g}", "N_INT": n_int,
                                              "STOP_US": f"{stop_time_us(n_int, release_us):g}u",
                                              "RELEASE_START": f"{release_us:g}u",
                                              "RELEASE_STOP": f"{release_us + 0.01:g}u"})
    log = run_dir / f"frame{suffix}.log"
    text = run(["ngspice", "-b", deck], log, run_dir)
    check_temperature(text, log, temp_c)
    transistors = RunLog(text, str(log))
    transistor_mv = transistors.value("transistor_mv")
    transistor_read_us = transistors.value("t_read_us")
    if abs(model_read_us - transistor_read_us) > READ_TIME_TOLERANCE_US:
        raise BenchError(f"{name} frame: the model reads at {model_read_us:.3f} us and the transistors at "
                         f"{transistor_read_us:.3f} us")
    print(f"model bench: {name} frame, {light_pa:g} pA, n_int {n_int}: model {model_mv:.3f} mV, "
          f"transistors {transistor_mv:.3f} mV", flush=True)
    return model_mv, transistor_mv


def print_figures(prefix, model_mv, transistor_mv, dark=False):
    """Both outputs, the signed error, and the magnitude that the rows judge."""
    print(f"{prefix}model_mv = {model_mv:.4f}")
    print(f"{prefix}transistor_mv = {transistor_mv:.4f}")
    if dark:
        print(f"{prefix}error_signed_mv = {model_mv - transistor_mv:+.4f}")
        print(f"{prefix}error_mv = {abs(model_mv - transistor_mv):.4f}")
    else:
        signed = error_pct(model_mv, transistor_mv)
        print(f"{prefix}error_signed_pct = {signed:+.4f}")
        print(f"{prefix}error_pct = {abs(signed):.4f}")


def print_parameters(params):
    """The CTIA's main parameters, and the passive CDS's where the file holds them."""
    beta = params["cfb"] / (params["cpd"] + params["cin_high"] + params["cfb"])
    text = (f"model bench: Cfb {params['cfb'] * 1e15:.4f} fF, Cf {params['cf'] * 1e15:.3f} fF, "
            f"A0*beta {model_params.a0_at(params, 0.9) * beta:.1f} at 0.9 V and "
            f"{model_params.a0_at(params, 1.5) * beta:.1f} at 1.5 V, tau "
            f"{model_params.ctia_time_constant(params) * 1e6:.2f} us tracking")
    if "cr" in params:
        text += f" and {model_params.loop_time_constants(params)[1] * 1e6:.2f} us with sr open"
    text += (f", sr kick {params['sr_kick'] * 1e3:+.3f} mV, window "
             f"{params['window_low']:.3f} to {params['window_high']:.3f} V")
    if "hr_max" in params:
        text += f", hr up to {params['hr_max']:.3f} V"
    print(text, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.model_bench")
    parser.add_argument("--dark", action="store_true", help="compare the dark frame only")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="passive",
                        help="os compares the offset-storing channel with its model")
    args = parser.parse_args(argv)
    build = VARIANTS[args.variant]

    run_dir = Path(environment("SIGNOFF_DIR"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    fields = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "PDK_ROOT": environment("PDK_ROOT"),
        "ROOT": ROOT,
        "RUN": run_dir,
        "CHANNEL": DECKS / build["channel"],
        "READOUT": build["readout"],
        "PROBES": build["probes"],
    }

    # Build the sequencer and the model from source
    run(["iverilog", "-g2012", "-o", run_dir / SEQUENCER_VVP, *[ROOT / s for s in SEQUENCER_SOURCES]],
        run_dir / "sequencer.iverilog.log", run_dir)
    compile_model(run_dir / MODEL_VVP, run_dir, args.variant)
    write_sequencer(run_dir)
    write_mim_series(run_dir)

    # Simulate the blocks at the bench's temperature
    logs = []
    for deck in build["decks"]:
        write_deck(f"{deck}.spice", run_dir / f"{deck}.sp", fields)
        text = run(["ngspice", "-b", run_dir / f"{deck}.sp"], run_dir / f"{deck}.log", run_dir)
        check_temperature(text, run_dir / f"{deck}.log", temp_c)
        logs.append(run_dir / f"{deck}.log")

    # Turn them into model parameters
    params_file = run_dir / "model_params.txt"
    stage_file = None
    if args.variant == "os":
        params, stage = model_params.read_os_runs(logs, run_dir / "ota_swing.txt",
                                                  ROOT / "cells" / "channel_os.spice", temp_c)
        stage_file = run_dir / "stage_params.txt"
        model_params.write_parameters(params, params_file, kind="ctia")
        model_params.write_parameters(stage, stage_file, kind="stage")
        print_parameters(params)
        print(f"model bench: stage gain {stage['stage_gain']:.4f}, output {stage['out_low']:.3f} to "
              f"{stage['out_high']:.3f} V about vcm {stage['vcm']:.3f} V, reset level capped at "
              f"{stage['cap_max']:.3f} V, pedestal {stage['pedestal_1'] * 1e3:+.3f} to "
              f"{stage[f'pedestal_{model_params.PEDESTAL_POINTS}'] * 1e3:+.3f} mV", flush=True)
    else:
        params = model_params.read_block_runs(logs, run_dir / "ota_swing.txt", run_dir / "follower.txt",
                                              ROOT / "cells" / "channel.spice", temp_c)
        model_params.write_parameters(params, params_file)
        print_parameters(params)

    # Run the model, then the transistors, on each frame
    if args.dark:
        print_figures("", *compare(*DARK_FRAME, run_dir, fields, params_file, temp_c, stage_file,
                                   build["release_us"]), dark=True)
    else:
        for name, light_pa, n_int in FRAMES:
            prefix = "" if name == "high" else f"{name}_"
            print_figures(prefix, *compare(name, light_pa, n_int, run_dir, fields, params_file, temp_c,
                                           stage_file, build["release_us"]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench: {usage.ru_utime + usage.ru_stime:.1f} s of CPU in the simulators", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ReadoutError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)

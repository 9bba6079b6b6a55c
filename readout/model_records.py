# Model records too long for sign-off

import argparse
import csv
import sys
from pathlib import Path

from readout import ReadoutError
from readout import model_params
from readout.model_bench import error_pct, model_frame
from readout.runlog import RunLog

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# High gain from dark to overload, low gain over its range
TRANSFER_PA = {0: [5.0 * k for k in range(41)], 1: [10.0 * k for k in range(31)]}

# 5 pA keeps the longest integration (255 cycles, after the 40-cycle settle) under 1.85 V, inside
# the output window at every corner, and the dark frames give each count's offset
N_INT_PA = (0.0, 5.0)
N_INT_COUNTS = (1, 2, 5, 10, 15, 20, 30, 40, 60, 80, 100, 128, 160, 200, 255)


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"model records: wrote {path} ({len(rows)} rows)", flush=True)


def frame(vvp, params, work, **settings):
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    return model_frame(Path(vvp).resolve(), Path(params).resolve(), work, "record.log", arguments, quiet=True)


def transfer(vvp, params, work, out):
    rows = []
    for gain_low, currents in TRANSFER_PA.items():
        print(f"model records: transfer in {'low' if gain_low else 'high'} gain", flush=True)
        for iph_pa in currents:
            rows.append((("high", "low")[gain_low], iph_pa,
                         round(frame(vvp, params, work, gain_low=gain_low, iph_pa=iph_pa), 4)))
    write_csv(out, ("gain", "iph_pa", "cds_mv"), rows)


def n_int(vvp, params, work, out):
    rows = []
    for iph_pa in N_INT_PA:
        print(f"model records: n_int from 1 to 255 at {iph_pa:g} pA", flush=True)
        for count in N_INT_COUNTS:
            rows.append((count, iph_pa, round(frame(vvp, params, work, n_int=count, iph_pa=iph_pa), 4)))
    write_csv(out, ("n_int", "iph_pa", "cds_mv"), rows)


def corners(vvp, runs, work, out, names=CORNERS):
    """High-gain output of the model at each corner's own parameters, beside that corner's transistors."""
    rows = []
    for corner in names:
        run_dir = Path(f"{runs}.{corner}") / "spec" / "model" / corner
        params = run_dir / "model_params.txt"
        model_params.read_parameters(params)
        transistor_mv = RunLog.read(run_dir / "frame.log").value("transistor_mv")
        model_mv = frame(vvp, params, work)
        signed = error_pct(model_mv, transistor_mv)
        rows.append((corner, round(model_mv, 4), round(transistor_mv, 4), round(signed, 4)))
        print(f"model records: {corner} model {model_mv:.2f} mV, transistors {transistor_mv:.2f} mV, "
              f"{signed:+.2f}%", flush=True)
    write_csv(out, ("corner", "model_mv", "transistor_mv", "error_signed_pct"), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.model_records")
    parser.add_argument("record", choices=("transfer", "n_int", "corners"))
    parser.add_argument("--vvp", required=True, help="compiled model frame testbench")
    parser.add_argument("--params", help="model parameter file of one corner (transfer, n_int)")
    parser.add_argument("--runs", help="prefix of the model bench's run folders, one a corner (corners)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    work = Path(args.out).resolve().parent
    work.mkdir(parents=True, exist_ok=True)
    if args.record == "corners":
        if not args.runs:
            parser.error("corners needs --runs")
        corners(args.vvp, args.runs, work, args.out)
        return
    if not args.params:
        parser.error(f"{args.record} needs --params")
    model_params.read_parameters(args.params)
    (transfer if args.record == "transfer" else n_int)(args.vvp, args.params, work, args.out)


if __name__ == "__main__":
    try:
        main()
    except (ReadoutError, OSError) as error:
        print(f"model records: error: {error}", file=sys.stderr)
        sys.exit(1)

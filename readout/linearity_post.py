# Linearity bench post-processing

import argparse
import re
import sys
from pathlib import Path

from readout import ReadoutError
from readout.linearity import inl_pct
from readout.runlog import RunLog

_FRAME_NAME = re.compile(r"(iph_pa|cds_mv)_(\d+)")


def read_frames(log):
    """Photocurrents (pA) and CDS outputs (mV) of frames 1, 2, ... from a RunLog."""
    indices = {"iph_pa": {}, "cds_mv": {}}
    for name in log.names():
        found = _FRAME_NAME.fullmatch(name)
        if found:
            index = int(found[2])
            if index in indices[found[1]]:
                raise ReadoutError(f"{log.source}: {name} and {indices[found[1]][index]} are the same frame")
            indices[found[1]][index] = name

    # demand contiguous frames from 1 with both values each
    count = len(indices["iph_pa"])
    expected = set(range(1, count + 1))
    for quantity, names in indices.items():
        if set(names) != expected:
            missing = sorted(expected - set(names))
            extra = sorted(set(names) - expected)
            raise ReadoutError(
                f"{log.source}: frames of {quantity} are not 1 to {count} "
                f"(missing {missing or 'none'}, unexpected {extra or 'none'})")

    currents = [log.value(indices["iph_pa"][k]) for k in sorted(expected)]
    outputs = [log.value(indices["cds_mv"][k]) for k in sorted(expected)]
    return currents, outputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.linearity_post",
                                     description="Print inl_pct of the linearity bench.")
    parser.add_argument("directory", type=Path, help="run folder that holds run.log")
    arguments = parser.parse_args(argv)

    try:
        log = RunLog.read(arguments.directory / "run.log")
        currents, outputs = read_frames(log)
        inl = inl_pct(currents, outputs)
    except ReadoutError as error:
        print(f"readout.linearity_post: {error}", file=sys.stderr)
        return 1

    print(f"inl_pct = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

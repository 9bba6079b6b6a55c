# Signal bench post-processing

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from readout import ReadoutError
from readout import operating_point
from readout.cds_noise import cds_variance
from readout.runlog import read_values
from readout.wrdata import read_vectors

ELEMENTARY_CHARGE = 1.602176634e-19

LOG_NAMES = ("cds_mv", "ts_us", "iph_pa", "idark_fa", "op_out_v", "op_in_v", "op_vref_v")
NOISE_VECTORS = ("onoise_spectrum", "inoise_spectrum")

ESTIMATE_NOTE = ("note: noise figures are estimates from .noise weighted by |2 sin(pi f Ts)|^2, "
                 "because ngspice has no periodic noise analysis")


class NoiseFileError(ReadoutError):
    pass


def read_noise_spectrum(path):
    """Frequency (Hz), onoise (V/rtHz) and inoise (A/rtHz) from a wrdata file of four columns."""
    freq, vectors = read_vectors(path, NOISE_VECTORS, scale="frequency")
    onoise, inoise = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    if np.any(onoise < 0) or np.any(inoise <= 0):
        raise NoiseFileError(f"{path}: onoise must not be negative and inoise must be positive")
    return freq, onoise, inoise


def estimate(values, freq, onoise, inoise):
    """Noise figures (mV rms) and SNR from the run's values and its noise spectrum."""
    ts = values["ts_us"] * 1e-6
    if values["iph_pa"] < 0 or values["idark_fa"] < 0:
        raise ReadoutError(f"photocurrent {values['iph_pa']} pA and dark current "
                           f"{values['idark_fa']} fA must not be negative")
    current = values["iph_pa"] * 1e-12 + values["idark_fa"] * 1e-15

    # circuit noise at the CDS output
    read_noise = math.sqrt(cds_variance(freq, onoise, ts))

    # detector shot noise through the simulated transimpedance onoise/inoise
    transimpedance = np.asarray(onoise) / np.asarray(inoise)
    shot_noise = math.sqrt(2 * ELEMENTARY_CHARGE * current * cds_variance(freq, transimpedance, ts))

    total_noise = math.hypot(read_noise, shot_noise)
    if not total_noise > 0:
        raise ReadoutError("total noise is zero, so no SNR can be given")
    return {
        "read_noise_mv": read_noise * 1e3,
        "shot_noise_mv": shot_noise * 1e3,
        "total_noise_mv": total_noise * 1e3,
        "snr": values["cds_mv"] / (total_noise * 1e3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.signal",
                                     description="Print the noise estimate and SNR of the signal bench.")
    parser.add_argument("directory", type=Path, help="run folder that holds run.log and noise.txt")
    arguments = parser.parse_args(argv)

    try:
        values = read_values(arguments.directory / "run.log", LOG_NAMES)
        operating_point.check(values["op_out_v"], values["op_in_v"], values["op_vref_v"])
        freq, onoise, inoise = read_noise_spectrum(arguments.directory / "noise.txt")
        figures = estimate(values, freq, onoise, inoise)
    except ReadoutError as error:
        print(f"readout.signal: {error}", file=sys.stderr)
        return 1

    print(ESTIMATE_NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

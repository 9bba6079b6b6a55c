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

# Offset-storing stage at the noise operating point: its supply, switch drives and levels
STAGE_DRIVES = ("az", "cap", "tr", "int", "hold")
STAGE_LOG_NAMES = ("op_vdd_v", "op_x_v", "op_vcm_v", "op_stage_v") + tuple(f"op_{name}_v" for name in STAGE_DRIVES)
NOISE_VECTORS = ("onoise_spectrum", "inoise_spectrum")

ESTIMATE_NOTE = ("note: noise figures are estimates from .noise weighted by |2 sin(pi f Ts)|^2, "
                 "because ngspice has no periodic noise analysis; the SNR takes the shot noise as a "
                 "Poisson count through the measured conversion gain, and the stationary shot noise "
                 "through the lagging loop is given beside it")


class NoiseFileError(ReadoutError):
    pass


def read_noise_spectrum(path):
    """Frequency (Hz), onoise (V/rtHz) and inoise (A/rtHz) from a wrdata file of four columns."""
    freq, vectors = read_vectors(path, NOISE_VECTORS, scale="frequency")
    onoise, inoise = vectors["onoise_spectrum"], vectors["inoise_spectrum"]
    if np.any(onoise < 0) or np.any(inoise <= 0):
        raise NoiseFileError(f"{path}: onoise must not be negative and inoise must be positive")
    return freq, onoise, inoise


def conversion_gain(cds_mv, iph_pa, ts):
    """Volts at the CDS output for each photoelectron collected over ts, from a lit transient."""
    if not ts > 0:
        raise ReadoutError(f"sample interval {ts} s must be positive")
    if not iph_pa > 0:
        raise ReadoutError(f"photocurrent {iph_pa} pA must be positive")
    if not cds_mv > 0:
        raise ReadoutError(f"CDS output {cds_mv} mV gives no conversion gain")
    return cds_mv * 1e-3 / (iph_pa * 1e-12 * ts / ELEMENTARY_CHARGE)


def poisson_shot(volts_per_electron, current, ts):
    """Rms (V) of a Poisson count of the charge current*ts through the conversion gain."""
    if current < 0:
        raise ReadoutError(f"current {current} A must not be negative")
    return volts_per_electron * math.sqrt(current * ts / ELEMENTARY_CHARGE)


def stationary_shot(freq, onoise, inoise, current, ts):
    """Rms (V) of the shot noise density 2qI through the simulated transimpedance, CDS-weighted."""
    transimpedance = np.asarray(onoise) / np.asarray(inoise)
    return math.sqrt(2 * ELEMENTARY_CHARGE * current * cds_variance(freq, transimpedance, ts))


def estimate(values, freq, onoise, inoise):
    """Noise figures (mV rms, electrons), conversion gain and SNR from the run's values and its noise spectrum.

    The SNR takes the detector's shot noise as a Poisson count of q(Iph + Idark)Ts through the
    conversion gain that the transient measured. The stationary figure, the shot noise density
    through the simulated transimpedance with the CDS weight, is given beside it. It reads lower
    because the loop's lag filters the last part of the integration out of the stationary picture.
    """
    ts = values["ts_us"] * 1e-6
    if values["idark_fa"] < 0:
        raise ReadoutError(f"dark current {values['idark_fa']} fA must not be negative")
    volts_per_electron = conversion_gain(values["cds_mv"], values["iph_pa"], ts)
    current = values["iph_pa"] * 1e-12 + values["idark_fa"] * 1e-15

    # circuit noise at the CDS output
    read_noise = math.sqrt(cds_variance(freq, onoise, ts))

    # detector shot noise, Poisson and stationary
    shot_noise = poisson_shot(volts_per_electron, current, ts)
    stationary = stationary_shot(freq, onoise, inoise, current, ts)

    total_noise = math.hypot(read_noise, shot_noise)
    return {
        "read_noise_mv": read_noise * 1e3,
        "shot_noise_mv": shot_noise * 1e3,
        "total_noise_mv": total_noise * 1e3,
        "snr": values["cds_mv"] / (total_noise * 1e3),
        "conversion_gain_uv_per_e": volts_per_electron * 1e6,
        "read_noise_e": read_noise / volts_per_electron,
        "shot_noise_stationary_mv": stationary * 1e3,
        "snr_stationary": values["cds_mv"] / (math.hypot(read_noise, stationary) * 1e3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.signal",
                                     description="Print the noise estimate and SNR of the signal bench.")
    parser.add_argument("directory", type=Path, help="run folder that holds run.log and noise.txt")
    parser.add_argument("--variant", choices=("passive", "os"), default="passive",
                        help="os also checks the offset-storing stage's operating point")
    arguments = parser.parse_args(argv)

    try:
        if arguments.variant == "os":
            values = read_values(arguments.directory / "run.log", LOG_NAMES + STAGE_LOG_NAMES)
            drives = {name: values[f"op_{name}_v"] for name in STAGE_DRIVES}
            operating_point.check_stage(values["op_vdd_v"], drives, values["op_x_v"], values["op_vcm_v"],
                                        values["op_stage_v"])
        else:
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

# Noise budget by device

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from readout import ReadoutError
from readout import operating_point
from readout.cds_noise import cds_variance
from readout.runlog import read_values
from readout.signal import (ESTIMATE_NOTE, conversion_gain, poisson_shot, read_noise_spectrum,
                            stationary_shot)

BOLTZMANN = 1.380649e-23

LOG_NAMES = ("op_out_v", "op_in_v", "op_vref_v", "open_out_v", "open_in_v", "open_vref_v",
             "idark_fa", "iph_pa", "temp_c", "cds_mv", "ts_us")

# drawn Cr and Cs of the CDS, whose sampled kT/C stands in for the switches' .noise part
HOLD_CAPACITANCE_F = (100e-15, 100e-15)

# generator suffixes of the PSP devices and of the kit's resistors
FLICKER_SUFFIXES = ("_flicker", "_1overf")
WHITE_SUFFIXES = ("_ibd", "_ibs", "_idid", "_ididedge", "_igd", "_igig", "_igs", "_rbulk",
                  "_rdrain", "_rgate", "_rjund", "_rjuns", "_rsource", "_rwell", "_thermal")

# groups in the order of the budget, with the gate net that marks each OTA device
GROUPS = {
    "input_pair": "OTA input pair",
    "folding_sinks": "OTA folding sinks",
    "pmos_mirror": "OTA PMOS mirror",
    "nmos_cascodes": "OTA NMOS cascodes",
    "pmos_cascodes": "OTA PMOS cascodes",
    "pair_cascodes": "OTA pair cascodes",
    "tail": "OTA tail source",
    "pair_dummies": "OTA pair dummies",
    "end_dummies": "OTA end dummies",
    "followers": "Source followers",
    "sampling_switches": "Sampling switches",
    "cds_capacitors": "CDS capacitors",
    "tnetwork": "T-network",
    "bias": "Bias",
    "level_shifters": "Level shifters",
    "bench_rref": "Bench Rref, 1 kOhm on vref",
    "bench_rref_out": "Bench Rref_out, 100 MOhm on iref",
    "bench_supplies": "Bench supply resistors",
    "bench_phase_drive": "Bench phase drive buffers",
}
BENCH_GROUPS = ("bench_rref", "bench_rref_out", "bench_supplies", "bench_phase_drive")
OTA_GATES = {
    "inp": "input_pair",
    "inn": "input_pair",
    "vbn": "folding_sinks",
    "mirror": "pmos_mirror",
    "vbnc": "nmos_cascodes",
    "vbpc": "pmos_cascodes",
    ("vss", "pmos"): "pair_cascodes",
    ("vss", "nmos"): "end_dummies",
    "vdd": "end_dummies",
    "vbp": "tail",
    "tail": "pair_dummies",
}
CHANNEL_BLOCKS = {
    "xbias": "bias",
    "xfollow_r": "followers",
    "xfollow_s": "followers",
    "xtnet": "tnetwork",
    "xshift_rst": "level_shifters",
    "xshift_gain": "level_shifters",
    "xshift_sr": "level_shifters",
    "xshift_ss": "level_shifters",
}
BENCH_DEVICES = {
    "rref": "bench_rref",
    "rref_out": "bench_rref_out",
    "rdd": "bench_supplies",
    "rddd": "bench_supplies",
}

# agreement asked of the spectra that must add up
POWER_TOLERANCE = 1e-6
VARIANCE_TOLERANCE = 0.01


class BudgetError(ReadoutError):
    pass


def read_raw(path):
    """Vector names and a points x vectors array from an ngspice ASCII raw file of real data."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}") from None

    head, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise BudgetError(f"{path}: no Values section, so not an ASCII raw file")
    fields = {}
    lines = head.splitlines()
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            variable_lines = lines[number + 1:]
            break
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise BudgetError(f"{path}: no Variables section")

    # check the header
    if fields.get("Flags") != "real":
        raise BudgetError(f"{path}: flags are {fields.get('Flags')!r}, expected real data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: the variable or point count is missing or garbled") from None
    if len(variable_lines) != count:
        raise BudgetError(f"{path}: {len(variable_lines)} variables listed, header says {count}")
    names = []
    for index, line in enumerate(variable_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise BudgetError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(parts[1].lower())

    # read each point: its index, then one value a variable
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise BudgetError(f"{path}: {len(tokens)} values, expected {points} points of {count}")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise BudgetError(f"{path}: point indices are out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError as error:
        raise BudgetError(f"{path}: a value is not a number ({error})") from None
    return names, data


def ota_gates(netlist_path):
    """Gate net of every device in the ota subcircuit of a run's netlist, by instance name."""
    path = Path(netlist_path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror or error}") from None

    # join continuation lines
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    gates = {}
    inside = False
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "ota":
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            if len(words) < 6:
                raise BudgetError(f"{path}: ota device line too short: {card.strip()!r}")
            gates[keyword] = words[2].lower()
    if not gates:
        raise BudgetError(f"{path}: no devices in a subcircuit named ota")
    return gates


def device_group(device, gates):
    """Budget group of a device named as in ngspice's noise vectors, e.g. n.xch.xota.x3.nsg13_hv_pmos."""
    parts = device.split(".")
    if len(parts) == 1:
        if device in BENCH_DEVICES:
            return BENCH_DEVICES[device]
        raise BudgetError(f"noise generator of an unknown bench element {device!r}")

    path = parts[1:-1]
    if path[0] == "xphase":
        return "bench_phase_drive"
    if path[0] != "xch" or len(path) < 2:
        raise BudgetError(f"noise generator outside the channel: {device!r}")
    block = path[1]
    if block == "xota":
        if len(path) < 3 or path[2] not in gates:
            raise BudgetError(f"OTA device {device!r} is not in the run's netlist")
        gate = gates[path[2]]
        kind = next((kind for kind in ("pmos", "nmos") if parts[-1].endswith(kind)), None)
        group = OTA_GATES.get((gate, kind), OTA_GATES.get(gate))
        if group is None:
            raise BudgetError(f"OTA device {device!r} has its gate on {gate!r}, which no group takes")
        return group
    if block == "xcds":
        return "sampling_switches" if len(path) > 2 and path[2].startswith("xms") else "cds_capacitors"
    if block in CHANNEL_BLOCKS:
        return CHANNEL_BLOCKS[block]
    raise BudgetError(f"noise generator of an unknown channel block: {device!r}")


def split_generators(names, data):
    """Device totals and their generators, checked to add up, from the noise1 vectors."""
    if "frequency" not in names or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise BudgetError("the raw file lacks frequency, onoise_spectrum or inoise_spectrum")
    if names.count("onoise_spectrum") != 1:
        raise BudgetError("the raw file holds more than one onoise_spectrum")

    # refuse a generator that ngspice could not take the root of
    bad = [name for index, name in enumerate(names) if np.any(~np.isfinite(data[:, index]))]
    if bad:
        raise BudgetError(f"{len(bad)} noise vectors are not finite, first {bad[0]}")
    negative = [name for index, name in enumerate(names) if np.any(data[:, index] < 0)]
    if negative:
        raise BudgetError(f"{len(negative)} noise vectors are negative, first {negative[0]}")

    totals = {}
    generators = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        suffix = next((s for s in FLICKER_SUFFIXES + WHITE_SUFFIXES if device.endswith(s)), None)
        if suffix is None:
            if device in totals:
                raise BudgetError(f"device {device!r} appears twice")
            totals[device] = index
        else:
            kind = "flicker" if suffix in FLICKER_SUFFIXES else "white"
            generators.setdefault(device[:-len(suffix)], []).append((kind, index))
    if not totals:
        raise BudgetError("the raw file holds no device noise; run .noise with a points-per-summary argument")

    # each device's generators must add up to its total
    orphans = sorted(set(generators) - set(totals))
    if orphans:
        raise BudgetError(f"noise generators without a device total, first {orphans[0]!r}")
    parts = {}
    for device, index in totals.items():
        power = data[:, index] ** 2
        white = sum((data[:, i] ** 2 for kind, i in generators.get(device, []) if kind == "white"),
                    np.zeros_like(power))
        flicker = sum((data[:, i] ** 2 for kind, i in generators.get(device, []) if kind == "flicker"),
                      np.zeros_like(power))
        if device in generators and not np.allclose(white + flicker, power, rtol=POWER_TOLERANCE, atol=0):
            raise BudgetError(f"the generators of {device!r} do not add up to its total")
        if device not in generators:
            white = power
        parts[device] = (white, flicker)

    # and the devices to the output noise
    output = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(white + flicker for white, flicker in parts.values())
    if not np.allclose(summed, output, rtol=POWER_TOLERANCE, atol=0):
        worst = float(np.max(np.abs(summed / np.where(output > 0, output, np.inf) - 1)))
        raise BudgetError(f"device noise does not add up to onoise_spectrum (worst {worst:.3g} relative)")
    return parts


def group_spectra(parts, gates):
    """White and flicker power (V^2/Hz at outs) of each group."""
    spectra = {}
    for device, (white, flicker) in parts.items():
        group = device_group(device, gates)
        if group not in spectra:
            spectra[group] = [np.zeros_like(white), np.zeros_like(white)]
        spectra[group][0] += white
        spectra[group][1] += flicker
    return {group: tuple(spectra[group]) for group in GROUPS if group in spectra}


def _rms(freq, power, ts):
    return math.sqrt(cds_variance(freq, np.sqrt(power), ts)) if np.any(power > 0) else 0.0


def budget(values, freq, onoise, inoise, spectra, open_onoise):
    """Budget figures in mV rms, and one row for each group."""
    ts = values["ts_us"] * 1e-6
    if not ts > 0:
        raise BudgetError(f"sample interval {values['ts_us']} us must be positive")
    if values["iph_pa"] < 0 or values["idark_fa"] < 0:
        raise BudgetError("photocurrent and dark current must not be negative")

    rows = []
    for group, (white, flicker) in spectra.items():
        rows.append({
            "group": group,
            "label": GROUPS[group],
            "white_mv": 1e3 * _rms(freq, white, ts),
            "flicker_mv": 1e3 * _rms(freq, flicker, ts),
            "total_mv": 1e3 * _rms(freq, white + flicker, ts),
        })

    read = 1e3 * math.sqrt(cds_variance(freq, onoise, ts))
    groups_rss = math.sqrt(sum(row["total_mv"] ** 2 for row in rows))
    if abs(groups_rss / read - 1) > VARIANCE_TOLERANCE:
        raise BudgetError(f"groups add up to {groups_rss:.4g} mV rms against {read:.4g} mV from onoise")
    bench = math.sqrt(sum(row["total_mv"] ** 2 for row in rows if row["group"] in BENCH_GROUPS))
    switches = next((row["total_mv"] for row in rows if row["group"] == "sampling_switches"), 0.0)

    # sampled kT/C of both holds, which the followers do not filter once held
    kelvin = values["temp_c"] + 273.15
    ktc = 1e3 * math.sqrt(sum(BOLTZMANN * kelvin / c for c in HOLD_CAPACITANCE_F))

    # detector shot noise, a Poisson count through the measured conversion gain
    volts_per_electron = conversion_gain(values["cds_mv"], values["iph_pa"], ts)
    photo = 1e3 * poisson_shot(volts_per_electron, values["iph_pa"] * 1e-12, ts)
    dark = 1e3 * poisson_shot(volts_per_electron, values["idark_fa"] * 1e-15, ts)
    stationary = 1e3 * stationary_shot(freq, onoise, inoise, values["iph_pa"] * 1e-12 + values["idark_fa"] * 1e-15, ts)

    total = math.sqrt(read**2 + photo**2 + dark**2)
    figures = {
        "read_noise_mv": read,
        "channel_noise_mv": math.sqrt(max(read**2 - bench**2, 0.0)),
        "bench_noise_mv": bench,
        "switch_noise_mv": switches,
        "ktc_mv": ktc,
        "read_noise_ktc_mv": math.sqrt(read**2 - switches**2 + ktc**2),
        "read_noise_sr_open_mv": 1e3 * math.sqrt(cds_variance(freq, open_onoise, ts)),
        "shot_photo_mv": photo,
        "shot_dark_mv": dark,
        "shot_stationary_mv": stationary,
        "conversion_gain_uv_per_e": 1e6 * volts_per_electron,
        "read_noise_e": 1e-3 * read / volts_per_electron,
        "total_noise_mv": total,
        "snr": values["cds_mv"] / total,
    }
    return figures, rows


def write_tables(directory, freq, onoise, spectra, rows, ts):
    with open(directory / "budget.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["group", "label", "white_mv", "flicker_mv", "total_mv"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})

    # densities at outs, V/rtHz, for the plots
    with open(directory / "spectra.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "ts_s", "onoise_spectrum"] + list(spectra))
        for point, frequency in enumerate(freq):
            writer.writerow([f"{frequency:.8g}", f"{ts:.8g}", f"{onoise[point]:.8g}"]
                            + [f"{math.sqrt(white[point] + flicker[point]):.8g}"
                               for white, flicker in spectra.values()])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.noise_budget",
                                     description="Print the CDS-weighted noise of each group of devices.")
    parser.add_argument("directory", type=Path, help="run folder with run.log, devices.raw, noise_sr_open.txt and cells.spice")
    arguments = parser.parse_args(argv)
    directory = arguments.directory

    try:
        values = read_values(directory / "run.log", LOG_NAMES)
        operating_point.check(values["op_out_v"], values["op_in_v"], values["op_vref_v"])
        operating_point.check(values["open_out_v"], values["open_in_v"], values["open_vref_v"])

        print("reading the device spectra", file=sys.stderr)
        names, data = read_raw(directory / "devices.raw")
        parts = split_generators(names, data)
        spectra = group_spectra(parts, ota_gates(directory / "cells.spice"))

        freq = data[:, names.index("frequency")]
        onoise = data[:, names.index("onoise_spectrum")]
        inoise = data[:, names.index("inoise_spectrum")]
        open_freq, open_onoise, _ = read_noise_spectrum(directory / "noise_sr_open.txt")
        if not np.allclose(open_freq, freq, rtol=1e-9, atol=0):
            raise BudgetError("the sr-open spectrum has other frequencies than devices.raw")

        figures, rows = budget(values, freq, onoise, inoise, spectra, open_onoise)
        write_tables(directory, freq, onoise, spectra, rows, values["ts_us"] * 1e-6)
    except ReadoutError as error:
        print(f"readout.noise_budget: {error}", file=sys.stderr)
        return 1

    print(ESTIMATE_NOTE)
    for row in rows:
        print(f"{row['group']}_mv = {row['total_mv']:.6g}")
        print(f"{row['group']}_flicker_mv = {row['flicker_mv']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

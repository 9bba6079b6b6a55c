# Noise budget tests

import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from readout import ReadoutError
from readout.noise_budget import device_group, ota_gates, read_raw, split_generators

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "noise_budget_good"
Q = 1.602176634e-19
K = 1.380649e-23

# the cases' one-pole spectra and log values
POLE_HZ = 2e6
CFB = 1.915e-15
TS = 20e-6
CDS_MV = 197.82
IPH = 20e-12
IDARK = 1.4152e-15

FIGURE = re.compile(r"([a-z_]\w*) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)")


def pole_mv(*levels):
    power = sum(level**2 for level in levels)
    return 1e3 * math.sqrt(math.pi * power * POLE_HZ * (1 - math.exp(-2 * math.pi * POLE_HZ * TS)))


PAIR_MV = pole_mv(1.2e-6, 0.5e-6, 0.3e-6, 0.9e-6)
PAIR_FLICKER_MV = pole_mv(0.5e-6, 0.3e-6)
SINKS_MV = pole_mv(0.8e-6, 0.1e-6)
MIRROR_MV = pole_mv(0.4e-6)
PAIR_CASCODES_MV = pole_mv(0.6e-6, 0.35e-6)
PAIR_CASCODES_FLICKER_MV = pole_mv(0.35e-6)
RREF_MV = pole_mv(0.3e-6)
BENCH_MV = pole_mv(0.3e-6, 0.01e-6)
READ_MV = pole_mv(1.2e-6, 0.5e-6, 0.3e-6, 0.9e-6, 0.8e-6, 0.1e-6, 0.4e-6, 0.6e-6, 0.35e-6, 0.02e-6,
                  0.05e-6, 0.2e-6, 0.01e-6, 0.3e-6, 0.01e-6)
UV_PER_E = 1e3 * CDS_MV / (IPH * TS / Q)
SHOT_PHOTO_MV = 1e-3 * UV_PER_E * math.sqrt(IPH * TS / Q)
SHOT_DARK_MV = 1e-3 * UV_PER_E * math.sqrt(IDARK * TS / Q)
SHOT_STATIONARY_MV = 1e3 * math.sqrt(Q * (IPH + IDARK) * TS) / CFB


def run_budget(folder):
    print(f"budget of {folder.name}")
    return subprocess.run([sys.executable, "-m", "readout.noise_budget", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    lines = stdout.splitlines()
    assert lines[0].startswith("note:") and "estimate" in lines[0]
    parsed = [FIGURE.fullmatch(line) for line in lines[1:]]
    assert all(parsed), lines
    return {found[1]: float(found[2]) for found in parsed}


@pytest.fixture(scope="module")
def good():
    done = run_budget(GOOD)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def copy_case(tmp_path, name="noise_budget_good"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_groups_match_their_spectra(good):
    assert good["input_pair_mv"] == pytest.approx(PAIR_MV, rel=0.01)
    assert good["folding_sinks_mv"] == pytest.approx(SINKS_MV, rel=0.01)
    assert good["pmos_mirror_mv"] == pytest.approx(MIRROR_MV, rel=0.01)
    assert good["bench_rref_mv"] == pytest.approx(RREF_MV, rel=0.01)
    assert good["read_noise_mv"] == pytest.approx(READ_MV, rel=0.01)


def test_pair_cascodes_have_their_own_group(good):
    assert good["pair_cascodes_mv"] == pytest.approx(PAIR_CASCODES_MV, rel=0.01)
    assert good["pair_cascodes_flicker_mv"] == pytest.approx(PAIR_CASCODES_FLICKER_MV, rel=0.01)
    assert good["input_pair_mv"] == pytest.approx(PAIR_MV, rel=0.01)
    assert good["folding_sinks_mv"] == pytest.approx(SINKS_MV, rel=0.01)


def test_pair_and_sinks_are_not_swapped(good):
    assert PAIR_MV > 1.5 * SINKS_MV
    assert good["input_pair_mv"] > 1.5 * good["folding_sinks_mv"]


def test_flicker_generators_are_split_off(good):
    assert good["input_pair_flicker_mv"] == pytest.approx(PAIR_FLICKER_MV, rel=0.01)
    assert good["folding_sinks_flicker_mv"] == 0


def test_bench_is_separated_from_the_channel(good):
    assert good["bench_noise_mv"] == pytest.approx(BENCH_MV, rel=0.01)
    assert good["channel_noise_mv"] == pytest.approx(math.sqrt(READ_MV**2 - BENCH_MV**2), rel=0.01)


def test_shot_noise_ktc_and_snr(good):
    assert good["shot_photo_mv"] == pytest.approx(SHOT_PHOTO_MV, rel=0.01)
    assert good["shot_dark_mv"] == pytest.approx(SHOT_DARK_MV, rel=0.01)
    assert good["shot_stationary_mv"] == pytest.approx(SHOT_STATIONARY_MV, rel=0.01)
    assert good["conversion_gain_uv_per_e"] == pytest.approx(UV_PER_E, rel=1e-4)
    assert good["read_noise_e"] == pytest.approx(1e3 * READ_MV / UV_PER_E, rel=0.01)
    assert good["ktc_mv"] == pytest.approx(1e3 * math.sqrt(2 * K * 300.15 / 100e-15), rel=1e-4)
    total = math.sqrt(READ_MV**2 + SHOT_PHOTO_MV**2 + SHOT_DARK_MV**2)
    assert good["total_noise_mv"] == pytest.approx(total, rel=0.01)
    assert good["snr"] == pytest.approx(CDS_MV / total, rel=0.01)
    switches = pole_mv(0.02e-6)
    expected = math.sqrt(READ_MV**2 - switches**2 + good["ktc_mv"] ** 2)
    assert good["read_noise_ktc_mv"] == pytest.approx(expected, rel=0.01)


def test_sr_open_spectrum_is_read(good):
    assert good["read_noise_sr_open_mv"] == pytest.approx(pole_mv(1.8e-6), rel=0.01)


def test_tables_are_written(tmp_path):
    folder = copy_case(tmp_path)
    assert run_budget(folder).returncode == 0
    with open(folder / "budget.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["group"] for row in rows][:3] == ["input_pair", "folding_sinks", "pmos_mirror"]
    assert float(rows[0]["total_mv"]) == pytest.approx(PAIR_MV, rel=0.01)
    with open(folder / "spectra.csv") as stream:
        table = list(csv.reader(stream))
    assert table[0][:4] == ["frequency_hz", "ts_s", "onoise_spectrum", "input_pair"]
    assert len(table) == 182


def test_nan_generator_fails():
    done = run_budget(CASES / "noise_budget_nan_generator")
    assert done.returncode == 1
    assert "not finite" in done.stderr and "xmss" in done.stderr


def test_device_missing_from_netlist_fails():
    done = run_budget(CASES / "noise_budget_unlisted_device")
    assert done.returncode == 1
    assert "x9" in done.stderr


@pytest.mark.parametrize("name", ["devices.raw", "cells.spice", "noise_sr_open.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    done = run_budget(folder)
    assert done.returncode == 1 and "cannot read" in done.stderr


def test_garbled_and_truncated_raw_fail(tmp_path):
    folder = copy_case(tmp_path)
    raw = folder / "devices.raw"
    text = raw.read_text()
    raw.write_text(text.replace("\t", "\tx", 40).replace("\tx", "\t", 39))
    assert run_budget(folder).returncode == 1
    raw.write_text(text[: len(text) // 2])
    assert run_budget(folder).returncode == 1
    with pytest.raises(ReadoutError):
        read_raw(raw)


def test_operating_point_outside_window_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("open_out_v = 9.0241e-01", "open_out_v = 3.2998e+00"))
    done = run_budget(folder)
    assert done.returncode == 1 and "window" in done.stderr


def test_generators_must_add_up_to_device_total():
    names = ["frequency", "inoise_spectrum", "onoise_d", "onoise_d_idid", "onoise_d_flicker", "onoise_spectrum"]
    data = np.array([[1.0, 1.0, 5.0, 3.0, 4.0, 5.0], [2.0, 1.0, 5.0, 3.0, 4.0, 5.0]])
    white, flicker = split_generators(names, data)["d"]
    assert white == pytest.approx([9.0, 9.0]) and flicker == pytest.approx([16.0, 16.0])

    # a total below its generators, as a negative density hidden in it would leave
    data[:, 2] = 4.0
    with pytest.raises(ReadoutError, match="add up to its total"):
        split_generators(names, data)

    # devices that miss the output noise
    data[:, 2] = 5.0
    data[:, 5] = 6.0
    with pytest.raises(ReadoutError, match="onoise_spectrum"):
        split_generators(names, data)


def test_device_names_map_to_groups():
    gates = {"x1": "inn", "x2": "vbnc", "x3": "vbpc", "x4": "vbp", "x5": "out", "x6": "vss", "x7": "vdd"}
    assert device_group("n.xch.xota.x1.nsg13_hv_pmos", gates) == "input_pair"
    assert device_group("n.xch.xota.x2.nsg13_hv_nmos", gates) == "nmos_cascodes"
    assert device_group("n.xch.xota.x3.nsg13_hv_pmos", gates) == "pmos_cascodes"
    assert device_group("n.xch.xota.x4.nsg13_hv_pmos", gates) == "tail"
    assert device_group("n.xch.xota.x6.nsg13_hv_pmos", gates) == "pair_cascodes"
    assert device_group("n.xch.xota.x6.nsg13_hv_nmos", gates) == "end_dummies"
    assert device_group("n.xch.xota.x7.nsg13_hv_pmos", gates) == "end_dummies"
    assert device_group("n.xch.xcds.xmsr.nsg13_hv_nmos", gates) == "sampling_switches"
    assert device_group("r.xch.xcds.xcl.r1", gates) == "cds_capacitors"
    assert device_group("n.xch.xshift_sr.xpu.nsg13_hv_pmos", gates) == "level_shifters"
    assert device_group("n.xphase.xbuf_sr.xn0.nsg13_lv_nmos", gates) == "bench_phase_drive"
    assert device_group("rddd", gates) == "bench_supplies"
    for name in ("rload", "n.xch.xota.x5.nsg13_hv_pmos", "n.xch.xota.x6.n1", "n.xch.xnokit.x1.n1",
                 "n.xdet.x1.n1"):
        with pytest.raises(ReadoutError):
            device_group(name, gates)


def test_netlist_gates_follow_continuations():
    gates = ota_gates(GOOD / "cells.spice")
    assert gates == {"x1": "inp", "x4": "inn", "x2": "vbn", "x3": "mirror", "x6": "vss"}

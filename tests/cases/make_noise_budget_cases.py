# Noise budget test cases
#
# Writes the noise_budget_* folders beside this file. Every device spectrum is white with one
# pole, so each group's CDS-weighted rms has a closed form, and the transimpedance
# onoise/inoise is an ideal integrator on CFB. Run: python3 tests/cases/make_noise_budget_cases.py

import shutil
from pathlib import Path

import numpy as np

cases = Path(__file__).resolve().parent
freq = np.logspace(0, 9, 181)
CFB = 1.915e-15
POLE_HZ = 2e6

# device, generator and white level (V/rtHz at outs) of the good case
GENERATORS = [
    ("n.xch.xota.x1.nsg13_hv_pmos", "_idid", 1.2e-6),
    ("n.xch.xota.x1.nsg13_hv_pmos", "_flicker", 0.5e-6),
    ("n.xch.xota.x1.nsg13_hv_pmos", "_flicker", 0.3e-6),
    ("n.xch.xota.x4.nsg13_hv_pmos", "_idid", 0.9e-6),
    ("n.xch.xota.x2.nsg13_hv_nmos", "_idid", 0.8e-6),
    ("n.xch.xota.x2.nsg13_hv_nmos", "_rgate", 0.1e-6),
    ("n.xch.xota.x3.nsg13_hv_pmos", "_idid", 0.4e-6),
    ("n.xch.xota.x6.nsg13_hv_pmos", "_idid", 0.6e-6),
    ("n.xch.xota.x6.nsg13_hv_pmos", "_flicker", 0.35e-6),
    ("n.xch.xcds.xmss.nsg13_hv_nmos", "_idid", 0.02e-6),
    ("n.xch.xfollow_s.xmfollow.nsg13_hv_pmos", "_idid", 0.05e-6),
    ("n.xch.xbias.xmp0.nsg13_hv_pmos", "_idid", 0.2e-6),
    ("r.xch.xtnet.x7.r1", "_thermal", 0.01e-6),
    ("rref", "_thermal", 0.3e-6),
    ("rref", "_1overf", 0.0),
    ("rref_out", "_thermal", 0.01e-6),
]

NETLIST = """* noise budget case, written by tests/cases/make_noise_budget_cases.py
.subckt ota vdd vss inp inn out vbp vbpc vbn vbnc
X1 fold1 inp tail tail sg13_hv_pmos w=12.5u l=0.8u
X4 fold2 inn tail tail sg13_hv_pmos w=12.5u
+ l=0.8u
X2 fold1 vbn vss vss sg13_hv_nmos w=15u l=4u
X3 top1 mirror vdd vdd sg13_hv_pmos w=16u l=2u
X6 fold1 vss pair1 tail sg13_hv_pmos w=10u l=1u
.ends ota
"""

RUN_LOG = """* noise budget case, written by tests/cases/make_noise_budget_cases.py
op_out_v = {out_v}
op_in_v = 9.0003e-01
op_vref_v = 9.0000e-01
idark_fa = 1.4152e+00
iph_pa = 2.0000e+01
temp_c = 2.7000e+01
open_out_v = 9.0241e-01
open_in_v = 9.0003e-01
open_vref_v = 9.0000e-01
cds_mv = 1.9782e+02
ts_us = 2.0000e+01
"""

# white level of the sr-open spectrum
OPEN_V_PER_RTHZ = 1.8e-6


def pole(level):
    return level / np.sqrt(1 + (freq / POLE_HZ) ** 2)


def raw_text(generators):
    # device totals, then their generators, as ngspice lists them
    devices = {}
    for device, suffix, level in generators:
        devices.setdefault(device, []).append((suffix, pole(level)))
    vectors = []
    total = np.zeros_like(freq)
    for device, parts in devices.items():
        power = sum(part**2 for _, part in parts)
        total += power
        vectors.append((f"onoise_{device}", np.sqrt(power)))
        vectors += [(f"onoise_{device}{suffix}", part) for suffix, part in parts]
    onoise = np.sqrt(total)
    vectors = ([("frequency", freq), ("inoise_spectrum", onoise * 2 * np.pi * freq * CFB)] + vectors
               + [("onoise_spectrum", onoise)])

    lines = ["Title: noise budget case, written by tests/cases/make_noise_budget_cases.py",
             "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {freq.size}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(freq.size):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{vector[point]:.15e}" for _, vector in vectors[1:]]
    return "\n".join(lines) + "\n"


def open_text():
    onoise = pole(OPEN_V_PER_RTHZ)
    inoise = onoise * 2 * np.pi * freq * CFB
    return "".join(f" {f:.15e}  {o:.15e}  {f:.15e}  {i:.15e} \n" for f, o, i in zip(freq, onoise, inoise))


def write_case(name, generators, out_v="9.0241e-01", netlist=NETLIST, raw=None):
    folder = cases / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    (folder / "devices.raw").write_text(raw if raw is not None else raw_text(generators))
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.log").write_text(RUN_LOG.format(out_v=out_v))
    (folder / "noise_sr_open.txt").write_text(open_text())


write_case("noise_budget_good", GENERATORS)

# a generator that ngspice gives as nan, as the root of a negative thermal density would be
text = raw_text(GENERATORS).splitlines()
names = [line.split("\t")[2] for line in text if line.startswith("\t") and len(line.split("\t")) == 4]
column = names.index("onoise_n.xch.xcds.xmss.nsg13_hv_nmos_idid")
values_start = text.index("Values:") + 1
point_lines = len(names)
for point in range(40, 60):
    text[values_start + point * point_lines + column] = "\tnan"
write_case("noise_budget_nan_generator", GENERATORS, raw="\n".join(text) + "\n")

# an OTA device that the run's netlist does not hold
write_case("noise_budget_unlisted_device",
           GENERATORS + [("n.xch.xota.x9.nsg13_hv_nmos", "_idid", 0.1e-6)])

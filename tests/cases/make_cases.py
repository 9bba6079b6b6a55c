# Signal bench test cases
#
# Writes the signal_* folders beside this file: a synthetic spectrum (white output noise with one
# pole at 2 MHz, and an ideal integrator on 1.915 fF as the transimpedance) and ngspice-like logs.
# The signal_os_* logs add the offset-storing stage's operating point, integrating or with az
# closed. linearity_bow/run.log was typed in by hand. Run: python3 tests/cases/make_cases.py

from pathlib import Path

import numpy as np

cases = Path(__file__).resolve().parent
freq = np.logspace(0, 9, 181)
e0, fc, cfb = 1.6e-6, 2e6, 1.915e-15
onoise = e0 / np.sqrt(1 + (freq / fc) ** 2)
inoise = onoise * 2 * np.pi * freq * cfb

def noise_text(header=False, order=("f", "o", "f", "i")):
    columns = {"o": onoise, "i": inoise}
    names = {"o": "onoise_spectrum", "i": "inoise_spectrum"}
    pairs = [order[1], order[3]]
    lines = []
    if header:
        lines.append(" " + " ".join(f"{n:<15s}" for k in pairs for n in ("frequency", names[k])))
    for row in range(freq.size):
        lines.append("".join(f" {v:.8e} " for k in pairs for v in (freq[row], columns[k][row])))
    return "\n".join(lines) + "\n"

def run_log(out=1.0512, inp=0.900213, cds="cds_mv              =  1.742100e+02", extra=""):
    return f"""
Note: No compatibility mode selected!


Circuit: signal bench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 6143
{cds}
ts_us               =  2.000000e+01
iph_pa = 2.000000e+01
idark_fa = 1.4
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 181
op_out_v = {out:.6e}
op_in_v = {inp:.6e}
op_vref_v = 9.000000e-01
{extra}Note: Simulation executed from .control section 
"""

def write(name, log, noise):
    folder = cases / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if noise is not None:
        (folder / "noise.txt").write_text(noise)

write("signal_good", run_log(), noise_text())
write("signal_named_columns", run_log(), noise_text(header=True))
write("signal_swapped_columns", run_log(), noise_text(header=True, order=("f", "i", "f", "o")))
garbled = noise_text().splitlines()
garbled[90] = garbled[90][:30]
write("signal_garbled", run_log(), "\n".join(garbled) + "\n")
write("signal_no_noise", run_log(), None)
write("signal_op_outside", run_log(out=1.6124), noise_text())
write("signal_failed_measure", run_log(
    cds="Error: measure  cds_mv  when(WHEN) : out of interval\n meas tran cds_mv find v(xdut.outs) when v(ss)=0.6 fall=1 failed!"),
    noise_text())

def stage_lines(az=1.8e-10):
    return f"""op_vdd_v = 3.299800e+00
op_az_v = {az:.6e}
op_cap_v = 2.211000e-11
op_tr_v = 3.299800e+00
op_int_v = 3.299800e+00
op_hold_v = 3.299800e+00
op_x_v = 2.198900e+00
op_vcm_v = 2.200000e+00
op_stage_v = 2.198300e+00
"""

write("signal_os_good", run_log(extra=stage_lines()), noise_text())
write("signal_os_az_closed", run_log(extra=stage_lines(az=3.2998)), noise_text())

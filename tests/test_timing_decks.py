# Measurements of the settling and n_int decks on known waveforms

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Edges of the synthetic frame, s
T_RST = 6.5e-6
T_GAIN = 11.5e-6
T_SR = 51.5e-6


def control_block(deck):
    """The deck's own .control section, so the test runs the measurement as signed off."""
    text = (BENCHES / deck).read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{deck} has no .control section"
    return found[0]


def run(tmp_path, title, circuit, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / "mim_alter.cmd").write_text("*ng_script\n")
    (tmp_path / "run.sp").write_text(f"{title}\n{circuit}\n{control_block(deck)}\n.end\n")
    print(f"running ngspice on {deck} with {title}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result.stdout + result.stderr


def printed(log, name):
    """The value printed as 'name = value', which must appear exactly once."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    assert len(values) == 1, f"{name} printed {len(values)} times\n{log[-2000:]}"
    return float(values[0])


# Settling deck
def settling_circuit(tau_low, tau_high, amplitude_low=2e-3, amplitude_high=0.1, slope_high=11e3):
    """Drives with the frame's edges and an out of one ramp and one exponential in each loop."""
    low = f"0.9 + 900*(time - {T_RST}) + {amplitude_low}*exp(-(time - {T_RST})/{tau_low})"
    high = (f"0.905 + {slope_high}*(time - {T_GAIN}) - {slope_high * tau_high}"
            f" + {amplitude_high}*exp(-(time - {T_GAIN})/{tau_high})")
    return f"""
Vrst rst 0 pwl(0 1.2 {T_RST} 1.2 {T_RST + 2e-9} 0)
Vgain gain 0 pwl(0 1.2 {T_GAIN} 1.2 {T_GAIN + 2e-9} 0)
Vsr sr 0 pwl(0 1.2 {T_SR} 1.2 {T_SR + 2e-9} 0)
.subckt ctia
Bout out 0 v = time < {T_RST} ? 0.9 : (time < {T_GAIN} ? {low} : {high})
Rout out 0 1k
.ends ctia
Xch ctia
"""


@pytest.mark.parametrize("tau_low, tau_high", [(1.0e-6, 10e-6), (1.25e-6, 12e-6), (0.6e-6, 5e-6)])
def test_settling_finds_both_time_constants(tmp_path, tau_low, tau_high):
    log = run(tmp_path, "known settling", settling_circuit(tau_low, tau_high), "settling.spice")
    assert printed(log, "tau_low_us") == pytest.approx(tau_low * 1e6, rel=0.01)
    assert printed(log, "tau_high_us") == pytest.approx(tau_high * 1e6, rel=0.01)
    assert printed(log, "release_taus") == pytest.approx(5e-6 / tau_low, rel=0.01)
    assert printed(log, "settle_taus") == pytest.approx(40e-6 / tau_high, rel=0.01)
    left = 100 * math.exp(-(T_SR - T_GAIN) / tau_high)
    assert printed(log, "settle_left_mv") == pytest.approx(left, rel=0.02)


def test_settling_keeps_the_sign_of_what_is_left(tmp_path):
    log = run(tmp_path, "undershoot", settling_circuit(1e-6, 10e-6, amplitude_high=-0.1), "settling.spice")
    assert printed(log, "settle_left_mv") == pytest.approx(-100 * math.exp(-4), rel=0.02)


def test_settling_without_an_rst_edge_gives_no_figure(tmp_path):
    circuit = settling_circuit(1e-6, 10e-6).replace(f"Vrst rst 0 pwl(0 1.2 {T_RST} 1.2 {T_RST + 2e-9} 0)",
                                                    "Vrst rst 0 1.2")
    log = run(tmp_path, "no rst edge", circuit, "settling.spice")
    assert re.search(r"(?i)t_rst.*fail|fail.*t_rst", log), log[-2000:]
    assert not re.search(r"(?m)^tau_low_us\s*=\s*[-+\d.]", log)


# Any ngspice error voids a run in signoff
@pytest.mark.parametrize("amplitudes", [{"amplitude_low": 0.0}, {"amplitude_high": 0.0}])
def test_settling_of_a_bare_ramp_stops_with_an_error(tmp_path, amplitudes):
    log = run(tmp_path, "bare ramp", settling_circuit(1e-6, 10e-6, **amplitudes), "settling.spice")
    assert re.search(r"(?m)^Error: argument out of range", log), log[-2000:]


def test_settling_of_a_growing_exponential_stops_with_an_error(tmp_path):
    log = run(tmp_path, "growing", settling_circuit(-3e-6, 10e-6), "settling.spice")
    assert re.search(r"(?m)^Error: argument out of range", log), log[-2000:]


# n_int deck
def nint_circuit(cds_10, cds_20, cds_40, valid=True):
    """Fixed CDS outputs for n_int 10, 20 and 40, read once valid rises."""
    drive = "pwl(0 0 50u 0 50.002u 1.2)" if valid else "0"
    return f"""
.param n_int=10
Vouts outs 0 {{n_int < 15 ? {cds_10} : (n_int < 30 ? {cds_20} : {cds_40})}}
Voutr outr 0 0.1
Vvalid valid 0 {drive}
"""


@pytest.mark.parametrize("cds, expected", [
    ((0.1 + 0.110, 0.1 + 0.200, 0.1 + 0.380), (10.0, -5.0, 10.0)),
    ((0.1 + 0.097, 0.1 + 0.200, 0.1 + 0.432), (-3.0, 8.0, 8.0)),
])
def test_nint_takes_the_larger_deviation_in_both_orders(tmp_path, cds, expected):
    log = run(tmp_path, "known outputs", nint_circuit(*cds), "nint.spice")
    assert printed(log, "cds_20_mv") == pytest.approx(200.0, abs=1e-6)
    assert printed(log, "deviation_10_pct") == pytest.approx(expected[0], abs=1e-6)
    assert printed(log, "deviation_40_pct") == pytest.approx(expected[1], abs=1e-6)
    assert printed(log, "deviation_pct") == pytest.approx(expected[2], abs=1e-6)


def test_nint_without_a_read_gives_no_figure(tmp_path):
    log = run(tmp_path, "no read", nint_circuit(0.21, 0.3, 0.48, valid=False), "nint.spice")
    assert re.search(r"(?i)t_read.*fail|fail.*t_read", log), log[-2000:]
    assert not re.search(r"(?m)^deviation_pct\s*=\s*[-+\d.]", log)

# Convergence variant tests

import os
import re
import shutil
from pathlib import Path

import pytest

from readout.convergence import (ConvergenceError, bare_deck, bare_netlist, check_bare, check_log,
                                 make_variant, run_folder, run_variant, set_method, set_ohms, spreads)

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "convergence" / "run"
MIM_CASES = ROOT / "tests" / "cases" / "mim_series"


@pytest.fixture
def case_folder(tmp_path):
    """The case's run folder with the project root and the PDK written out, as signoff writes them."""
    folder = tmp_path / "source"
    folder.mkdir()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    for item in CASE.iterdir():
        text = item.read_text().replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root)
        (folder / item.name).write_text(text)
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def deck():
    return (CASE / "run.sp").read_text()


# Method
def test_the_method_really_changes():
    changed = set_method(deck(), "trap")
    assert ".option seed=1 method=trap reltol=1e-4" in changed.splitlines()
    assert "method=gear" not in changed
    assert set_method(changed, "gear") == deck()


@pytest.mark.parametrize("text, count", [
    ("* no option\n.end\n", 0),
    (".option method=gear\n.options method=trap\n", 2),
])
def test_a_deck_must_name_one_method(text, count):
    with pytest.raises(ConvergenceError, match=f"names the integration method {count} times"):
        set_method(text, "trap")


# Series resistance
def test_the_ohms_really_change():
    changed = set_ohms(deck(), 1000.0)
    steps = [line for line in changed.splitlines() if "readout.mim_series" in line]
    assert len(steps) == 1
    assert all(line.endswith(" --ohms 1000") for line in steps)


def test_ohms_fail_without_mim_series_steps():
    with pytest.raises(ConvergenceError, match="never runs mim_series"):
        set_ohms(".option method=gear\n.end\n", 1000.0)


def test_ohms_fail_when_already_set():
    with pytest.raises(ConvergenceError, match="already sets --ohms"):
        set_ohms(set_ohms(deck(), 1000.0), 10.0)


# Bare units
def test_every_unit_is_written_bare():
    text, count = bare_netlist((CASE / "cells.spice").read_text())
    assert count == 2
    assert "CXC1 a t cmim_core l=1.15 w=1.15 scale=1" in text.splitlines()
    assert "CXC2 t b cmim_core l=10 w=10 scale=1" in text.splitlines()
    assert "cap_cmim" not in text.replace("* cells", "")


@pytest.mark.parametrize("text, message", [
    ("XC1 a t cap_cmim w=1.15u l=1.15u m=2\n", "expected l and w alone"),
    ("XC1 a t cap_cmim w=1.15u\n", "expected l and w alone"),
    ("XC1 a t cap_cmim\n+ w=1.15u l=1.15u\n", "continued on the next line"),
    ("XC1 a t b cap_cmim w=1.15u l=1.15u\n", "not a two-terminal cap_cmim unit"),
    ("C1 a t cap_cmim w=1.15u l=1.15u\n", "cap_cmim outside an X instance"),
])
def test_a_unit_the_rewrite_cannot_read_fails(text, message):
    with pytest.raises(ConvergenceError, match=message):
        bare_netlist(text)


def test_the_bare_deck_checks_in_place_of_the_alter():
    text = bare_deck(deck(), 2)
    assert "readout.mim_series" not in text
    assert "mim_alter.cmd" not in text and "mim_checked.cmd" not in text
    assert "shell PYTHONPATH=$ROOT python3 -m readout.convergence bare mim_listing.txt 2 mim_bare.cmd" in text
    assert text.count("listing expand > mim_listing.txt") == 1


def test_a_listing_with_a_kit_unit_left_fails():
    listing = (MIM_CASES / "listing_bare.txt").read_text()
    with pytest.raises(ConvergenceError, match="c.xch.xbias.xc1.c1 is still a kit cap_cmim unit"):
        check_bare(listing, 3)


def test_a_listing_with_a_unit_too_few_fails():
    listing = "    59 : c.xch.xtnet.cx9 xch.xtnet.t 0 cmim_core l=  1.15e+00  w=  1.15e+00  scale=1\n"
    assert check_bare(listing, 1) == 1
    with pytest.raises(ConvergenceError, match="1 cmim_core capacitors, expected 2"):
        check_bare(listing, 2)


# Logs
def test_a_log_at_the_wrong_ohms_fails():
    log = "mim series: 2 cap_cmim units at 10 Ohm\n"
    check_log(log, "10", 2)
    with pytest.raises(ConvergenceError, match="expected 2 at 1000 Ohm"):
        check_log(log, "1k", 2)
    with pytest.raises(ConvergenceError, match="expected 3 at 10 Ohm"):
        check_log(log, "10", 3)
    with pytest.raises(ConvergenceError, match="no check that all 2 units are bare"):
        check_log(log, "bare", 2)


def test_spreads_in_both_orders():
    results = {("dark", "gear", "10"): (2.75, 1), ("dark", "trap", "10"): (2.70, 1),
               ("signal", "gear", "10"): (200.0, 1), ("signal", "trap", "10"): (200.2, 1)}
    assert spreads(results) == pytest.approx({"dark": 0.05, "signal": 100 * 0.2 / 200.1})
    swapped = {("dark", "gear", "10"): (2.70, 1), ("dark", "trap", "10"): (2.75, 1),
               ("signal", "gear", "10"): (200.2, 1), ("signal", "trap", "10"): (200.0, 1)}
    assert spreads(swapped) == pytest.approx(spreads(results))


def test_the_1k_variant_is_left_out_of_the_judged_spread():
    results = {("dark", "gear", "10"): (3.20, 1), ("dark", "trap", "bare"): (3.24, 1),
               ("dark", "gear", "1k"): (3.05, 1)}
    assert spreads(results)["dark"] == pytest.approx(0.04)
    assert spreads(results, ("10", "1k", "bare"))["dark"] == pytest.approx(0.19)


# In ngspice
def variant(case_folder, method, series):
    target = case_folder.parent / f"case.{method}.{series}"
    count = make_variant(case_folder, target, method, series)
    print(f"running {target.name}")
    return target, count


@pytest.mark.parametrize("method", ["gear", "trap"])
@pytest.mark.parametrize("series", ["10", "1k", "bare"])
def test_every_variant_runs_in_ngspice(case_folder, method, series):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    target, count = variant(case_folder, method, series)
    assert count == 2
    assert f"method={method}" in (target / "run.sp").read_text()
    value, _seconds = run_variant(target, case_folder.parent / "spice", "mid_v", series, count)
    assert value == pytest.approx(0.4978628, rel=2e-3)
    log = (target / "run.log").read_text()
    if series == "bare":
        assert "mim bare: 2 cmim_core capacitors without series resistor" in log
    else:
        ohms = {"10": "10", "1k": "1000"}[series]
        assert log.count(f"mim series: 2 cap_cmim units at {ohms} Ohm") == 2


def test_a_unit_the_bare_rewrite_missed_fails_in_ngspice(case_folder):
    target, count = variant(case_folder, "gear", "bare")

    # Put one kit unit back, as a netlist that the rewrite did not read would
    cells = (target / "cells.spice").read_text()
    (target / "cells.spice").write_text(cells.replace("CXC2 t b cmim_core l=10 w=10 scale=1",
                                                      "XC2 t b cap_cmim w=10u l=10u"))
    with pytest.raises(ConvergenceError, match="ngspice exited with 1"):
        run_variant(target, case_folder.parent / "spice", "mid_v", "bare", count)
    log = (target / "run.log").read_text()
    assert "c.xpair.xc2.c1 is still a kit cap_cmim unit" in log
    assert not (target / "mim_bare.cmd").exists()


def test_the_run_folder_must_be_single(tmp_path):
    bench = tmp_path / "dark"
    with pytest.raises(ConvergenceError, match=r"expected one run folder with a run.sp, found \[\]"):
        run_folder(bench)
    for name in ("tt_temp_27", "tt_temp_70"):
        (bench / name).mkdir(parents=True)
        (bench / name / "run.sp").write_text("* run\n")
    with pytest.raises(ConvergenceError, match=r"found \['tt_temp_27', 'tt_temp_70'\]"):
        run_folder(bench)
    assert run_folder(bench, "tt_temp_70") == bench / "tt_temp_70"

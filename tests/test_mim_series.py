# MIM series resistor tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from readout.mim_series import MimSeriesError, alter_script, check_script, main, units

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mim_series"
DECKS = ROOT / "tests" / "cases" / "mim_series_decks"
UNITS = ["r.xch.xbias.xc1.r1", "r.xch.xtnet.x1.r1", "r.xch.xtnet.x9.r1"]


def listing(name):
    return (CASES / name).read_text()


def test_units_pair_each_capacitor_with_its_resistor():
    found = units(listing("listing_good.txt"))
    assert [name for name, _ in found] == UNITS
    assert all(value == pytest.approx(0.055) for _, value in found)


def test_plain_capacitors_and_resistors_are_not_units():
    names = [name for name, _ in units(listing("listing_good.txt"))]
    assert "c.xch.cjoin_in" not in names
    assert "rdd" not in names


@pytest.mark.parametrize("case, message", [
    ("listing_no_resistor.txt", "has no series resistor r.xch.xtnet.x9.r1"),
    ("listing_wrong_node.txt", "r.xch.xtnet.x9.r1 does not feed c.xch.xtnet.x9.c1"),
    ("listing_bare.txt", "c.xch.xtnet.cx9 is a cmim_core capacitor outside a cap_cmim unit"),
])
def test_a_unit_that_is_not_the_kit_device_fails(case, message):
    with pytest.raises(MimSeriesError, match=re.escape(message)):
        units(listing(case))


def test_no_unit_at_all_fails():
    with pytest.raises(MimSeriesError, match="no cmim_core capacitor"):
        units("    1 : * empty\n  128 : rdd vdd_src vdd 10\n")


def test_alter_script_alters_and_prints_every_unit():
    script = alter_script(units(listing("listing_good.txt")), "altered.txt", 10.0)
    lines = script.splitlines()
    assert lines[0] == "*ng_script"
    assert [line for line in lines if line.startswith("alter")] == [f"alter @{name}[resistance]=10" for name in UNITS]
    assert lines[-5] == f"print @{UNITS[0]}[resistance] > altered.txt"
    assert lines[-3] == f"print @{UNITS[2]}[resistance] >> altered.txt"

    # the script checks the read-back itself, so a deck sources it again after a reset
    assert "-m readout.mim_series check mim_listing.txt altered.txt mim_checked.cmd --ohms 10" in lines[-2]
    assert lines[-1] == "source mim_checked.cmd"


def test_alter_script_takes_other_ohms():
    script = alter_script(units(listing("listing_good.txt")), "altered.txt", 1000.0)
    assert f"alter @{UNITS[1]}[resistance]=1000" in script.splitlines()


def test_a_resistor_not_at_the_kit_value_fails():
    with pytest.raises(MimSeriesError, match=r"r.xch.xtnet.x1.r1 is 10 Ohm, not the kit's 0.055 Ohm"):
        alter_script(units(listing("listing_not_kit_ohms.txt")), "altered.txt")


def test_read_back_at_ten_ohm_passes():
    script = check_script(units(listing("listing_good.txt")), listing("readback_good.txt"), 10.0)
    assert script == "*ng_script\necho mim series: 3 cap_cmim units at 10 Ohm\n"


@pytest.mark.parametrize("case, ohms, message", [
    ("readback_missing.txt", 10.0, "r.xch.xtnet.x1.r1 was not read back"),
    ("readback_unaltered.txt", 10.0, "r.xch.xtnet.x9.r1 is 0.055 Ohm after the alter, not 10 Ohm"),
    ("readback_good.txt", 1000.0, "r.xch.xbias.xc1.r1 is 10 Ohm after the alter, not 1000 Ohm"),
    ("readback_garbled.txt", 10.0, "unexpected line '@r.xch.xtnet.x1.r1[resis'"),
    ("readback_garbled_number.txt", 10.0, "is not a number"),
])
def test_a_bad_read_back_fails(case, ohms, message):
    with pytest.raises(MimSeriesError, match=re.escape(message)):
        check_script(units(listing("listing_good.txt")), listing(case), ohms)


def test_a_failing_step_removes_a_stale_script(tmp_path, capsys):
    script = tmp_path / "mim_checked.cmd"
    script.write_text("*ng_script\necho mim series: 3 cap_cmim units at 10 Ohm\n")
    status = main(["check", str(CASES / "listing_good.txt"), str(CASES / "readback_unaltered.txt"), str(script)])
    assert status == 1
    assert not script.exists()
    assert "Error: mim series:" in capsys.readouterr().out


def test_a_missing_listing_fails(tmp_path):
    script = tmp_path / "mim_alter.cmd"
    script.write_text("stale")
    assert main(["alter", str(tmp_path / "none.txt"), "altered.txt", str(script)]) == 1
    assert not script.exists()


def test_a_passing_step_writes_its_script(tmp_path):
    script = tmp_path / "mim_alter.cmd"
    status = main(["alter", str(CASES / "listing_good.txt"), "altered.txt", str(script), "--ohms", "1000"])
    assert status == 0
    assert f"alter @{UNITS[0]}[resistance]=1000" in script.read_text()


# End to end in ngspice
def run_deck(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    include = (ROOT / "benches" / "mim_series.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "mim_series.spice").write_text(include)
    (tmp_path / name).write_text((DECKS / name).read_text().replace("$PDK_ROOT", pdk_root))
    print(f"running ngspice on {name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result, result.stdout + result.stderr


def test_ngspice_alters_two_kit_units(tmp_path):
    result, log = run_deck(tmp_path, "two_units.spice")
    assert result.returncode == 0, log
    assert "mim series: 2 cap_cmim units at 10 Ohm" in log
    assert re.search(r"@r\.xc1\.r1\[resistance\] = 1\.0+e\+01", log)
    assert re.search(r"@r\.xc2\.r1\[resistance\] = 1\.0+e\+01", log)
    assert "No. of Data Rows" in log
    assert not re.search(r"(?im)^error", log)


def test_ngspice_fails_a_bare_capacitor(tmp_path):
    result, log = run_deck(tmp_path, "bare_unit.spice")
    assert result.returncode != 0
    assert "Error: mim series:" in log
    assert "c2 is a cmim_core capacitor outside a cap_cmim unit" in log
    assert "cap_cmim units at" not in log
    assert not (tmp_path / "mim_alter.cmd").exists()

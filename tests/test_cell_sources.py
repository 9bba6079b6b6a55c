# Shipped cells hold no ideal elements

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "cell_sources"

# Independent, controlled, behavioural and XSPICE elements
IDEAL = "VIEFGHBA"


def ideal_elements(path):
    text = path.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s", text):
        raise ValueError(f"{path.name} holds no subcircuit")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line and line[0].upper() in IDEAL:
            found.append(f"{path.name}:{number}: {line.split()[0]}")
    return found


def test_a_cell_with_every_kind_of_source_is_caught():
    found = ideal_elements(CASES / "sources.spice")
    assert [entry.split(": ")[1] for entry in found] == [
        "Vtie", "iload", "Egain", "fcopy", "Gconductance", "hsense", "Bsupply", "aswitch"]


def test_comments_continuations_and_names_are_not_sources():
    assert ideal_elements(CASES / "clean.spice") == []


def test_a_file_without_a_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        ideal_elements(CASES / "no_subcircuit.spice")


def test_every_cell_is_read():
    names = {path.stem for path in CELLS.glob("*.spice")}
    assert {"ota", "tnetwork", "cds", "cds_os", "amp_os", "follower", "bias", "level_shifter",
            "channel", "channel_os"} <= names


@pytest.mark.parametrize("cell", sorted(CELLS.glob("*.spice")), ids=lambda path: path.stem)
def test_no_cell_holds_an_ideal_element(cell):
    assert ideal_elements(cell) == []

# Bench deck rules

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Decks that simulate a block holding cap_cmim units, signed off or not
MIM_DECKS = sorted(
    path for path in [*BENCHES.glob("*.spice"), *BENCHES.glob("model/*.spice"), *BENCHES.glob("os/*.spice")]
    if re.search(r"(?m)^\.control", path.read_text())
    and (re.search(r"(?im)^\s*x\S*\s.*\b(channel|channel_os|tnetwork|cds|cds_os|bias)\s*($|\s)", path.read_text())
         or re.search(r"(?m)^\.include\s+(column\.spice|\$CHANNEL)", path.read_text()))
)


def test_the_mim_decks_are_found():
    names = {str(path.relative_to(BENCHES)) for path in MIM_DECKS}
    assert {"frame.spice", "signal.spice", "dark.spice", "gain.spice", "linearity.spice", "stability.spice",
            "model/blocks.spice", "model/switches.spice", "model/cds.spice", "model/cds_os.spice",
            "model/frame.spice", "os/frame.spice", "os/signal.spice", "os/dark.spice", "os/gain.spice",
            "os/linearity.spice", "os/stability.spice", "os/nint.spice", "os/offset.spice",
            "os/bright.spice"} <= names


@pytest.mark.parametrize("deck", MIM_DECKS, ids=lambda path: str(path.relative_to(BENCHES)))
def test_every_mim_deck_raises_the_series_resistors_before_its_control(deck):
    text = deck.read_text()
    include = re.search(r"(?m)^\.include\s+\S*mim_series\.spice\s*$", text)
    control = re.search(r"(?m)^\.control", text)
    assert include, f"{deck.name} holds MIM units but does not include mim_series.spice"
    assert include.start() < control.start()


@pytest.mark.parametrize("deck", MIM_DECKS, ids=lambda path: str(path.relative_to(BENCHES)))
def test_every_reset_is_followed_by_the_alter_again(deck):
    lines = [line.strip() for line in deck.read_text().splitlines()]
    code = [line for line in lines if line and not line.startswith("*")]
    for index, line in enumerate(code):
        if line.lower() == "reset":
            assert index + 1 < len(code) and code[index + 1] == "source mim_alter.cmd", \
                f"{deck.name}: reset restores the kit's 55 mOhm, so source mim_alter.cmd must follow it"


def subcircuit_body(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    code = [line.split() for line in lines if line and not line.startswith("*")]
    start = next(index for index, words in enumerate(code) if words[0].lower() == ".subckt")
    end = next(index for index, words in enumerate(code) if words[0].lower() == ".ends")
    return code[start:end + 1]


def test_the_offset_column_is_the_cell_with_one_source_added():
    cell = subcircuit_body(ROOT / "cells" / "channel_os.spice")
    bench = subcircuit_body(BENCHES / "os" / "channel_os_offset.spice")
    sources = [words for words in bench if words[0][0].upper() == "V"]
    assert sources == [["Voffset", "vcm_amp", "vcm", "dc", "24m"]]

    # Tie the offset node back to vcm and name the copy as the cell
    restored = [["vcm" if word == "vcm_amp" else word for word in words]
                for words in bench if words not in sources]
    restored[0][1] = restored[-1][1] = "channel_os"
    assert restored == cell

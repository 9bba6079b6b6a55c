# MIM unit series resistors

import argparse
import re
import sys
from pathlib import Path

from readout import ReadoutError

# The kit writes every cap_cmim unit as R1 (55 mOhm) in series with C1 (cmim_core). That
# resistor puts a pole near 1e-16 s on each unit, and on the T-network's floating t node the
# transient then depends on ngspice's integration method. Raising it to 10 Ohm moves the pole
# to about 2e-14 s, still far beyond any time constant of the channel, and leaves every
# capacitance as the kit gives it.
KIT_OHMS = 0.055
SERIES_OHMS = 10.0
MODEL = "cmim_core"
ROOT = Path(__file__).resolve().parent.parent

_LINE = re.compile(r"\s*\d+\s*:\s*(.*)")
_PRINTED = re.compile(r"\s*@(\S+)\[resistance\]\s*=\s*(\S+)\s*$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class MimSeriesError(ReadoutError):
    pass


def spice_number(text):
    found = _NUMBER.match(text.strip())
    if not found:
        raise MimSeriesError(f"{text!r} is not a number")
    return float(found[1]) * _SCALE.get((found[2] or "").lower(), 1.0)


def listed_devices(listing):
    """Resistors {name: (line, words)} and cmim_core capacitors [(line, name, words)] of an expanded listing."""
    resistors, capacitors = {}, []
    for number, line in enumerate(listing.splitlines(), start=1):
        found = _LINE.match(line)
        if not found:
            continue
        words = found[1].split()
        if len(words) < 3:
            continue
        name = words[0].lower()
        if name[0] == "r":
            resistors[name] = (number, words)
        elif name[0] == "c" and len(words) > 3 and words[3].lower() == MODEL:
            capacitors.append((number, name, words))
    return resistors, capacitors


def units(listing, source="listing"):
    """Every cap_cmim unit of an expanded listing as (series resistor, its resistance in Ohm).

    A unit is a cmim_core capacitor c.PATH.c1 whose first node is fed by the resistor r.PATH.r1.
    """
    resistors, capacitors = listed_devices(listing)

    found = []
    for number, name, words in capacitors:
        if not (name.startswith("c.") and name.endswith(".c1")):
            raise MimSeriesError(f"{source} line {number}: {name} is a {MODEL} capacitor outside a cap_cmim unit")
        resistor = "r." + name[2:-3] + ".r1"
        if resistor not in resistors:
            raise MimSeriesError(f"{source} line {number}: {name} has no series resistor {resistor}")
        resistor_line, resistor_words = resistors[resistor]
        if words[1].lower() not in (node.lower() for node in resistor_words[1:3]):
            raise MimSeriesError(f"{source} line {resistor_line}: {resistor} does not feed {name}")
        value = next((word for word in resistor_words[3:] if word.lower().startswith("r=")), None)
        if value is None:
            raise MimSeriesError(f"{source} line {resistor_line}: {resistor} has no r=")
        found.append((resistor, spice_number(value[2:])))
    if not found:
        raise MimSeriesError(f"{source}: no {MODEL} capacitor in the circuit")
    return found


def alter_script(found, altered, ohms=SERIES_OHMS, listing="mim_listing.txt", checked="mim_checked.cmd"):
    """ngspice script that alters every unit's resistor, prints each back into altered and checks them.

    A deck sources it again after every reset, because reset restores the netlist's values.
    """
    lines = ["*ng_script"]
    for resistor, value in found:
        if abs(value - KIT_OHMS) > 1e-9:
            raise MimSeriesError(f"{resistor} is {value:g} Ohm, not the kit's {KIT_OHMS:g} Ohm")
        lines.append(f"alter @{resistor}[resistance]={ohms:g}")
    for index, (resistor, value) in enumerate(found):
        lines.append(f"print @{resistor}[resistance] {'>' if index == 0 else '>>'} {altered}")
    lines.append(f"shell PYTHONPATH={ROOT} {sys.executable or 'python3'} -m readout.mim_series check "
                 f"{listing} {altered} {checked} --ohms {ohms:g}")
    lines.append(f"source {checked}")
    return "\n".join(lines) + "\n"


def check_script(found, printed, ohms=SERIES_OHMS, source="printed values"):
    """ngspice script that reports the units, once every unit's resistor reads ohms."""
    values = {}
    for line in printed.splitlines():
        match = _PRINTED.match(line)
        if match:
            values[match[1].lower()] = spice_number(match[2])
        elif line.strip():
            raise MimSeriesError(f"{source}: unexpected line {line.strip()!r}")
    for resistor, value in found:
        if resistor not in values:
            raise MimSeriesError(f"{source}: {resistor} was not read back")
        if abs(values[resistor] - ohms) > 1e-9 * ohms:
            raise MimSeriesError(f"{resistor} is {values[resistor]:g} Ohm after the alter, not {ohms:g} Ohm")
    return f"*ng_script\necho mim series: {len(found)} cap_cmim units at {ohms:g} Ohm\n"


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MimSeriesError(f"cannot read {path}: {error.strerror or error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Alter or check the series resistors of cap_cmim units")
    steps = parser.add_subparsers(dest="step", required=True)
    alter = steps.add_parser("alter", help="write the script that alters and checks every unit")
    alter.add_argument("listing", help="output of 'listing expand'")
    alter.add_argument("altered", help="file for the resistances printed back")
    alter.add_argument("script", help="ngspice script to write, which the deck sources")
    alter.add_argument("--checked", default="mim_checked.cmd", help="script that the check writes")
    check = steps.add_parser("check", help="check the printed resistances of every unit")
    check.add_argument("listing", help="output of 'listing expand'")
    check.add_argument("altered", help="resistances printed back after the alter")
    check.add_argument("script", help="ngspice script to write, which the deck sources")
    for step in (alter, check):
        step.add_argument("--ohms", type=float, default=SERIES_OHMS)
    args = parser.parse_args(argv)

    # Leave no script behind on failure, so that the deck's source fails as well
    script = Path(args.script)
    script.unlink(missing_ok=True)
    try:
        listing = read_text(args.listing)
        found = units(listing, args.listing)
        if args.step == "alter":
            text = alter_script(found, args.altered, args.ohms, args.listing, args.checked)
        else:
            text = check_script(found, read_text(args.altered), args.ohms, args.altered)
        script.write_text(text)
    except MimSeriesError as error:
        print(f"Error: mim series: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Gate-level simulation of the routed sequencer

import argparse
import os
import re
import sys
from pathlib import Path

from readout import ReadoutError
from readout.sequencer_bench import MODEL_PARAMS, ROOT, read_count, run

RESET_PORT = "rst_n"
RESET_PIN = "RESET_B"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TESTBENCH = ("rtl/tb_sequencer.sv", "model/channel.sv")

# Cells that pass a reset level unchanged, A to X
_BUFFER = re.compile(r"sg13g2_(buf|dlygate4sd\d|dlyb)\w*")
_MODULE = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
_DECLARATION = re.compile(r"(input|output|inout|wire)\b")
_INSTANCE = re.compile(r"(\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)", re.S)
_PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*(?:,|$)", re.S)


def net_name(text):
    """A net as written, with an escaped name's backslash and padding taken off."""
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def instances(text, top="sequencer"):
    """Cell, instance name and pin-to-net map of every instance in the netlist's top module."""
    modules = {found[1]: found[3] for found in _MODULE.finditer(text)}
    if top not in modules:
        raise ReadoutError(f"the netlist has no module {top}")

    cells = []
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", modules[top], flags=re.S)
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or _DECLARATION.match(statement) or statement.startswith("assign"):
            continue

        found = _INSTANCE.fullmatch(statement)
        if not found:
            raise ReadoutError(f"cannot read the netlist statement {statement[:80]!r}")
        cell, name, connections = found.groups()

        # split the connections at the commas between pins
        pins = {}
        position = 0
        connections = connections.strip()
        while position < len(connections):
            pin = _PIN.match(connections, position)
            if not pin:
                raise ReadoutError(f"{name}: cannot read the connections {connections[position:][:60]!r}")
            pins[pin[1]] = net_name(pin[2])
            position = pin.end()
            while position < len(connections) and connections[position].isspace():
                position += 1
        cells.append((cell, net_name(name), pins))

    if not cells:
        raise ReadoutError(f"module {top} holds no cell")
    return cells


def reset_tree(cells, port=RESET_PORT):
    """Flip-flops reached from the reset port through buffers, grouped by the net on their reset pin."""
    nets = {port}
    grown = True
    while grown:
        grown = False
        for cell, _, pins in cells:
            if _BUFFER.fullmatch(cell) and pins.get("A") in nets and pins.get("X") not in nets:
                nets.add(pins["X"])
                grown = True

    tree = {}
    for cell, name, pins in cells:
        if pins.get(RESET_PIN) in nets:
            tree.setdefault(pins[RESET_PIN], []).append(name)
    if not tree:
        raise ReadoutError(f"no flip-flop has its {RESET_PIN} reached from {port}")
    return {net: sorted(flops) for net, flops in sorted(tree.items())}


def split_include(net):
    """Tasks that hold one reset net low over a clock edge and then free it."""
    return (f"task automatic hold_split_release();\n"
            f"    force dut.\\{net} = 1'b0;\n"
            f"endtask\n\n"
            f"task automatic free_split_release();\n"
            f"    release dut.\\{net} ;\n"
            f"endtask\n")


def simulate(netlist, cells_dir, work, label, net=None):
    """Run the sequencer testbench on the netlist, with one reset net held over the first edge."""
    sources = [ROOT / path for path in TESTBENCH] + [Path(netlist)] + [Path(cells_dir) / name for name in CELL_MODELS]
    for source in sources:
        if not source.is_file():
            raise ReadoutError(f"{source} is missing")

    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    options = []
    plusargs = []
    if net is not None:
        (folder / "split_release.svh").write_text(split_include(net))
        options = ["-DSPLIT_RELEASE", "-I", folder]
        plusargs = ["+release_slip"]

    program = folder / "tb_sequencer.vvp"
    run(["iverilog", "-g2012", "-o", program, *options, *sources], folder / "compile.log")
    text = run(["vvp", "-n", program, *plusargs, f"+model_params={MODEL_PARAMS}"], folder / "tb_sequencer.log")
    for line in text.splitlines():
        if line.startswith("FAIL ") or "frames read" in line or "more than without" in line:
            print(f"  {line}")
    return read_count(text, "failures", "FAIL", str(folder / "tb_sequencer.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the routed sequencer with its cell models in Icarus.")
    parser.add_argument("--netlist", type=Path, required=True, help="the flow's final Verilog")
    parser.add_argument("--work", type=Path, required=True, help="run folder")
    parser.add_argument("--cells", type=Path, help="folder of the standard-cell Verilog models "
                        "(default $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog)")
    args = parser.parse_args(argv)

    try:
        cells_dir = args.cells
        if cells_dir is None:
            if not os.environ.get("PDK_ROOT"):
                raise ReadoutError("PDK_ROOT is not set, so the cell models can't be found")
            cells_dir = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        try:
            netlist = args.netlist.read_text()
        except OSError as error:
            raise ReadoutError(f"cannot read {args.netlist}: {error.strerror or error}") from None

        # Find the nets that carry rst_n to the flip-flops
        tree = reset_tree(instances(netlist))
        print(f"reset tree of {RESET_PORT}: {len(tree)} nets to {sum(map(len, tree.values()))} flip-flops")
        for net, flops in tree.items():
            print(f"  {net}: {' '.join(flops)}")

        # Simulate a clean release, then each reset net held over the first edge
        work = args.work.resolve()
        failures = 0
        for label, net in [("release", None), *((f"split_{net}", net) for net in tree)]:
            print(f"== gate-level testbench, {'clean release' if net is None else net + ' held over the first edge'}",
                  flush=True)
            count = simulate(args.netlist.resolve(), cells_dir, work, label, net)
            print(f"  {count} failures")
            failures += count
    except ReadoutError as error:
        print(f"gate-level simulation failed: {error}", file=sys.stderr)
        return 1

    print(f"gatesim_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

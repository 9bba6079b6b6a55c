# Gate-level simulation tests

import os
import shutil
from pathlib import Path

import pytest

from readout import ReadoutError
from readout.gate_sim import instances, main, reset_tree, simulate, split_include

# gatesim_netlist was written by hand in the form of the flow's final Verilog
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "gatesim_netlist/6_final.v").read_text()
ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def test_instances_are_read_with_their_pins():
    cells = instances(NETLIST)
    assert len(cells) == 9
    assert ("sg13g2_dfrbpq_1", "count[0]$_DFF_PN0_",
            {"RESET_B": "net2", "D": "gain_low", "Q": "count[0]", "CLK": "clk"}) in cells
    assert ("sg13g2_fill_1", "FILLER_0_0", {}) in cells


def test_reset_tree_follows_buffers_but_not_inverters():
    assert reset_tree(instances(NETLIST)) == {
        "net1": ["phase[0]$_DFF_PN0_"],
        "net2": ["count[0]$_DFF_PN0_", "frame_gain_low$_DFFE_PN0P_"],
    }


@pytest.mark.parametrize("edit, message", [
    (("module sequencer", "module other"), "no module sequencer"),
    (("sg13g2_buf_2 place2 (.A(net1),", "sg13g2_buf_2 place2 .A(net1),"), "cannot read the netlist statement"),
    (("(.A(net1),\n    .X(net2))", "(.A(net1) .X(net2))"), "cannot read the connections"),
    (("(.A(rst_n),", "(.A(reset),"), "no flip-flop"),
])
def test_garbled_netlist_fails(edit, message):
    text = NETLIST.replace(*edit)
    assert text != NETLIST
    with pytest.raises(ReadoutError, match=message):
        reset_tree(instances(text))


def test_empty_module_fails():
    with pytest.raises(ReadoutError, match="holds no cell"):
        instances("module sequencer (clk);\n input clk;\nendmodule\n")


def test_split_include_holds_and_frees_one_net():
    text = split_include("count[0]")
    assert "force dut.\\count[0] = 1'b0;" in text
    assert "release dut.\\count[0] ;" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReadoutError, match="missing"):
        simulate(tmp_path / "none.v", CELLS, tmp_path, "release")


def test_missing_cell_models_fail(tmp_path):
    with pytest.raises(ReadoutError, match="missing"):
        simulate(ROOT / "rtl/sequencer.sv", tmp_path, tmp_path, "release")


@pytest.mark.skipif(shutil.which("iverilog") is None or not CELLS.is_dir(),
                    reason="needs Icarus and the kit's cell models")
def test_rtl_passes_with_its_synchroniser_held_over_an_edge(tmp_path):
    assert simulate(ROOT / "rtl/sequencer.sv", CELLS, tmp_path, "split", "reset_sync") == 0


def test_command_fails_without_a_netlist(tmp_path, capsys):
    status = main(["--netlist", str(tmp_path / "none.v"), "--work", str(tmp_path), "--cells", str(CELLS)])
    assert status == 1
    assert "gatesim_failures" not in capsys.readouterr().out


def test_command_fails_without_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = main(["--netlist", str(CASES / "gatesim_netlist/6_final.v"), "--work", str(tmp_path)])
    assert status == 1
    assert "gatesim_failures" not in capsys.readouterr().out

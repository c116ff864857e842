# Done-state initial conditions of the routed gw_cal
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cal_state  # noqa: E402

NETLIST = """module gw_cal (clk, q);
 input clk;
 output q;
 wire d;
 sky130_fd_sc_hd__dfrtp_1 \\code[3]$_DFFE_PN0P_ (.CLK(clk), .D(d), .RESET_B(clk), .Q(q));
 sky130_fd_sc_hd__dfstp_1 \\code[0]$_DFFE_PN1P_ (.CLK(clk), .D(d), .SET_B(clk), .Q(d));
endmodule
"""


def test_storage_nodes_follow_the_state():
    print("a stored 1 and a stored 0 in a reset flop and a set flop")
    cells = cal_state.state_cells(NETLIST)
    lines = cal_state.initial_conditions(cells, {"code[3]$_DFFE_PN0P_": 1, "code[0]$_DFFE_PN1P_": 0}, "xmacro.xcal", "1.6")
    reset_flop = "xmacro.xcal.xcode_3___DFFE_PN0P_"
    assert lines[0] == (f".ic v({reset_flop}.a_1108_47#)=1.6 v({reset_flop}.a_761_289#)=1.6 v({reset_flop}.a_1283_21#)=0"
                        f" v({reset_flop}.a_543_47#)=0 v({reset_flop}.a_448_47#)=0 v({reset_flop}.a_27_47#)=1.6"
                        f" v({reset_flop}.a_193_47#)=0")
    set_flop = "xmacro.xcal.xcode_0___DFFE_PN1P_"
    assert lines[1].startswith(f".ic v({set_flop}.a_1032_413#)=0 v({set_flop}.a_652_21#)=0 v({set_flop}.a_1182_261#)=1.6")


def test_clock_gate_holds_its_enable_with_the_clock_low():
    print("the clock gate's latch holds a stored 0 and its NAND sits high with the clock low")
    netlist = NETLIST.replace(" sky130_fd_sc_hd__dfstp_1", " sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(d), .GCLK(g));\n"
                                                          " sky130_fd_sc_hd__dfstp_1")
    cells = cal_state.state_cells(netlist)
    assert ("sky130_fd_sc_hd__dlclkp_1", "clock_gate") in cells
    lines = cal_state.initial_conditions([("sky130_fd_sc_hd__dlclkp_1", "clock_gate")], {"clock_gate": 0}, "xmacro.xcal", "1.6")
    gate = "xmacro.xcal.xclock_gate"
    assert lines == [f".ic v({gate}.a_642_307#)=0 v({gate}.a_476_413#)=1.6 v({gate}.a_27_47#)=1.6"
                     f" v({gate}.a_957_369#)=1.6 v({gate}.a_193_47#)=0"]


def test_storage_nodes_are_nodes_of_the_kit_cells():
    print("every storage node named here is a node of the kit's SPICE cell")
    from verilog_to_spice import KIT_SPICE
    if not KIT_SPICE.exists():
        pytest.skip(f"no kit SPICE library at {KIT_SPICE}")
    text = KIT_SPICE.read_text()
    for cell, storage in cal_state.STORAGE.items():
        body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
        for kind in ("true", "inverse", "high", "low"):
            for node in storage[kind]:
                assert f" {node} " in body, f"{cell} has no node {node}"


def test_output_nodes_skip_ports_and_follow_the_kit_pin_order():
    print("cell outputs on inner nets get a level, outputs on ports do not")
    spice = (".subckt gw_cal clk q vdd vss\n"
             "xcode_3___DFFE_PN0P_ clk d clk vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1\n"
             "xcode_0___DFFE_PN1P_ clk d clk vss vss vdd vdd d sky130_fd_sc_hd__dfstp_1\n.ends\n")
    kit = {"sky130_fd_sc_hd__dfrtp_1": (["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], 28),
           "sky130_fd_sc_hd__dfstp_1": (["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], 32)}
    outputs = [("code[3]$_DFFE_PN0P_", "Q"), ("code[0]$_DFFE_PN1P_", "Q")]
    nodes = cal_state.output_nodes(spice, outputs, kit)
    assert nodes == {("code[0]$_DFFE_PN1P_", "Q"): "d"}
    lines = cal_state.initial_conditions([], {}, "xmacro.xcal", "1.6", nodes, {("code[0]$_DFFE_PN1P_", "Q"): 1})
    assert lines == [".ic v(xmacro.xcal.d)=1.6"]
    with pytest.raises(cal_state.StateError):
        cal_state.output_nodes(spice.replace("xcode_0___", "xother_"), outputs, kit)


def test_unknown_state_cell_fails():
    print("a flop whose storage nodes are not known")
    with pytest.raises(cal_state.StateError):
        cal_state.state_cells(NETLIST.replace("dfrtp_1", "dfxtp_1"))


def test_unknown_or_missing_state_fails():
    print("an X at done, a missing cell and a run that never ends")
    with pytest.raises(cal_state.StateError):
        cal_state.read_states("state a x\ncode = 15\ncal_fail = 0\n", ["a"])
    with pytest.raises(cal_state.StateError):
        cal_state.read_states("state a 1\ncode = 15\ncal_fail = 0\n", ["a", "b"])
    with pytest.raises(cal_state.StateError):
        cal_state.read_states("timeout\n", ["a"])
    with pytest.raises(cal_state.StateError):
        cal_state.read_outputs("output a Q z\n", [("a", "Q")])


def test_committed_done_state_is_regenerated_unchanged(tmp_path):
    print("regenerate benches/cal_done.spice from the routed netlist")
    assert shutil.which("iverilog"), "iverilog is not installed"
    out = tmp_path / "cal_done.spice"
    subprocess.run([sys.executable, "tools/cal_state.py", "--verilog", "cells/gw_cal.v", "--spice", "cells/gw_cal.spice",
                    "--prefix", "xmacro.xcal", "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    body = [line for line in out.read_text().splitlines() if not line.startswith("* python3 ")]
    committed = [line for line in (ROOT / "benches" / "cal_done.spice").read_text().splitlines()
                 if not line.startswith("* python3 ")]
    assert body == committed
    assert "ends at code 15, cal_fail 0" in out.read_text()

#!/usr/bin/env python3
"""Initial conditions that start the routed gw_cal in its done state"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from verilog_to_spice import NetlistError, parse_verilog, read_directions, read_kit_cells, spice_name  # noqa: E402

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Inner nodes of the kit's state cells against Q, with the clock low as at every bench's first point.
# The flops' masters are transparent then and hold D, which equals Q in the done state; their slaves hold Q.
# The latch is transparent and holds D. The clock inverters sit at their clock-low levels.
# The clock gate has no Q: its latch holds the enable in m0 of the kit's functional model (a_642_307#, with
# a_476_413# its inverse), and its NAND of clock and enable (a_957_369#) is high while the clock is low.
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": {"true": ["a_1108_47#", "a_761_289#"], "inverse": ["a_1283_21#", "a_543_47#", "a_448_47#"],
                                 "high": ["a_27_47#"], "low": ["a_193_47#"]},
    "sky130_fd_sc_hd__dfstp_1": {"true": ["a_1032_413#", "a_652_21#"],
                                 "inverse": ["a_1182_261#", "a_1602_47#", "a_381_47#", "a_476_47#"],
                                 "high": ["a_27_47#"], "low": ["a_193_47#"]},
    "sky130_fd_sc_hd__dlxtn_1": {"true": ["a_560_47#"], "inverse": ["a_715_21#", "a_299_47#"],
                                 "high": ["a_27_47#"], "low": ["a_193_47#"]},
    "sky130_fd_sc_hd__dlclkp_1": {"true": ["a_642_307#"], "inverse": ["a_476_413#"],
                                  "high": ["a_27_47#", "a_957_369#"], "low": ["a_193_47#"], "state": "m0"},
}
STATE_CELL = re.compile(r"sky130_fd_sc_hd__(df|dl|sdf|edf)")

BENCH = """`timescale 1ns/1ps
module cal_state_bench;
  reg clk = 0, rst_n = 0, cal_en = 1, clamp_rel = 0, leaky = {leaky}, resolved = {resolved};
  wire [3:0] code;
  wire done, cal_fail, replica_pre_b, replica_enable, replica_sample, replica_strobe;
  gw_cal dut (.clk(clk), .rst_n(rst_n), .cal_en(cal_en), .clamp_rel(clamp_rel), .leaky(leaky), .resolved(resolved),
              .code(code), .done(done), .cal_fail(cal_fail), .replica_pre_b(replica_pre_b),
              .replica_enable(replica_enable), .replica_sample(replica_sample), .replica_strobe(replica_strobe));
  always #10 clk = ~clk;
  initial begin
    #35 rst_n = 1;
    #40 clamp_rel = 1;
    wait (done === 1'b1);
    repeat (4) @(negedge clk);
    $display("code = %0d", code);
    $display("cal_fail = %0d", cal_fail);
{probes}    $finish;
  end
  initial begin
    #20000 $display("timeout");
    $finish;
  end
endmodule
"""


class StateError(Exception):
    pass


def state_cells(text):
    """[(cell, instance)] of every storage cell of the gate netlist."""
    _, _, _, _, instances, _ = parse_verilog(text)
    found = [(cell, instance) for cell, instance, _ in instances if STATE_CELL.match(cell)]
    for cell, instance in found:
        if cell not in STORAGE:
            raise StateError(f"{instance} is a {cell}, whose storage nodes are not known here")
    if not found:
        raise StateError("the netlist holds no storage cell")
    return found


def cell_outputs(text, directions):
    """[(instance, pin)] of every output pin of every cell in the gate netlist."""
    _, _, _, _, instances, _ = parse_verilog(text)
    outputs = []
    for cell, instance, pins in instances:
        if cell not in directions:
            raise StateError(f"{instance} is a {cell}, which the kit's Liberty does not list")
        outputs += [(instance, pin) for pin, net in pins.items()
                    if net is not None and directions[cell].get(pin) == "output"]
    return outputs


def output_nodes(spice_text, outputs, kit_cells):
    """{(instance, pin): node} of the outputs, read from the SPICE netlist of the same cells."""
    lines, ports = {}, set()
    for line in re.sub(r"\n\+", " ", spice_text).splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            lines[words[0]] = words
        elif words and words[0].lower() == ".subckt":
            ports = set(words[2:])
    if not ports:
        raise StateError("the SPICE netlist has no .subckt line")
    nodes = {}
    for instance, pin in outputs:
        words = lines.get(f"x{spice_name(instance)}")
        if words is None:
            raise StateError(f"the SPICE netlist has no instance for {instance}")
        pins = kit_cells[words[-1]][0]
        node = words[1:-1][pins.index(pin)]
        # A port has no node of its own inside the subcircuit, so .ic cannot reach it there.
        if node not in ports:
            nodes[(instance, pin)] = node
    return nodes


def simulate(netlist, cells, outputs, leaky, resolved, kit):
    """({instance: 0 or 1}, {(instance, pin): 0 or 1}, code, cal_fail) at done, from an Icarus run of the gate netlist."""
    probes = "".join(f'    $display("state {instance} %b", dut.\\{instance} .{STORAGE[cell].get("state", "Q")});\n'
                     for cell, instance in cells)
    probes += "".join(f'    $display("output {instance} {pin} %b", dut.\\{instance} .{pin});\n' for instance, pin in outputs)
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "bench.v"
        bench.write_text(BENCH.format(leaky=leaky, resolved=resolved, probes=probes))
        program = Path(folder) / "bench.vvp"
        compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(program), str(bench),
                           str(netlist), f"{kit}/primitives.v", f"{kit}/sky130_fd_sc_hd.v"]
        done = subprocess.run(compile_command, capture_output=True, text=True)
        if done.returncode:
            raise StateError(f"iverilog failed: {done.stderr.strip()[:400]}")
        done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
        if done.returncode:
            raise StateError(f"vvp failed: {done.stderr.strip()[:400]}")
    states, code, fail = read_states(done.stdout, [instance for _, instance in cells])
    return states, read_outputs(done.stdout, outputs), code, fail


def read_outputs(text, outputs):
    levels = {}
    for instance, pin, value in re.findall(r"(?m)^output (\S+) (\S+) (\S+)$", text):
        if value not in ("0", "1"):
            raise StateError(f"{instance} pin {pin} is {value} at done")
        levels[(instance, pin)] = int(value)
    missing = [f"{instance}.{pin}" for instance, pin in outputs if (instance, pin) not in levels]
    if missing:
        raise StateError(f"no level printed for {', '.join(missing[:5])}")
    return levels


def read_states(text, instances):
    if "timeout" in text.split():
        raise StateError("gw_cal did not reach done in the gate-level run")
    states = {}
    for instance, value in re.findall(r"(?m)^state (\S+) (\S+)$", text):
        if value not in ("0", "1"):
            raise StateError(f"{instance} holds {value} at done")
        states[instance] = int(value)
    missing = [instance for instance in instances if instance not in states]
    if missing:
        raise StateError(f"no state printed for {', '.join(missing)}")
    code = re.search(r"(?m)^code = (\d+)$", text)
    fail = re.search(r"(?m)^cal_fail = (\d+)$", text)
    if not code or not fail:
        raise StateError("the gate-level run printed no code or cal_fail")
    return states, int(code.group(1)), int(fail.group(1))


def initial_conditions(cells, states, prefix, high, nodes=None, levels=None):
    """.ic lines that set every storage node of every state cell, then every cell output node."""
    lines = []
    for cell, instance in cells:
        value = states[instance]
        path = f"{prefix}.x{spice_name(instance)}"
        storage = ([(node, value) for node in STORAGE[cell]["true"]] + [(node, 1 - value) for node in STORAGE[cell]["inverse"]]
                   + [(node, 1) for node in STORAGE[cell]["high"]] + [(node, 0) for node in STORAGE[cell]["low"]])
        lines.append(".ic " + " ".join(f"v({path}.{node})={high if level else 0}" for node, level in storage))
    seen = {}
    for key, node in (nodes or {}).items():
        if seen.setdefault(node, levels[key]) != levels[key]:
            raise StateError(f"node {node} is driven to both levels")
    for node in sorted(seen):
        lines.append(f".ic v({prefix}.{node})={high if seen[node] else 0}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, type=Path, help="gate netlist of gw_cal")
    parser.add_argument("--spice", required=True, type=Path, help="SPICE netlist written from it")
    parser.add_argument("--prefix", required=True, help="instance path of gw_cal in the bench, such as xmacro.xcal")
    parser.add_argument("--leaky", type=int, choices=(0, 1), default=0)
    parser.add_argument("--resolved", type=int, choices=(0, 1), default=0)
    parser.add_argument("--high", default="1.6", help="level of a stored 1; .ic takes no expression")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    # run the gate netlist to done
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    text = args.verilog.read_text()
    cells = state_cells(text)
    outputs = cell_outputs(text, read_directions())
    nodes = output_nodes(args.spice.read_text(), outputs, read_kit_cells())
    print(f"cal_state: {len(cells)} storage cells and {len(outputs)} cell outputs in {args.verilog}")
    states, levels, code, fail = simulate(args.verilog, cells, outputs, args.leaky, args.resolved, kit)
    print(f"cal_state: done at code {code}, cal_fail {fail}")

    # write the include
    command = " ".join(shlex.quote(word) for word in ["python3", "tools/cal_state.py"] + (argv or sys.argv[1:]))
    text = ["* gw_cal in its done state", f"* Generated by tools/cal_state.py from {args.verilog}; do not edit by hand.",
            f"* {command}",
            f"* A gate-level run with leaky {args.leaky} and resolved {args.resolved} ends at code {code}, cal_fail {fail}.",
            "* Every storage node and every cell output inside gw_cal starts at its level, so no reset glitch at the first",
            "* point clears the state.", ""] + initial_conditions(cells, states, args.prefix, args.high, nodes, levels)
    args.out.write_text("\n".join(text) + "\n")
    print(f"cal_state: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (StateError, NetlistError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"cal_state: {error}")

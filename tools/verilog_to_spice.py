#!/usr/bin/env python3
"""Gate netlist to a SPICE subcircuit of kit cells"""

import argparse
import os
import re
import shlex
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
RESERVED = {"0", "gnd", "vdd", "vss"}

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bB][01]|\d+|[()\[\]:;,.=])", re.DOTALL)


class NetlistError(Exception):
    pass


# kit views

def read_kit_cells(path=KIT_SPICE):
    """{cell: (pins, device count)} from the kit's SPICE library."""
    cells, name = {}, None
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], 0)
        elif keyword == ".ends":
            name = None
        elif name is not None:
            pins, devices = cells[name]
            cells[name] = (pins, devices + 1)
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def read_directions(path=KIT_LIBERTY):
    """{cell: {pin: direction}} from a Liberty file."""
    directions, cell, pin = {}, None, None
    pattern = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)|\bpin\s*\(\s*"?(\w+)"?\s*\)|(\bpg_pin|\bbus)\s*\('
                         r'|\bdirection\s*:\s*"?(\w+)"?')
    for match in pattern.finditer(Path(path).read_text()):
        if match.group(1):
            cell, pin = match.group(1), None
            directions[cell] = {}
        elif match.group(2):
            pin = match.group(2)
        elif match.group(3):
            pin = None
        elif cell is not None and pin is not None:
            directions[cell].setdefault(pin, match.group(4))
    if not directions:
        raise NetlistError(f"{path}: no cells")
    return directions


# structural Verilog

def tokens(text):
    """[(token, line)], failing on any character that no rule reads."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 30]!r}")
        if match.group(1):
            found.append((match.group(1), line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def statements(text):
    """Token lists, one for each statement up to its ';' or for 'endmodule'."""
    current = []
    for token, line in tokens(text):
        if token == "endmodule" and not current:
            yield [(token, line)]
            continue
        if token == ";":
            if not current:
                raise NetlistError(f"line {line}: empty statement")
            yield current
            current = []
        else:
            current.append((token, line))
    if current:
        raise NetlistError(f"line {current[0][1]}: statement without ';'")


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def net_ref(words, start):
    """(net, next index): a name, a bit of a bus, or a constant."""
    token = words[start]
    if token in CONSTANTS:
        return token, start + 1
    if not re.match(r"\\|[A-Za-z_]", token):
        raise NetlistError(f"not a net: {token}")
    name = name_of(token)
    if words[start + 1:start + 2] == ["["]:
        if len(words) < start + 4 or words[start + 3] != "]" or not words[start + 2].isdigit():
            raise NetlistError(f"bad bit select after {token}")
        return (name, int(words[start + 2])), start + 4
    return name, start + 1


def parse_verilog(text):
    """(module, ports, {port: (direction, width or None)}, buses, instances, assigns)."""
    module, ports, declared, buses, instances, assigns = None, [], {}, {}, [], []
    ended = False
    for statement in statements(text):
        words = [token for token, _ in statement]
        line = statement[0][1]
        try:
            if ended:
                raise NetlistError("text after endmodule")
            if words[0] == "endmodule":
                ended = True
            elif words[0] == "module":
                if module is not None:
                    raise NetlistError("a second module")
                module = name_of(words[1])
                inner = words[3:-1] if words[2:3] == ["("] and words[-1] == ")" else None
                if inner is None:
                    raise NetlistError("bad module header")
                ports = [name_of(word) for word in inner if word != ","]
            elif words[0] in ("input", "output", "wire", "inout"):
                if words[0] == "inout":
                    raise NetlistError("inout ports are not supported")
                rest, width = words[1:], None
                if rest[:1] == ["["]:
                    if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                        raise NetlistError("bad range")
                    high, low = int(rest[1]), int(rest[3])
                    if low != 0 or high < 0:
                        raise NetlistError("only [N:0] ranges are supported")
                    width, rest = high + 1, rest[5:]
                names = [name_of(word) for word in rest if word != ","]
                if not names:
                    raise NetlistError(f"{words[0]} without a name")
                for name in names:
                    if width is not None:
                        buses[name] = width
                    if words[0] != "wire":
                        declared[name] = (words[0], width)
            elif words[0] == "assign":
                target, index = net_ref(words, 1)
                if words[index:index + 1] != ["="]:
                    raise NetlistError("bad assign")
                source, index = net_ref(words, index + 1)
                if index != len(words):
                    raise NetlistError("bad assign")
                assigns.append((target, source))
            elif len(words) >= 4 and words[2] == "(" and words[-1] == ")":
                cell, instance = words[0], name_of(words[1])
                pins, index = {}, 3
                while index < len(words) - 1:
                    if words[index] == ",":
                        index += 1
                        continue
                    if words[index] != "." or words[index + 2] != "(":
                        raise NetlistError("only named pin connections are supported")
                    pin = words[index + 1]
                    if words[index + 3] == ")":
                        net, index = None, index + 4
                    else:
                        net, index = net_ref(words, index + 3)
                        if words[index] != ")":
                            raise NetlistError(f"bad connection of pin {pin}")
                        index += 1
                    if pin in pins:
                        raise NetlistError(f"pin {pin} connected twice")
                    pins[pin] = net
                instances.append((cell, instance, pins))
            else:
                raise NetlistError("unrecognised statement")
        except (NetlistError, IndexError, ValueError) as error:
            raise NetlistError(f"line {line}: {error}: {' '.join(words)[:80]}")
    if module is None or not ended:
        raise NetlistError("no complete module")
    for port in ports:
        if port not in declared:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, declared, buses, instances, assigns


# SPICE

def spice_name(net):
    """SPICE node name of a Verilog net: code[3] becomes code3 for a port bus, else brackets become '_'."""
    if isinstance(net, tuple):
        return f"{net[0]}{net[1]}"
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


class Nodes:
    """Union of nets joined by assigns, named once and checked for clashes."""

    def __init__(self, port_nodes):
        self.parent = {}
        self.port_nodes = port_nodes

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.port_nodes and second in self.port_nodes:
            raise NetlistError(f"assign joins ports {spice_name(first)} and {spice_name(second)}")
        if second in self.port_nodes:
            first, second = second, first
        self.parent[second] = first


def convert(text, ports_order, source, command, kit_cells=None, directions=None):
    """SPICE text of the module in text, with its ports in ports_order (vdd and vss among them)."""
    kit_cells = kit_cells if kit_cells is not None else read_kit_cells()
    directions = directions if directions is not None else read_directions()
    module, ports, declared, buses, instances, assigns = parse_verilog(text)

    # expand port buses to bits, in the order given
    port_nets = {}
    for port in ports:
        direction, width = declared[port]
        for net in ([(port, bit) for bit in range(width)] if width is not None else [port]):
            port_nets[spice_name(net)] = (net, direction)
    wanted = [name for name in ports_order if name not in ("vdd", "vss")]
    if sorted(wanted) != sorted(port_nets) or "vdd" not in ports_order or "vss" not in ports_order:
        raise NetlistError(f"ports {' '.join(ports_order)} do not match the module's {' '.join(sorted(port_nets))} vdd vss")
    if len(set(ports_order)) != len(ports_order):
        raise NetlistError("a port is listed twice")

    def normal(net):
        # a bit of a port bus keeps the tuple form, a bit of a wire bus becomes a scalar name
        if isinstance(net, tuple) and net[0] not in declared:
            if net[0] not in buses or net[1] >= buses[net[0]]:
                raise NetlistError(f"bit {net[1]} of undeclared bus {net[0]}")
            return f"{net[0]}[{net[1]}]"
        if isinstance(net, tuple) and (declared[net[0]][1] is None or net[1] >= declared[net[0]][1]):
            raise NetlistError(f"bit {net[1]} out of range of {net[0]}")
        if isinstance(net, str) and net in buses and net not in CONSTANTS:
            raise NetlistError(f"whole bus {net} used as one net")
        return net

    nodes = Nodes({net for net, _ in port_nets.values()})
    ties = []
    for target, source_net in assigns:
        target = normal(target)
        if target in CONSTANTS:
            raise NetlistError("assign to a constant")
        if source_net in CONSTANTS:
            ties.append((target, source_net))
        else:
            nodes.join(target, normal(source_net))

    # name every node once
    names = {}

    def node(net):
        root = nodes.find(net)
        name = spice_name(root)
        if name.lower() in RESERVED:
            raise NetlistError(f"net {root} clashes with a supply name")
        known = names.setdefault(name.lower(), root)
        if known != root:
            raise NetlistError(f"nets {known} and {root} both become node {name}")
        return name

    # place the cells
    lines, driven, cell_count, device_count, floating, skipped = [], {}, 0, 0, 0, 0
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in kit_cells:
            raise NetlistError(f"unknown cell {cell} (instance {instance})")
        cell_pins, devices = kit_cells[cell]
        if devices == 0:
            skipped += 1
            continue
        if cell not in directions:
            raise NetlistError(f"cell {cell} has no Liberty view")
        extra = set(pins) - set(cell_pins)
        if extra:
            raise NetlistError(f"instance {instance} connects {' '.join(sorted(extra))}, which {cell} lacks")
        label = "x" + spice_name(instance)
        if label.lower() in instance_names:
            raise NetlistError(f"two instances become {label}")
        instance_names.add(label.lower())
        connected = []
        for pin in cell_pins:
            direction = directions[cell].get(pin)
            net = pins.get(pin)
            if pin in SUPPLY_PINS:
                if net is not None:
                    raise NetlistError(f"instance {instance} connects supply pin {pin}")
                connected.append(SUPPLY_PINS[pin])
            elif net is None:
                if direction != "output":
                    raise NetlistError(f"input {pin} of instance {instance} is unconnected")
                connected.append(f"{label}_{pin}_open")
                floating += 1
            elif net in CONSTANTS:
                if direction == "output":
                    raise NetlistError(f"output {pin} of instance {instance} drives a constant")
                connected.append(CONSTANTS[net])
            else:
                name = node(normal(net))
                if direction == "output":
                    if name in driven:
                        raise NetlistError(f"node {name} is driven by {driven[name]} and {instance}")
                    driven[name] = instance
                connected.append(name)
        lines.append(f"{label} {' '.join(connected)} {cell}")
        cell_count += 1
        device_count += devices

    # tie constant assigns through the kit's tie cell
    if ties:
        tie_pins = kit_cells[TIE_CELL][0]
    for target, value in ties:
        name = node(target)
        if name in driven:
            raise NetlistError(f"node {name} is driven by {driven[name]} and a constant")
        driven[name] = TIE_CELL
        pin = "LO" if value == "1'b0" else "HI"
        label = f"xtie_{name}"
        if label.lower() in instance_names:
            raise NetlistError(f"two instances become {label}")
        instance_names.add(label.lower())
        connected = [SUPPLY_PINS.get(tie_pin) or (name if tie_pin == pin else f"{label}_{tie_pin}_open")
                     for tie_pin in tie_pins]
        lines.append(f"{label} {' '.join(connected)} {TIE_CELL}")
        cell_count += 1
        device_count += kit_cells[TIE_CELL][1]

    # every output port must be driven
    for name, (net, direction) in port_nets.items():
        node_name = node(net)
        if direction == "output" and node_name not in driven:
            raise NetlistError(f"output {name} is driven by no cell")

    header = [
        f"* {module} from the routed gate netlist",
        f"* Generated by tools/verilog_to_spice.py from {source}; do not edit by hand.",
        f"* {command}",
        f"* {cell_count} cells, {device_count} devices, {skipped} tap and fill cells left out",
        "",
    ]
    port_line = f".subckt {module}"
    for name in ports_order:
        if len(port_line) + len(name) > 100:
            header.append(port_line)
            port_line = "+"
        port_line += f" {name}"
    header.append(port_line)
    return "\n".join(header + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, space-separated, with vdd and vss")
    args = parser.parse_args(argv)
    command = "python3 tools/verilog_to_spice.py " + " ".join(
        f"--{key} {shlex.quote(value)}" for key, value in (("verilog", args.verilog), ("out", args.out),
                                                             ("ports", args.ports)))
    try:
        text = convert(Path(args.verilog).read_text(), args.ports.split(), args.verilog, command)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"verilog_to_spice: wrote {args.out} ({text.splitlines()[3][2:]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

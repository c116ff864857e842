#!/usr/bin/env python3
"""Device voltage bound and junction forward bias generator"""

import argparse
import os
import re
import sys
from pathlib import Path

THIN_MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$")
THICK_MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim_m3_1|cap_mim_m3_2|res_\w+)$")
STANDARD_CELL = re.compile(r"sky130_fd_sc_hd__\w+$")
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BoundError(Exception):
    pass


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        line = re.split(r"\s;|\s\$|^;", line, maxsplit=1)[0].strip()
        if line and not line.startswith("*"):
            yield line.lower()


def read_subcircuits(paths):
    """Return {name: (ports, [instance words])} for every .subckt in the files."""
    subcircuits = {}
    for path in paths:
        name = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[name] = (ports, [])
            elif words[0] == ".ends":
                name = None
            elif name is not None:
                subcircuits[name][1].append(words)
    return subcircuits


def read_kit_pins(path):
    """Return {cell: pins} of the kit's standard cells."""
    pins = {}
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] == ".subckt" and STANDARD_CELL.match(words[1]):
            pins[words[1]] = words[2:]
    return pins


def split_instance(words):
    """Return (name, nets, model) of an X line."""
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise BoundError(f"instance {words[0]} has no nets")
    return plain[0], plain[1:-1], plain[-1]


def flatten(top, nets, subcircuit, subcircuits, kit_pins, devices):
    """Append (path, kind, model, {pin: net}) for every leaf below one instance."""
    ports, body = subcircuits[subcircuit]
    if len(nets) != len(ports):
        raise BoundError(f"{top} connects {len(nets)} nets to {subcircuit}, which has {len(ports)} ports")
    local = dict(zip(ports, nets))

    # name the nets of this level
    def net_name(net):
        if net in local:
            return local[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{top}.{net}"

    for words in body:
        if not words[0].startswith("x"):
            continue
        name, inner, model = split_instance(words)
        path = f"{top}.{name}"
        inner = [net_name(net) for net in inner]

        # descend, or classify the leaf
        if model in subcircuits:
            flatten(path, inner, model, subcircuits, kit_pins, devices)
        elif match := THIN_MOS.match(model):
            devices.append((path, "thin_" + match.group(1), model, dict(zip("dgsb", inner))))
        elif match := THICK_MOS.match(model):
            devices.append((path, "thick_" + match.group(1), model, dict(zip("dgsb", inner))))
        elif STANDARD_CELL.match(model):
            if model not in kit_pins:
                raise BoundError(f"{path}: {model} is not in the kit's standard cells")
            if len(inner) != len(kit_pins[model]):
                raise BoundError(f"{path}: {model} has {len(kit_pins[model])} pins, {len(inner)} are connected")
            devices.append((path, "cell", model, dict(zip(kit_pins[model], inner))))
        elif PASSIVE.match(model):
            continue
        else:
            raise BoundError(f"{path}: unknown model {model}")


def voltage_pairs(devices, vdd, vss):
    """Return {(kind, net, net): [device]} bounding every 1.8 V device.

    A MOSFET is bounded across drain, gate and source both ways, and from body to gate only
    where the gate is driven into accumulation (NMOS gate below its body, PMOS above). A
    reverse-biased drain or source junction is left to reverse_junctions, because the
    bit-cell NMOS sit at vdd plus abs(vpw) against their well by design, which the oxide
    never sees. A kit cell is bounded at its pins, each against vdd, vss and the others.
    """
    pairs = {}
    for path, kind, model, pins in devices:
        if kind.startswith("thin_"):
            entries = [("abs", pins["d"], pins["g"]), ("abs", pins["g"], pins["s"]), ("abs", pins["d"], pins["s"])]
            if kind == "thin_n":
                entries.append(("signed", pins["b"], pins["g"]))
            else:
                entries.append(("signed", pins["g"], pins["b"]))
        elif kind == "cell":
            nets = sorted(set(pins.values()) | {vdd, vss})
            entries = [("abs", first, second) for first in nets for second in nets if first < second]
        else:
            continue
        for kind_, first, second in entries:
            if first == second:
                continue
            if kind_ == "abs" and first > second:
                first, second = second, first
            pairs.setdefault((kind_, first, second), []).append(path)
    return pairs


def reverse_junctions(devices):
    """Return {(cathode, anode): [device]} for the drain and source junctions of 1.8 V MOSFETs."""
    found = {}
    for path, kind, model, pins in devices:
        if kind == "thin_n":
            pairs = [(pins["d"], pins["b"]), (pins["s"], pins["b"])]
        elif kind == "thin_p":
            pairs = [(pins["b"], pins["d"]), (pins["b"], pins["s"])]
        else:
            continue
        for cathode, anode in pairs:
            if cathode != anode:
                found.setdefault((cathode, anode), []).append(path)
    return found


def junctions(devices, scopes):
    """Return {(anode, cathode): [device]} for the junctions below the scopes."""
    found = {}
    for path, kind, model, pins in devices:
        if not any(path == scope or path.startswith(scope + ".") for scope in scopes):
            continue
        if kind in ("thin_n", "thick_n"):
            pairs = [(pins["b"], pins["d"]), (pins["b"], pins["s"])]
        elif kind in ("thin_p", "thick_p"):
            pairs = [(pins["d"], pins["b"]), (pins["s"], pins["b"])]
        else:
            body_n, body_p = pins["vnb"], pins["vpb"]
            signals = [net for pin, net in pins.items() if pin not in ("vgnd", "vnb", "vpb", "vpwr")]
            pairs = [(body_n, net) for net in signals] + [(net, body_p) for net in signals]
        for anode, cathode in pairs:
            if anode != cathode:
                found.setdefault((anode, cathode), []).append(path)
    return found


def top_instances(path):
    """Return {name: (nets, model)} for the X lines of a bench file outside its .subckt blocks."""
    found, inside = {}, False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside and words[0].startswith("x"):
            name, nets, model = split_instance(words)
            found[name] = (nets, model)
    return found


def vector(net):
    return "v(0)" if net == "0" else f"v({net})"


def bound_block(title, entries, total, worst, expression, running=None):
    """Control lines that track the largest value of each entry and the entry that set it."""
    lines = [f"* {title}", f"let {total} = -10", f"set {worst} = none"]
    if running:
        lines.append(f"let {running} = v(vdd) - v(vdd) - 10")
    for key, owners in sorted(entries.items()):
        lines.append(f"let value = {expression(key)}")
        if running:
            lines.append(f"let {running} = 0.5*({running} + value + abs({running} - value))")
        lines += ["let peak = vecmax(value)",
                  f"if peak > {total}",
                  f"  let {total} = peak",
                  f"  set {worst} = {owners[0]}:{':'.join(key[-2:])}",
                  "end"]
    return lines + [""]


def write_include(pairs, reverse, forward, command, title):
    lines = [f"* {title}", f"* {command}", "* Written by tools/device_bound.py, so rerun it rather than edit this file.", ""]

    # save the nets
    keys = [key[-2:] for key in pairs] + list(reverse) + list(forward)
    nets = sorted({net for key in keys for net in key if net != "0"})
    for start in range(0, len(nets), 8):
        lines.append(".save " + " ".join(vector(net) for net in nets[start:start + 8]))
    lines += ["", ".control"]

    # bound the 1.8 V devices, their junctions, and the forward bias below the scopes
    def across(key):
        kind, first, second = key
        difference = f"{vector(first)} - {vector(second)}"
        return f"abs({difference})" if kind == "abs" else difference

    lines += bound_block("bound every 1.8 V device by its own terminals", pairs, "v18_max", "v18_worst", across)
    lines += ['echo "v18_max = $&v18_max"', 'echo "v18 worst device and nets: $v18_worst"', ""]
    lines += bound_block("take the reverse bias of the 1.8 V drain and source junctions", reverse,
                         "v18_junction_reverse", "junction_reverse_worst",
                         lambda key: f"{vector(key[0])} - {vector(key[1])}")
    lines += ['echo "v18_junction_reverse_v = $&v18_junction_reverse"',
              'echo "v18 junction worst device and nets: $junction_reverse_worst"', ""]
    lines += bound_block("take the largest junction forward bias at each time point", forward,
                         "junction_peak", "junction_worst", lambda key: f"{vector(key[0])} - {vector(key[1])}",
                         running="junction_forward")
    lines += ['echo "forward worst device and nets: $junction_worst"', ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="bench deck whose top-level instances are bounded")
    parser.add_argument("--instance", action="append", required=True, help="top-level instance to flatten")
    parser.add_argument("--forward", action="append", default=[], help="instance path whose junctions are bounded")
    parser.add_argument("--cells", default="cells", help="folder of the cell files")
    parser.add_argument("--kit", default=None, help="kit standard-cell netlist")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default="vss")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # read the cells and the kit pins
    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", KIT_CELLS)
    if not Path(kit).is_file():
        raise BoundError(f"kit standard-cell netlist {kit} not found")
    kit_pins = read_kit_pins(kit)
    cell_files = sorted(Path(args.cells).glob("*.spice"))
    if not cell_files:
        raise BoundError(f"no cell files in {args.cells}")
    deck = Path(args.deck)
    includes = [deck.parent / words[1] for words in map(str.split, logical_lines(deck.read_text()))
                if words[0].lower() == ".include" and len(words) > 1]
    includes = [path for path in includes if path.is_file() and path.resolve().parent != Path(args.cells).resolve()]
    subcircuits = read_subcircuits(cell_files + includes + [deck])
    print(f"device_bound: {len(subcircuits)} subcircuits, {len(kit_pins)} kit cells")

    # flatten the named instances of the deck
    top = {}
    for line in logical_lines(Path(args.deck).read_text()):
        words = line.split()
        if words[0].startswith("x"):
            name, nets, model = split_instance(words)
            top[name] = (nets, model)

    # take the top-level instances of included bench files, as the deck's own harness
    for path in includes:
        for name, instance in top_instances(path).items():
            top.setdefault(name, instance)
    devices = []
    for instance in args.instance:
        instance = instance.lower()
        if instance not in top:
            raise BoundError(f"{args.deck} has no instance {instance}")
        nets, model = top[instance]
        if model not in subcircuits:
            raise BoundError(f"{instance} is a {model}, which no cell file defines")
        flatten(instance, nets, model, subcircuits, kit_pins, devices)
    scopes = [scope.lower() for scope in args.forward]
    for scope in scopes:
        if not any(path.startswith(scope + ".") for path, *_ in devices):
            raise BoundError(f"no device below {scope}")

    # write the include
    pairs = voltage_pairs(devices, args.vdd, args.vss)
    reverse = reverse_junctions(devices)
    forward = junctions(devices, scopes)
    print(f"device_bound: {len(devices)} devices, {len(pairs)} voltage pairs, {len(forward)} junctions")
    command = "python3 tools/device_bound.py " + " ".join(argv if argv is not None else sys.argv[1:])
    title = f"Device bound of {Path(args.deck).stem}"
    Path(args.out).write_text(write_include(pairs, reverse, forward, command, title))
    print(f"device_bound: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except BoundError as error:
        print(f"device_bound: {error}", file=sys.stderr)
        sys.exit(1)

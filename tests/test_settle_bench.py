# Clock part of the well benches against the cells it stands for
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(text, subckt):
    """Instance lines of one subcircuit, comments dropped, keyed by instance name."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt {subckt} (.*?)\n(.*?)^\.ends", text, re.S | re.M)
    assert body, f"no .subckt {subckt}"
    lines = {}
    for line in body.group(2).splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith("x"):
            lines[line.split()[0]] = line.split()
    return body.group(1).split(), lines


def test_clock_part_is_gw_ctrl():
    print("compare the well benches' clock part with gw_ctrl")
    ctrl_ports, ctrl = instances((ROOT / "cells" / "gw_ctrl.spice").read_text(), "gw_ctrl")
    clock_ports, clock = instances((ROOT / "benches" / "ctrl_clock.spice").read_text(), "gw_ctrl_clock")
    assert clock, "the clock part holds no instances"

    # every line is gw_ctrl's own, and every port is a gw_ctrl port of the same name
    for name, words in clock.items():
        assert ctrl.get(name) == words, f"{name} differs from gw_ctrl"
    assert set(clock_ports) <= set(ctrl_ports)

    # every inner net is driven and loaded only inside the part
    inner = {net for words in clock.values() for net in words[1:-1]} - set(ctrl_ports)
    for name, words in ctrl.items():
        if name not in clock:
            shared = inner & set(words[1:-1])
            assert not shared, f"{name} of gw_ctrl also uses {shared}"


def test_clock_part_misses_a_driver(tmp_path):
    print("a clock part that drops one gw_ctrl line must not pass")
    ctrl_ports, ctrl = instances((ROOT / "cells" / "gw_ctrl.spice").read_text(), "gw_ctrl")
    clock_ports, clock = instances((ROOT / "benches" / "ctrl_clock.spice").read_text(), "gw_ctrl_clock")
    clock.pop("xclamp_en")
    inner = {net for words in clock.values() for net in words[1:-1]} - set(ctrl_ports)
    assert any(inner & set(words[1:-1]) for name, words in ctrl.items() if name not in clock)

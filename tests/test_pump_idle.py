# Pump idle state against the pump it starts
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCHES = {"settle.sp": "xbias.xpump", "droop_pumped.sp": "xbias.xpump", "cal_harness.spice": "xbias.xpump",
           "macro_released.spice": "xmacro.xbias.xpump"}


def joined(text):
    """Lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return [line.split(";")[0].strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def subckt_nets(lines, name):
    """Ports, nets and {instance: model} of one subcircuit."""
    ports, nets, models, inside = [], set(), {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            nets.update(ports)
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0] in "xXcC":
            plain = [word for word in words if "=" not in word]
            if words[0][0] in "xX":
                nets.update(plain[1:-1])
                models[plain[0]] = plain[-1]
            else:
                nets.update(plain[1:3])
    assert ports, f"no .subckt {name}"
    return ports, nets, models


def kit_inner_nets(cell):
    """Nets of one kit standard cell."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_CELLS
    assert kit.is_file(), f"kit standard-cell netlist {kit} not found"
    _, nets, _ = subckt_nets(joined(kit.read_text()), cell)
    return nets


def idle_connections(bench, prefix):
    """The nets that one bench's xpump_idle line names, less the pump prefix."""
    lines = [line for line in joined((ROOT / "benches" / bench).read_text()) if line.startswith("xpump_idle ")]
    assert len(lines) == 1, f"{bench} has {len(lines)} xpump_idle lines"
    words = [word for word in lines[0].split() if "=" not in word][1:-1]
    for word in words:
        assert word.startswith(prefix + "."), f"{bench}: {word} is not below {prefix}"
    return [word[len(prefix) + 1:] for word in words]


def check_bench(bench, prefix):
    """Every idle port lands on a pump net or on an inner net of the pump's state flop."""
    idle_ports, _, _ = subckt_nets(joined((ROOT / "benches" / "pump_idle.spice").read_text()), "gw_pump_idle")
    _, pump_nets, pump_models = subckt_nets(joined((ROOT / "cells" / "gw_pump.spice").read_text()), "gw_pump")
    connections = idle_connections(bench, prefix)
    assert len(connections) == len(idle_ports), f"{bench} connects {len(connections)} of {len(idle_ports)} ports"
    for port, net in zip(idle_ports, connections):
        if "." in net:
            instance, inner = net.split(".", 1)
            assert instance in pump_models, f"{bench}: gw_pump has no instance {instance}"
            assert inner in kit_inner_nets(pump_models[instance]), f"{bench}: {pump_models[instance]} has no net {inner}"
        else:
            assert net in pump_nets, f"{bench}: gw_pump has no net {net}"
            assert net == port, f"{bench}: port {port} lands on {net}"


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_idle_lands_on_the_pump(bench):
    print(f"check the pump idle connections of {bench}")
    check_bench(bench, BENCHES[bench])


def test_garbled_inner_net_fails(tmp_path, monkeypatch):
    print("an idle line naming a flop net that the kit cell lacks must not pass")
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in ("pump_idle.spice", "settle.sp"):
        text = (ROOT / "benches" / name).read_text()
        (benches / name).write_text(text.replace("xstate.a_1591_413#", "xstate.a_1591_414#"))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gw_pump.spice").write_text((ROOT / "cells" / "gw_pump.spice").read_text())
    monkeypatch.setitem(globals(), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="has no net"):
        check_bench("settle.sp", "xbias.xpump")


def test_swapped_ports_fail(tmp_path, monkeypatch):
    print("an idle line with two pump nets swapped must not pass")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "pump_idle.spice").write_text((ROOT / "benches" / "pump_idle.spice").read_text())
    text = (ROOT / "benches" / "settle.sp").read_text()
    text = text.replace("xbias.xpump.boost_a xbias.xpump.boost_b", "xbias.xpump.boost_b xbias.xpump.boost_a")
    (benches / "settle.sp").write_text(text)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gw_pump.spice").write_text((ROOT / "cells" / "gw_pump.spice").read_text())
    monkeypatch.setitem(globals(), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="lands on"):
        check_bench("settle.sp", "xbias.xpump")


def test_every_idle_instance_is_checked():
    print("every bench that starts the pump idle is in the checked list")
    starting = sorted(path.name for path in (ROOT / "benches").iterdir()
                      if path.name != "pump_idle.spice" and path.is_file()
                      and any(line.startswith("xpump_idle ") for line in joined(path.read_text(errors="replace"))))
    assert starting == sorted(BENCHES)

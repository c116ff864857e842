# Device bound generator
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import device_bound  # noqa: E402

KIT_PINS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

CELLS = """* Test pair
.subckt pair a b c well vdd vss
xn a b inner well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; thin NMOS in the well
xp inner c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xthick a b c well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xinv c vss vss vdd vdd inner sky130_fd_sc_hd__inv_1
xcap a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair

* Test top
.subckt top a b c well vdd vss
xleft a b c well vdd vss pair
.ends top
"""

DECK = """* Device bound test
xdut a b c well vdd vss top
"""


def write_inputs(folder, cells=CELLS, deck=DECK):
    (folder / "cells").mkdir()
    (folder / "cells" / "pair.spice").write_text(cells)
    (folder / "kit.spice").write_text(KIT_PINS)
    (folder / "deck.sp").write_text(deck)


def generate(folder, *extra):
    out = folder / "bound.spice"
    device_bound.main(["--deck", str(folder / "deck.sp"), "--instance", "xdut", "--cells", str(folder / "cells"),
                       "--kit", str(folder / "kit.spice"), "--out", str(out), *extra])
    return out


def simulate(folder, include, levels):
    """Run the include on a deck that holds each net at a fixed level by a source."""
    sources = "\n".join(f"v{index} {net} 0 {level}" for index, (net, level) in enumerate(levels.items()))
    deck = folder / "run.sp"
    deck.write_text(f"* Levels\n{sources}\n.control\ntran 1n 10n\n.endc\n.include {include}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    worst = dict(re.findall(r"^(v18|v18 junction|forward) worst device and nets: (\S+)", done.stdout, re.M))
    return figures, worst, done.stdout


# Inner nets are named through the hierarchy, so the sources sit on xdut.xleft.inner directly.
LEVELS = {"a": 1.5, "b": -0.3, "c": 0.2, "well": -0.6, "vdd": 1.7, "vss": 0, "xdut.xleft.inner": 0.1}

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_flattened_devices_and_pairs(tmp_path):
    print("flatten the test cells")
    write_inputs(tmp_path)
    subcircuits = device_bound.read_subcircuits([tmp_path / "cells" / "pair.spice"])
    pins = device_bound.read_kit_pins(tmp_path / "kit.spice")
    devices = []
    device_bound.flatten("xdut", ["a", "b", "c", "well", "vdd", "vss"], "top", subcircuits, pins, devices)
    kinds = {path: kind for path, kind, _, _ in devices}
    assert kinds == {"xdut.xleft.xn": "thin_n", "xdut.xleft.xp": "thin_p",
                     "xdut.xleft.xthick": "thick_n", "xdut.xleft.xinv": "cell"}
    pairs = device_bound.voltage_pairs(devices, "vdd", "vss")
    assert ("abs", "a", "b") in pairs
    assert ("signed", "well", "b") in pairs
    assert ("signed", "c", "vdd") in pairs
    assert not any("well" in key[1:] and key[0] == "abs" for key in pairs), "a thin body is never an abs pair"
    assert ("abs", "c", "xdut.xleft.inner") in pairs


@ngspice
def test_known_levels_give_known_bound(tmp_path):
    print("simulate fixed levels through the generated include")
    write_inputs(tmp_path)
    include = generate(tmp_path, "--forward", "xdut.xleft")
    figures, worst, log = simulate(tmp_path, include, LEVELS)

    # a to b across xn is the widest pair, 1.8 V
    assert float(figures["v18_max"]) == pytest.approx(1.8, abs=1e-6), log
    assert worst["v18"] == "xdut.xleft.xn:a:b"

    # xn drain a against the well at -0.6 V is 2.1 V of reverse bias
    assert float(figures["v18_junction_reverse_v"]) == pytest.approx(2.1, abs=1e-6), log



@ngspice
def test_accumulation_is_signed(tmp_path):
    print("drive a thin NMOS gate 2.2 V below its body, then above it")
    write_inputs(tmp_path)
    include = generate(tmp_path)
    levels = {"a": 0.2, "b": -1.0, "c": 0.2, "well": 1.2, "vdd": 0.3, "vss": 0.2, "xdut.xleft.inner": 0.2}
    figures, worst, log = simulate(tmp_path, include, levels)
    assert float(figures["v18_max"]) == pytest.approx(2.2, abs=1e-6), log
    assert worst["v18"] == "xdut.xleft.xn:well:b"

    # gate above the body is inversion, which the drain and source pairs bound
    levels = dict(levels, b=1.0, well=-0.2)
    figures, worst, log = simulate(tmp_path, include, levels)
    assert float(figures["v18_max"]) == pytest.approx(0.8, abs=1e-6), log


@ngspice
@pytest.mark.parametrize("first, second", [(1.7, 1.2), (1.2, 1.7)])
def test_worst_device_in_both_orders(tmp_path, first, second):
    print(f"two devices at {first} and {second} V")
    cells = CELLS.replace("xleft a b c well vdd vss pair", "xleft a b c well vdd vss pair\nxright c b a well vdd vss pair")
    write_inputs(tmp_path, cells=cells)
    include = generate(tmp_path)
    levels = {"a": first, "b": 0, "c": second, "well": 0, "vdd": 0.9, "vss": 0.4,
              "xdut.xleft.inner": 0.5, "xdut.xright.inner": 0.5}
    figures, worst, log = simulate(tmp_path, include, levels)
    assert float(figures["v18_max"]) == pytest.approx(1.7, abs=1e-6), log
    assert worst["v18"] == ("xdut.xleft.xn:a:b" if first > second else "xdut.xright.xn:b:c")


@ngspice
def test_forward_bias_sign(tmp_path):
    print("forward-bias the thin NMOS drain junction by 0.4 V")
    write_inputs(tmp_path)
    include = generate(tmp_path, "--forward", "xdut.xleft")
    include.write_text(include.read_text() + '.control\necho "forward_v = $&junction_peak"\n.endc\n')
    levels = {"a": -0.2, "b": 0.2, "c": 0.2, "well": 0.2, "vdd": 0.2, "vss": 0.2, "xdut.xleft.inner": 0.2}
    figures, worst, log = simulate(tmp_path, include, levels)
    assert float(figures["forward_v"]) == pytest.approx(0.4, abs=1e-6), log
    assert worst["forward"] == "xdut.xleft.xn:well:a"

    # the same junction reverse-biased is no forward bias
    levels = dict(levels, a=0.6)
    figures, worst, log = simulate(tmp_path, include, levels)
    assert float(figures["forward_v"]) == pytest.approx(0.0, abs=1e-6), log


def test_unknown_model_fails(tmp_path):
    print("a device of no known model")
    write_inputs(tmp_path, cells=CELLS.replace("sky130_fd_pr__cap_mim_m3_1", "mystery_cap"))
    with pytest.raises(device_bound.BoundError, match="unknown model"):
        generate(tmp_path)


def test_port_count_mismatch_fails(tmp_path):
    print("an instance with one net missing")
    write_inputs(tmp_path, deck="* Short\nxdut a b c well vdd top\n")
    with pytest.raises(device_bound.BoundError, match="ports"):
        generate(tmp_path)


def test_missing_instance_and_kit_fail(tmp_path):
    print("an instance the deck lacks, then a missing kit file")
    write_inputs(tmp_path)
    with pytest.raises(device_bound.BoundError, match="no instance"):
        device_bound.main(["--deck", str(tmp_path / "deck.sp"), "--instance", "xother", "--cells",
                           str(tmp_path / "cells"), "--kit", str(tmp_path / "kit.spice"), "--out", str(tmp_path / "o")])
    with pytest.raises(device_bound.BoundError, match="not found"):
        device_bound.main(["--deck", str(tmp_path / "deck.sp"), "--instance", "xdut", "--cells",
                           str(tmp_path / "cells"), "--kit", str(tmp_path / "none.spice"), "--out", str(tmp_path / "o")])


def test_harness_instance_from_include(tmp_path):
    print("take the instance from an included harness, and none from inside its .subckt")
    write_inputs(tmp_path, deck="* Harness test\n.include harness.spice\n")
    (tmp_path / "harness.spice").write_text("* Harness\n.subckt wrapper a\nxinner a a a a a a top\n.ends wrapper\n"
                                            "xdut a b c well vdd vss top\n")
    include = generate(tmp_path, "--forward", "xdut.xleft")
    assert "xdut.xleft.xn" in include.read_text()
    with pytest.raises(device_bound.BoundError, match="no instance"):
        device_bound.main(["--deck", str(tmp_path / "deck.sp"), "--instance", "xinner", "--cells",
                           str(tmp_path / "cells"), "--kit", str(tmp_path / "kit.spice"), "--out", str(tmp_path / "o")])


@pytest.mark.parametrize("target", ["bound_settle.spice", "bound_powerup.spice"])
def test_committed_bound_is_regenerated_unchanged(tmp_path, target):
    print(f"regenerate benches/{target} from its Makefile recipe")
    done = subprocess.run(["make", "-s", "-n", "-B", "-C", str(ROOT), f"benches/{target}", "PYTHON=python3"],
                          capture_output=True, text=True, check=True)
    command = re.sub(r"\\\n\s*", " ", done.stdout).strip()
    command = [line for line in command.splitlines() if "tools/device_bound.py" in line]
    assert len(command) == 1, done.stdout
    rebuilt = tmp_path / target
    command = command[0].replace(f"--out benches/{target}", f"--out {rebuilt}")
    subprocess.run(command, shell=True, cwd=ROOT, check=True, capture_output=True)

    def body(text):
        return [line for line in text.splitlines() if not line.startswith("* python3 ")]
    assert body(rebuilt.read_text()) == body((ROOT / "benches" / target).read_text())

# Committed bench files against their generators
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_commands():
    """The recipe lines of the Makefile's generated bench files, as make would run them."""
    done = subprocess.run(["make", "-s", "-n", "-B", "-C", str(ROOT), "generated", "PYTHON=python3"],
                          capture_output=True, text=True, check=True)
    text = re.sub(r"\\\n\s*", " ", done.stdout)
    return [line for line in text.splitlines() if line.strip()]


def body(text):
    """A generated file less its command line, which names the folder it was written to."""
    return [line for line in text.splitlines() if not line.startswith("* python3 ")]


@pytest.mark.parametrize("target", sorted(p.name for p in (ROOT / "benches").glob("*_stimulus.spice")) +
                         sorted(p.name for p in (ROOT / "benches").glob("dose_*.spice")))
def test_committed_file_is_regenerated_unchanged(tmp_path, target):
    print(f"regenerate {target}")
    shadow = tmp_path / "benches"
    shadow.mkdir()
    for command in make_commands():
        if f"benches/{target}" not in command and not (target == "dose_macro.spice" and "dose_macro" in command):
            continue
        command = command.replace("benches/", f"{shadow}/")
        subprocess.run(command, shell=True, cwd=ROOT, check=True, capture_output=True)
    rebuilt = shadow / target
    assert rebuilt.exists(), f"no Makefile recipe writes {target}"
    assert body(rebuilt.read_text()) == body((ROOT / "benches" / target).read_text())


def test_logic_netlist_is_regenerated_unchanged(tmp_path):
    print("regenerate cells/gw_cal.spice from cells/gw_cal.v")
    commands = [command for command in make_commands() if "--out cells/gw_cal.spice" in command]
    assert commands, "no Makefile recipe writes cells/gw_cal.spice"
    rebuilt = tmp_path / "gw_cal.spice"
    for command in commands:
        subprocess.run(command.replace("--out cells/gw_cal.spice", f"--out {rebuilt}"), shell=True, cwd=ROOT,
                       check=True, capture_output=True)
    assert body(rebuilt.read_text()) == body((ROOT / "cells" / "gw_cal.spice").read_text())

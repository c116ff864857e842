# Calibration logic runner and planted search fault
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNNER = "logic/run_rtl.sh"
PATCH = ROOT / "tests" / "faults" / "search_bit.patch"


def copy_logic(folder):
    """A project copy holding only what the runner reads."""
    shutil.copytree(ROOT / "logic", folder / "logic", ignore=shutil.ignore_patterns("flow"))
    return folder


def run(folder, path=None):
    environment = {"SIGNOFF_DIR": str(folder / "out"), "PATH": path or os.environ["PATH"]}
    done = subprocess.run(["/bin/bash", RUNNER], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    figures = {name: int(value) for name, value in re.findall(r"^(failures|reset_unknown_outputs) = (\d+)$", done.stdout, re.M)}
    return done, figures


def last_figure_lines(text):
    return [line for line in text.splitlines() if " = " in line][-2:]


def test_clean_design_passes(tmp_path):
    print("the clean design gives no failure and no unknown output")
    done, figures = run(copy_logic(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures == {"failures": 0, "reset_unknown_outputs": 0}
    assert last_figure_lines(done.stdout) == ["failures = 0", "reset_unknown_outputs = 0"]
    assert re.search(r"^27 cases run$", done.stdout, re.M)
    assert "case pass_from_0: code 0, cal_fail 0, 4 windows" in done.stdout
    assert "case never_passes: code 15, cal_fail 1, 5 windows" in done.stdout


def test_search_bit_fault_fails(tmp_path):
    print("the planted wrong trial bit must give failures")
    folder = copy_logic(tmp_path)
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=folder,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (folder / "logic" / "gw_cal.sv").read_text() != (ROOT / "logic" / "gw_cal.sv").read_text()
    done, figures = run(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["failures"] > 0
    assert "FAIL pass_from_" in done.stdout


def test_patch_says_it_is_deliberate():
    print("the patch names itself a deliberate test bug")
    assert "deliberate test bug" in "".join(PATCH.read_text().splitlines()[:3]).lower()


def test_missing_design_fails(tmp_path):
    print("a missing design file stops the runner")
    folder = copy_logic(tmp_path)
    (folder / "logic" / "gw_cal.sv").unlink()
    done, figures = run(folder)
    assert done.returncode != 0
    assert figures == {}


def test_garbled_design_fails(tmp_path):
    print("a design file cut in half stops the runner")
    folder = copy_logic(tmp_path)
    design = folder / "logic" / "gw_cal.sv"
    text = design.read_text()
    design.write_text(text[: len(text) // 2])
    done, figures = run(folder)
    assert done.returncode != 0
    assert "does not compile" in done.stdout
    assert figures == {}


def test_bench_without_cases_fails(tmp_path):
    print("a bench that runs no case counts a failure")
    folder = copy_logic(tmp_path)
    bench = folder / "logic" / "tb" / "gw_cal_tb.sv"
    text = bench.read_text()
    start = text.index("    for (int passing = 0;")
    end = text.index("    if (cases == 0)")
    bench.write_text(text[:start] + text[end:])
    done, figures = run(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["failures"] == 1
    assert "no case ran" in done.stdout


def test_missing_figure_line_fails(tmp_path):
    print("a bench log without its figure line stops the runner")
    folder = copy_logic(tmp_path)
    bench = folder / "logic" / "tb" / "gw_cal_reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("reset_unknown_outputs = %0d", unknown_outputs);', ""))
    done, figures = run(folder)
    assert done.returncode != 0
    assert "reset_unknown_outputs" not in figures


def test_missing_simulator_fails(tmp_path):
    print("without iverilog on PATH the runner fails")
    folder = copy_logic(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    done, figures = run(folder, path=str(empty))
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stdout
    assert figures == {}


def test_routed_netlist_passes_the_same_benches(tmp_path):
    print("the routed gate netlist with the kit's cell models gives no failure and no unknown output")
    environment = {"SIGNOFF_DIR": str(tmp_path / "out"), "PATH": os.environ["PATH"],
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    done = subprocess.run(["/bin/bash", RUNNER, "--gates"], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert last_figure_lines(done.stdout) == ["failures = 0", "reset_unknown_outputs = 0"]
    assert re.search(r"^27 cases run$", done.stdout, re.M)

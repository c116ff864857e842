# Power-up bench measurements on known waveforms
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "powerup.sp").read_text()

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def band_lines():
    """The bench's clamped-band lines, from its comment to the next step."""
    found = re.search(r"^\* band of the clamped well.*?(?=^\* bias_en rising)", BENCH, re.S | re.M)
    assert found, "powerup.sp has no clamped-band step"
    return found.group(0)


def forward_lines():
    """The bench's tail, from the bound include to the end."""
    found = re.search(r"^\.include bound_powerup\.spice.*", BENCH, re.S | re.M)
    assert found, "powerup.sp does not include bound_powerup.spice"
    return found.group(0)


# bias_en falls at 0.9 us and the clamped window runs from 1 to 2 us; the well is pumped before and after it.
WINDOW = ".csparam t_bias_off_s=0.9u\n.csparam t_clamped_s=1u\n.csparam t_clk_restart_s=2u\n.csparam t_clk_stop_s=1.6u\n"
WELL = "pwl(0 -0.6 0.9u -0.6 0.95u 0 1.4u 0 1.5u -0.013 1.6u 0 1.7u 0.004 1.8u 0 2.05u 0 2.1u -0.6)"
JUNCTION = "pwl(0 0 0.5u 0.4 0.6u 0 0.92u 0 0.95u 0.25 0.98u 0 1.1u 0 1.2u 0.1 1.3u 0 3u 0)"


def run(folder, clamp_rel="0", bound=None):
    """Simulate the bench's own measurement lines on PWL sources and return (figures, log, exit code)."""
    if bound is None:
        bound = (".save v(j)\n.control\nlet junction_forward = v(j)\nlet junction_peak = vecmax(junction_forward)\n"
                 "set junction_worst = xdut:j:vss\n.endc\n")
    (folder / "bound_powerup.spice").write_text(bound)
    deck = folder / "run.sp"
    deck.write_text("* Power-up measurement test\n"
                    f"vvpw vpw 0 {WELL}\nvclamp_rel clamp_rel 0 {clamp_rel}\nvj j 0 {JUNCTION}\n"
                    "rvpw vpw 0 1k\nrclamp_rel clamp_rel 0 1k\nrj j 0 1k\n.save v(vpw) v(clamp_rel)\n"
                    f"{WINDOW}.control\ntran 1n 3u\n{band_lines()}.endc\n{forward_lines()}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    figures = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
               if re.fullmatch(r"[-+0-9.e]+", number)}
    return figures, done.stdout + done.stderr, done.returncode


@ngspice
def test_clamped_band_and_forward_bias(tmp_path):
    print("measure a well with a 13 mV dip and a 4 mV rise inside the clamped window")
    figures, log, code = run(tmp_path)
    assert code == 0, log
    assert figures["clamped_vpw_max_mv"] == pytest.approx(4.0, abs=0.05), log
    assert figures["clamped_vpw_min_mv"] == pytest.approx(-13.0, abs=0.05), log

    # the run's peak lies before the fall, and the clamped peak just after it, ahead of the band
    assert figures["pump_forward_v"] == pytest.approx(0.4, abs=1e-3), log
    assert figures["pump_forward_time_us"] == pytest.approx(0.5, abs=1e-3), log
    assert figures["pump_forward_clamped_v"] == pytest.approx(0.25, abs=1e-3), log


@ngspice
def test_open_clamp_fails(tmp_path):
    print("release the clamp inside the window")
    figures, log, code = run(tmp_path, clamp_rel="pwl(0 0 1.5u 0 1.51u 1.8)")
    assert code != 0, log
    assert "clamped_vpw_max_mv" not in figures and "clamped_vpw_min_mv" not in figures, log


@ngspice
def test_missing_bound_fails(tmp_path):
    print("a bound include that sets no forward bias")
    figures, log, code = run(tmp_path, bound="* empty\n")
    assert code != 0, log
    assert "pump_forward_v" not in figures and "pump_forward_clamped_v" not in figures, log


@ngspice
def test_bound_without_junctions_fails(tmp_path):
    print("a bound include that ran over no junction")
    bound = ".control\nlet junction_peak = -10\nlet junction_forward = time - time - 10\nset junction_worst = none\n.endc\n"
    figures, log, code = run(tmp_path, bound=bound)
    assert code != 0, log
    assert "pump_forward_v" not in figures, log

# Readers of the datasheet plots
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_cell_curves  # noqa: E402
import plot_well_settle  # noqa: E402



def curve_log(hold=10.0):
    lines = [f"hold_pa_zero = {2 * hold}", "read_ua_zero = 100"]
    for code in range(16):
        lines += [f"hold_pa_code{code} = {hold / (code + 1)}", f"read_ua_code{code} = {100 - code}"]
    return "\n".join(lines) + "\n"


def test_cell_curves_put_each_code_at_its_well_voltage():
    print("hold and read currents at zero bias and every code")
    volts, hold, read = plot_cell_curves.curves(curve_log())
    assert volts[0] == 0 and volts[1] == pytest.approx(-0.1) and volts[-1] == pytest.approx(-0.6)
    assert hold[0] == 20 and hold[1] == 10 and hold[-1] == pytest.approx(10 / 16)
    assert read[-1] == 85


def test_cell_curves_fail_on_a_missing_or_negative_figure():
    print("a log without code 7 and a negative current")
    with pytest.raises(plot_cell_curves.PlotError):
        plot_cell_curves.curves(curve_log().replace("hold_pa_code7", "hold_pa_xx"))
    with pytest.raises(plot_cell_curves.PlotError):
        plot_cell_curves.curves(curve_log(hold=-1.0))


def test_settle_runs_give_their_code_and_target():
    print("the code of a run folder and its target")
    assert plot_well_settle.code_of("tt_code_15") == 15
    assert plot_well_settle.code_of("tt_code_0") == 0
    assert plot_well_settle.target(15) == pytest.approx(-0.6) and plot_well_settle.target(0) == pytest.approx(-0.1)
    with pytest.raises(plot_well_settle.PlotError):
        plot_well_settle.code_of("tt")


def test_settle_wave_fails_on_garbled_input():
    print("a broken waveform")
    time, volts = plot_well_settle.wave("".join(f"{n}e-9 {-n / 100}\n" for n in range(20)))
    assert time[3] == pytest.approx(3e-9) and volts[3] == pytest.approx(-0.03)
    with pytest.raises(plot_well_settle.PlotError):
        plot_well_settle.wave("0 0\n1e-9 -0.1 3\n")
    with pytest.raises(plot_well_settle.PlotError):
        plot_well_settle.wave("0 zero\n")
    with pytest.raises(plot_well_settle.PlotError):
        plot_well_settle.wave("0 0\n")

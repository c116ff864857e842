# Readers of the datasheet plots
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_cell_curves  # noqa: E402
import plot_well_steps  # noqa: E402

DECK = ".param t_rst=0.5u t_up=1.5u t_down=3.8u t_lsb_up=8.3u t_lsb_down=9.3u t_stop=10.3u\n"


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


def test_well_target_follows_the_step_schedule():
    print("target before and after each step")
    times = plot_well_steps.step_times(DECK)
    assert times["t_up"] == pytest.approx(1.5e-6) and times["t_lsb_down"] == pytest.approx(9.3e-6)
    assert plot_well_steps.target(times, 1.0e-6) == pytest.approx(-0.1)
    assert plot_well_steps.target(times, 2.0e-6) == pytest.approx(-0.6)
    assert plot_well_steps.target(times, 4.0e-6) == pytest.approx(-0.1)
    assert plot_well_steps.target(times, 8.5e-6) == pytest.approx(-0.1 - 0.5 / 15)


def test_well_steps_fail_on_garbled_input():
    print("a deck without steps, steps out of order and a broken waveform")
    with pytest.raises(plot_well_steps.PlotError):
        plot_well_steps.step_times("* no params\n")
    with pytest.raises(plot_well_steps.PlotError):
        plot_well_steps.step_times(DECK.replace("t_down=3.8u", "t_down=0.8u"))
    with pytest.raises(plot_well_steps.PlotError):
        plot_well_steps.wave("0 0\n1e-9 -0.1 3\n")
    with pytest.raises(plot_well_steps.PlotError):
        plot_well_steps.wave("0 zero\n")

# gw_ctrl pin bench measurements
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_pins  # noqa: E402


def ramp(start, stop, rising, farads, vdd=1.8):
    """A pin edge of 100 ps and the source current that charges farads through it."""
    time_s = np.linspace(start, stop, 401)
    volts = np.clip((time_s - start - 0.5e-9) / 100e-12, 0, 1) * vdd
    if not rising:
        volts = vdd - volts
    amps = -farads * np.gradient(volts, time_s)
    return time_s, volts, amps


def test_capacitance_of_a_known_load():
    print("a 5 fF load is read back on both edges")
    for rising in (True, False):
        time_s, volts, amps = ramp(0, 2e-9, rising, 5e-15)
        assert ctrl_pins.charge_capacitance(time_s, volts, amps) == pytest.approx(5e-15, rel=0.02)


def test_capacitance_sign():
    print("a current of the wrong sign reads negative")
    time_s, volts, amps = ramp(0, 2e-9, True, 5e-15)
    assert ctrl_pins.charge_capacitance(time_s, volts, -amps) < 0


def test_capacitance_needs_an_edge():
    print("a window without a whole edge, or with a gap, is refused")
    time_s = np.linspace(0, 2e-9, 50)
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.charge_capacitance(time_s, np.zeros(50), np.zeros(50))
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.charge_capacitance(time_s, np.linspace(0, 1.8, 50), np.full(50, np.nan))
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.charge_capacitance(time_s[:2], time_s[:2], time_s[:2])


def test_crossing_direction():
    print("a rising crossing is found at its time, and a falling one is not taken for it")
    time_s = np.linspace(0, 10e-9, 1001)
    volts = np.clip((time_s - 3e-9) / 1e-9, 0, 1) * 1.8
    assert ctrl_pins.crossing(time_s, volts, 0.9, 0, True) == pytest.approx(3.5e-9, abs=1e-12)
    assert ctrl_pins.crossing(time_s, volts, 0.9, 0, False) is None
    assert ctrl_pins.crossing(time_s, volts, 0.9, 4e-9, True) is None


def test_capture_push_out():
    print("an output 10% later than its limit fails, one inside it passes")
    time_s = np.linspace(0, 40e-9, 4001)
    edge = 10e-9

    def output(delay):
        return np.clip((time_s - edge - delay + 50e-12) / 100e-12, 0, 1) * 1.8

    stop = edge + 19e-9
    assert ctrl_pins.captured(time_s, output(300e-12), edge, 1, 330e-12, 1.8, stop)
    assert not ctrl_pins.captured(time_s, output(400e-12), edge, 1, 330e-12, 1.8, stop)
    assert not ctrl_pins.captured(time_s, output(300e-12), edge, 0, 330e-12, 1.8, stop)

    # a runt that falls back before the next edge fails
    runt = output(300e-12) * (time_s < edge + 5e-9)
    assert not ctrl_pins.captured(time_s, runt, edge, 1, 330e-12, 1.8, stop)


def test_bisection_finds_a_known_threshold():
    print("the search ends within one step above a 123 ps threshold for each group alone")
    thresholds = {"addr": 123e-12, "din": -250e-12}
    calls = []

    def judge_all(skews):
        calls.append(skews)
        return {group: skews[group] >= thresholds[group] for group in skews}

    found = ctrl_pins.bisect_groups(judge_all, list(thresholds), ctrl_pins.STEPS)
    resolution = (ctrl_pins.SKEW_PASS - ctrl_pins.SKEW_FAIL) / 2 ** ctrl_pins.STEPS
    for group, threshold in thresholds.items():
        assert threshold <= found[group] <= threshold + resolution
    assert len(calls) == ctrl_pins.STEPS + 2


def test_bisection_refuses_wrong_ends():
    print("a search whose ends do not bracket the threshold stops")
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.bisect_groups(lambda skews: {group: True for group in skews}, ["we"], 4)
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.bisect_groups(lambda skews: {group: False for group in skews}, ["we"], 4)


def test_setup_and_hold_stimulus():
    print("setup moves the data ahead of the second edge, hold moves it after")
    second, third = ctrl_pins.CLOCK_RISES[1], ctrl_pins.CLOCK_RISES[2]
    half_edge = ctrl_pins.EDGE / 2
    setup = ctrl_pins.data_changes("setup", 200e-12)
    assert setup == [(pytest.approx(second - 200e-12 - half_edge), 1), (pytest.approx(third - 200e-12 - half_edge), 0)]
    hold = ctrl_pins.data_changes("hold", 100e-12)
    assert hold[1] == (pytest.approx(second + 100e-12 - half_edge), 0)
    assert hold[0][0] < second - 1e-9 and hold[0][1] == 1
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.data_changes("recovery", 0)


def test_wave_file_must_be_whole(tmp_path):
    print("a missing or short wave file is refused")
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.read_wave(tmp_path / "missing.txt", ["v(clk)"])
    path = tmp_path / "short.txt"
    path.write_text("0 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.read_wave(path, ["v(clk)", "v(xctrl.a0)"])
    assert list(ctrl_pins.read_wave(path, ["v(clk)"])) == ["time", "v(clk)"]


def test_bench_needs_signoff(monkeypatch):
    print("the bench stops outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_pins.main() == 1


def test_group_worst_in_both_orders():
    print("the largest pin of a group is taken whichever bit it is")
    base = {pin: 1e-15 for pin in ctrl_pins.PINS}
    for pin in ("addr0", "addr3"):
        farads = dict(base, **{pin: 2e-15})
        assert ctrl_pins.group_worst(farads)["addr"] == 2e-15
        assert ctrl_pins.group_worst(farads)["din"] == 1e-15
    with pytest.raises(ctrl_pins.BenchError):
        ctrl_pins.group_worst({pin: 1e-15 for pin in ctrl_pins.PINS[1:]})


def test_group_fails_on_any_output():
    print("one late output fails its group, whichever output it is")
    time_s = np.linspace(0, 70e-9, 7001)
    edges = [30.05e-9, 50.05e-9]

    def output(delay):
        rise = np.clip((time_s - edges[0] - delay + 50e-12) / 100e-12, 0, 1)
        fall = np.clip((time_s - edges[1] - delay + 50e-12) / 100e-12, 0, 1)
        return (rise - fall) * 1.8

    nodes = ctrl_pins.OUTPUTS["addr"]
    nominal = {node: (400e-12, 400e-12) for node in nodes}
    on_time = {"time": time_s, **{f"v({node})": output(400e-12) for node in nodes}}
    assert ctrl_pins.judge_groups(on_time, ["addr"], edges, nominal, 1.8) == {"addr": True}
    for late in (nodes[0], nodes[-1]):
        wave = dict(on_time, **{f"v({late})": output(600e-12)})
        assert ctrl_pins.judge_groups(wave, ["addr"], edges, nominal, 1.8) == {"addr": False}

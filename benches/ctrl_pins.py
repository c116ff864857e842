#!/usr/bin/env python3
"""gw_ctrl input pins"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ADDR = [f"addr{bit}" for bit in range(4)]
DIN = [f"din{bit}" for bit in range(16)]
CODE_IN = [f"code_in{bit}" for bit in range(4)]
PINS = ["clk", "ce", "we", *ADDR, *DIN, "cal_en", *CODE_IN, "bias_en", "rst_n"]
GROUPS = {"clk": ["clk"], "ce": ["ce"], "we": ["we"], "addr": ADDR, "din": DIN, "cal_en": ["cal_en"],
          "code_in": CODE_IN, "bias_en": ["bias_en"], "rst_n": ["rst_n"]}

# registered outputs judged for each timed group
OUTPUTS = {
    "addr": [f"xctrl.a{bit}" for bit in range(4)],
    "din": [f"data{bit}" for bit in range(16)],
    "we": ["xctrl.we_q"],
    "ce": ["xctrl.ce_q", "xctrl.gclk"],
}
DATA_GROUPS = ["addr", "din", "we"]

ROOT = Path(__file__).resolve().parents[1]
# The loads are not the block under test, so their schematics come from cells/ rather than the sign-off netlist.
LOAD_CELLS = [ROOT / "cells" / "gw_rowdrv.spice", ROOT / "cells" / "gw_wdrv.spice"]

EDGE = 100e-12
SETTLE = 20e-9
SLOT = 4e-9
PERIOD = 20e-9
CLOCK_RISES = [10e-9, 30e-9, 50e-9]
STOP = 70e-9
EARLY = 2e-9
PUSH_OUT = 1.1
SKEW_PASS = 1.5e-9
SKEW_FAIL = -1e-9
STEPS = 8
CAPACITANCE_STEP = 20e-12
TIMING_STEP = 50e-12
HIGH = 0.8
LOW = 0.2


class BenchError(Exception):
    pass


def environment(name):
    text = os.environ.get(name, "")
    if not text:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return text


def report(name, number):
    print(f"{name} = {number:.4g}", flush=True)


# waveforms
def pwl(points):
    """PWL source text from (time, volts) pairs, which must rise in time."""
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"PWL times do not rise: {times}")
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(level_changes, vdd, start=0.0):
    """PWL points of a logic pin from 0 V: level_changes holds (time, new level 0 or 1), each a ramp of EDGE."""
    points, level = [(start, 0.0)], 0
    for when, new in sorted(level_changes):
        if new == level:
            continue
        points += [(when, level * vdd), (when + EDGE, new * vdd)]
        level = new
    return points


def clock_points(vdd, rises=CLOCK_RISES):
    changes = []
    for rise in rises:
        changes += [(rise, 1), (rise + PERIOD / 2, 0)]
    return steps(changes, vdd)


def data_changes(mode, skew):
    """Level changes of a timed pin: the second clock rise must capture 1 and the third 0."""
    second, third = CLOCK_RISES[1], CLOCK_RISES[2]
    if mode == "setup":
        return [(second - skew - EDGE / 2, 1), (third - skew - EDGE / 2, 0)]
    if mode == "hold":
        return [(second - PERIOD / 2 + EDGE, 1), (second + skew - EDGE / 2, 0), (third + skew - EDGE / 2, 1)]
    raise BenchError(f"unknown mode {mode}")


# measurement
def charge_capacitance(time_s, volts, amps):
    """Capacitance from one pin edge: the charge the source delivered over the voltage step.

    ngspice gives a source's current flowing into its positive terminal, so a rising pin draws negative current.
    """
    time_s, volts, amps = (np.asarray(array, dtype=float) for array in (time_s, volts, amps))
    if time_s.size < 3 or not (time_s.size == volts.size == amps.size):
        raise BenchError("a pin edge needs at least three samples of time, voltage and current")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise BenchError("a pin edge holds a value that is not a number")
    step = volts[-1] - volts[0]
    if abs(step) < 0.5 * np.ptp(volts) or abs(step) == 0:
        raise BenchError("the window does not hold one whole pin edge")
    charge = float(np.sum(0.5 * (amps[1:] + amps[:-1]) * np.diff(time_s)))
    return -charge / step


def crossing(time_s, volts, level, after, rising):
    """First time after 'after' at which volts passes level in the given direction, or None."""
    time_s, volts = np.asarray(time_s, dtype=float), np.asarray(volts, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (volts - level) > 0
    for index in range(1, time_s.size):
        if time_s[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            fraction = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1])
    return None


def at(time_s, volts, when):
    if not time_s[0] <= when <= time_s[-1]:
        raise BenchError(f"{when:.3e} s lies outside the run")
    return float(np.interp(when, time_s, volts))


def captured(time_s, volts, edge, level, limit, vdd, stop):
    """Whether an output takes level (1 or 0) within limit of the clock edge and keeps it until stop."""
    half = vdd / 2
    if level == 1:
        if limit is not None and at(time_s, volts, edge + limit) <= half:
            return False
        window = (time_s >= edge + (limit or 0) + 0.5e-9) & (time_s <= stop)
        return bool(np.all(volts[window] > HIGH * vdd))
    if limit is not None and at(time_s, volts, edge + limit) >= half:
        return False
    window = (time_s >= (edge + limit + 0.5e-9 if limit is not None else edge)) & (time_s <= stop)
    return bool(np.all(volts[window] < LOW * vdd))


def bisect(judge, passing, failing, count):
    """Smallest passing skew between a failing and a passing one, after count halvings."""
    if not judge(passing):
        raise BenchError(f"the search's passing end {passing * 1e12:.0f} ps fails")
    if judge(failing):
        raise BenchError(f"the search's failing end {failing * 1e12:.0f} ps passes")
    for _ in range(count):
        middle = 0.5 * (passing + failing)
        if judge(middle):
            passing = middle
        else:
            failing = middle
    return passing


def bisect_groups(judge_all, groups, count):
    """bisect() for several groups at once: judge_all({group: skew}) returns {group: passed}."""
    passing = {group: SKEW_PASS for group in groups}
    failing = {group: SKEW_FAIL for group in groups}
    for name, ends in (("passing", passing), ("failing", failing)):
        result = judge_all(ends)
        wrong = [group for group in groups if result[group] != (name == "passing")]
        if wrong:
            raise BenchError(f"the search's {name} end is wrong for {', '.join(wrong)}")
    for _ in range(count):
        middle = {group: 0.5 * (passing[group] + failing[group]) for group in groups}
        result = judge_all(middle)
        for group in groups:
            if result[group]:
                passing[group] = middle[group]
            else:
                failing[group] = middle[group]
    return passing


def read_wave(path, names):
    """{name: column} of an ngspice wrdata file written with wr_singlescale, time under 'time'."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != len(names) + 1:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, not {len(names) + 1}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not a number")
    wave = {"time": data[:, 0]}
    wave.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return wave


# decks
def source(pin, wave):
    """A pin source behind 100 ohm, as the macro benches drive their pins."""
    return f"v{pin} {pin}_source vss {wave}\nr{pin} {pin}_source {pin} 100"


def circuit(vdd):
    """gw_ctrl with its macro loads: row drivers on the predecode and a write driver on each data bit."""
    ports = " ".join(["clk", "ce", "we", *ADDR, *DIN, *CODE_IN, "cal0 cal1 cal2 cal3", "cal_en", "bias_en", "rst_n",
                      "pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wl_en pre_b iso iso_b wen sae",
                      *[f"data{bit}" for bit in range(16)], "phase clamp_rel code0 code1 code2 code3 vdd vss"])
    lines = [
        "vvss vss 0 0",
        f"vvdd vdd vss {vdd}",
        "rcal0 cal0 vss 100",
        "rcal1 cal1 vss 100",
        "rcal2 cal2 vss 100",
        "rcal3 cal3 vss 100",
        f"xctrl {ports} gw_ctrl",
    ]
    for row in range(16):
        lines.append(f"xrow{row} pa{row % 4} pb{row // 4} wl_en wl{row} vdd vss gw_rowdrv")
        lines.append(f"cwl{row} wl{row} vss 100f")
    for bit in range(16):
        lines.append(f"xwdrv{bit} vdd vdd wen data{bit} vdd vss gw_wdrv")
    return "\n".join(lines)


def deck(title, header, netlist, vdd, sources, saved, stop, step, output):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *[f".include {path}" for path in LOAD_CELLS],
        circuit(vdd),
        *sources,
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        f"tran {step:.3e} {stop:.6e}",
        "set wr_singlescale",
        f"wrdata {output} " + " ".join(saved),
        "rusage totalcputime",
        ".endc",
        ".end",
        "",
    ])


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), Path(header), Path(netlist), vdd
        for path in (self.header, self.netlist, *LOAD_CELLS):
            if not path.exists():
                raise BenchError(f"{path} does not exist")
        self.count = 0

    def run(self, tag, sources, saved, stop, step=TIMING_STEP):
        self.count += 1
        output = f"{tag}.txt"
        text = deck(f"gw_ctrl pins, {tag}", self.header, self.netlist, self.vdd, sources, saved, stop, step, output)
        (self.folder / f"{tag}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{tag}.log").write_text(log)
        bad = re.search(r"(?im)^\s*(error|.*timestep too small|.*singular matrix).*$", log)
        if done.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit status {done.returncode}"
            raise BenchError(f"{tag} failed: {reason}")
        return read_wave(self.folder / output, saved)


# input capacitance
def group_worst(farads):
    """{group: the largest capacitance of its pins}; every pin must be there."""
    missing = [pin for pin in PINS if pin not in farads]
    if missing:
        raise BenchError(f"no capacitance for {', '.join(missing)}")
    return {group: max(farads[pin] for pin in pins) for group, pins in GROUPS.items()}


def capacitance(runner):
    vdd = runner.vdd
    sources, windows = [], {}
    for slot, pin in enumerate(PINS):
        start = SETTLE + slot * SLOT
        rise, fall = start + 0.5e-9, start + 2.5e-9
        sources.append(source(pin, pwl(steps([(rise, 1), (fall, 0)], vdd))))
        windows[pin] = ((rise - 0.25e-9, fall - 0.25e-9), (fall - 0.25e-9, start + SLOT + 0.25e-9))
    saved = [item for pin in PINS for item in (f"v({pin})", f"i(v{pin})")]
    wave = runner.run("capacitance", sources, saved, SETTLE + len(PINS) * SLOT + 1e-9, CAPACITANCE_STEP)

    farads = {}
    for pin, edges in windows.items():
        values = []
        for first, last in edges:
            window = (wave["time"] >= first) & (wave["time"] <= last)
            values.append(charge_capacitance(wave["time"][window], wave[f"v({pin})"][window],
                                             wave[f"i(v{pin})"][window]))
        farads[pin] = max(values)
        print(f"ctrl_pins: {pin} takes {values[0] * 1e15:.2f} fF rising and {values[1] * 1e15:.2f} fF falling",
              flush=True)
    return farads


# setup and hold
def timing_sources(vdd, mode, skews, static_ce):
    sources = [source("clk", pwl(clock_points(vdd)))]
    for group in ["addr", "din", "we", "ce"]:
        pins = GROUPS[group]
        if group in skews:
            points = steps(data_changes(mode, skews[group]), vdd)
        elif group == "ce" and static_ce:
            points = [(0.0, vdd), (STOP, vdd)]
        else:
            points = [(0.0, 0.0), (STOP, 0.0)]
        sources += [source(pin, pwl(points)) for pin in pins]
    sources += [source(pin, "0") for pin in ["cal_en", *CODE_IN]]
    sources += [source(pin, str(vdd)) for pin in ["bias_en", "rst_n"]]
    return sources


def saved_outputs(groups):
    return ["v(clk)"] + [f"v({node})" for group in groups for node in OUTPUTS[group]]


def delays(wave, groups, vdd):
    """Clock-to-output delay of every judged node with generous setup: (rise at the second edge, fall at the third)."""
    half = vdd / 2
    edges = [crossing(wave["time"], wave["v(clk)"], half, rise - 1e-9, True) for rise in CLOCK_RISES[1:]]
    found = {}
    for group in groups:
        for node in OUTPUTS[group]:
            volts = wave[f"v({node})"]
            rise = crossing(wave["time"], volts, half, edges[0], True)
            fall = crossing(wave["time"], volts, half, edges[1], False)
            if rise is None:
                raise BenchError(f"{node} does not rise after the second clock edge with {EARLY * 1e9:.0f} ns setup")
            fall_delay = None
            if node != "xctrl.gclk":
                if fall is None:
                    raise BenchError(f"{node} does not fall after the third clock edge")
                fall_delay = fall - edges[1]
            found[node] = (rise - edges[0], fall_delay)
    return edges, found


def judge_groups(wave, groups, edges, nominal, vdd):
    """{group: every output captured 1 at the second edge and 0 at the third within its push-out}."""
    result = {}
    for group in groups:
        passed = True
        for node in OUTPUTS[group]:
            # The gated clock is judged only while clk is high, because it falls with clk.
            held = PERIOD / 2 - 0.5e-9 if node == "xctrl.gclk" else PERIOD - 1e-9
            rise, fall = nominal[node]
            passed = passed and captured(wave["time"], wave[f"v({node})"], edges[0], 1, PUSH_OUT * rise, vdd,
                                         edges[0] + held)
            passed = passed and captured(wave["time"], wave[f"v({node})"], edges[1], 0,
                                         None if fall is None else PUSH_OUT * fall, vdd, edges[1] + held)
        result[group] = passed
    return result


def setup_hold(runner):
    vdd = runner.vdd
    figures = {}
    for groups, static_ce in ((DATA_GROUPS, True), (["ce"], False)):
        saved = saved_outputs(groups)
        label = "_".join(groups)
        wave = runner.run(f"nominal_{label}", timing_sources(vdd, "setup", {g: EARLY for g in groups}, static_ce),
                          saved, STOP)
        edges, nominal = delays(wave, groups, vdd)
        for node, (rise, fall) in nominal.items():
            fall_text = "" if fall is None else f", fall {fall * 1e12:.1f} ps"
            print(f"ctrl_pins: {node} clock to output rise {rise * 1e12:.1f} ps{fall_text}", flush=True)
        for mode in ("setup", "hold"):
            step = iter(range(STEPS + 2))

            def judge_all(skews):
                tag = f"{mode}_{label}_{next(step)}"
                run = runner.run(tag, timing_sources(vdd, mode, skews, static_ce), saved, STOP)
                passed = judge_groups(run, groups, edges, nominal, vdd)
                print(f"ctrl_pins: {tag} " + ", ".join(
                    f"{g} {skews[g] * 1e12:.1f} ps {'passes' if passed[g] else 'fails'}" for g in groups), flush=True)
                return passed

            for group, skew in bisect_groups(judge_all, groups, STEPS).items():
                figures[f"{mode}_{group}_ps"] = skew * 1e12
    return figures


def main():
    started = time.process_time()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        if "gw_ctrl" not in netlist.read_text():
            raise BenchError(f"{netlist} holds no gw_ctrl")
        vdd = float(environment("SIGNOFF_VDD"))
        runner = Runner(folder, environment("SIGNOFF_HEADER"), netlist, vdd)
        print(f"ctrl_pins: corner {environment('SIGNOFF_CORNER')}, {vdd} V, {environment('SIGNOFF_TEMP')} C",
              flush=True)

        # input capacitance, the larger of the two edges, worst pin of each group
        for group, farads in group_worst(capacitance(runner)).items():
            report(f"cin_{group}_ff", farads * 1e15)

        # setup and hold to clk rise
        # --at timing=0 leaves the search out, for a capacitance-only run at a corner.
        if float(os.environ.get("SIGNOFF_TIMING") or 1) != 0:
            for name, number in setup_hold(runner).items():
                report(name, number)
        print(f"ctrl_pins: {runner.count} runs, {time.process_time() - started:.1f} s of own CPU", flush=True)
    except (BenchError, OSError, ValueError) as error:
        print(f"ctrl_pins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

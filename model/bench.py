#!/usr/bin/env python3
"""grudge-well model bench"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from leakage import CODES, FitError, fit_cell, fit_error, well_volts  # noqa: E402
from line import DROOP_TIME, SAMPLE_DELAY, WINDOW, DroopError, droop, error_percent, line_current  # noqa: E402
from search import Replica, yield_percent  # noqa: E402
from spice import ROOT, Runner, SpiceError, figures, instances_of, need, read_columns, subcircuit, value  # noqa: E402
from well import Well, WellState, ripple, settle_time, step_time  # noqa: E402

WINDOW_CODE = 7
RELEASE = 40e-9
SEEDS = 200
COLD_DROOP = 1e-3
MAIN_GMIN = "1e-18"
WINDOW_ABSTOL = "1e-13"
CHECK_GMIN = "1e-15"
LOWER_DOSE = 0.1
# res_high_po of width 0.35 um: 325 ohm a square and a head of about 346 ohm um at each end
SHEET_OHMS = 325.0
HEAD_OHM_UM = 346.0
MIM_FARADS_PER_UM2 = 2e-15
ARRAY_CELLS = 256


class BenchError(Exception):
    pass


def environment(name):
    text = os.environ.get(name, "")
    if not text:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return text


def options(gmin, abstol="1e-17", **params):
    lines = [f".option gmin={gmin} abstol={abstol}"]
    lines += [f".param {name}={number}" for name, number in params.items()]
    lines += [f".csparam {name}={{{name}}}" for name in params]
    return "\n".join(lines)


# replica netlist
def replica_parts(netlist_text):
    """(bit-cell instances, reference instances, periphery subcircuit text) of gw_replica."""
    ports, body = subcircuit(netlist_text, "gw_replica")
    cells = instances_of(body, "gw_bitcell")
    references = instances_of(body, "gw_refcell")
    if not cells or not references:
        raise BenchError(f"gw_replica holds {len(cells)} bit cells and {len(references)} reference cells")
    kept = [line for line in body if line not in cells and line not in references]
    periphery = "\n".join([".subckt gw_replica_periphery " + " ".join(ports)] + kept + [".ends gw_replica_periphery"])
    return cells, references, periphery + "\n"


def state_lines(instances, directive, vdd):
    """.ic or .nodeset lines holding each cell's q low and qb high."""
    lines = []
    for line in instances:
        nets = line.split()[1:]
        lines.append(f"{directive} v(xreplica.{nets[3]})=0 v(xreplica.{nets[4]})={vdd}")
    return "\n".join(lines) + "\n"


# block runs
def cell_runs(runner, gmin, dose):
    """Fitted cell model from the one-cell deck at the corner's dose and the lower dose."""
    # At edge_dvt 0 the overlay's m=0.2 devices stay with their gates unshifted, so the dosed cell is an
    # undosed one with a fifth more pull-down and access width, and the edge fit sees that extra current.
    doses = [LOWER_DOSE, dose]
    runner.run("cells.sp", f"cells_{gmin}", options(gmin, dose_low=doses[0], dose_high=doses[1]))
    rows = []
    for name in ("cells_low.txt", "cells_high.txt"):
        v_well, columns = read_columns(runner.folder / name, 20)
        rows.append(columns)
        (runner.folder / name).rename(runner.folder / f"{gmin}_{name}")
    vdd = float(environment("SIGNOFF_VDD"))
    for columns in rows:
        states = columns[:, 12:20]
        if np.any(states[:, [0, 2, 4]] > 0.2) or np.any(states[:, [1, 3, 5, 7]] < vdd - 0.2) or np.any(states[:, 6] > vdd / 2):
            raise BenchError("a cell of the one-cell deck lost its state")
    undosed = rows[0][:, 5] + rows[0][:, 6] + rows[0][:, 7]
    dosed = [columns[:, 0] + columns[:, 1] + columns[:, 2] for columns in rows]
    junction = -rows[0][0, 9]
    cell = fit_cell(v_well, undosed, dosed, doses, junction, rows[0][0, 10], rows[1][:, 11])
    worst = fit_error(cell, v_well, undosed, dosed, doses)
    read_ratio = rows[1][-1, 11] / rows[1][0, 11]
    return cell, worst, read_ratio, v_well, undosed, dosed[1], -rows[0][:, 9]


def periphery_run(runner, gmin):
    runner.run("periphery.sp", f"periphery_{gmin}", options(gmin, window_code=WINDOW_CODE))
    offsets, columns = read_columns(runner.folder / "periphery.txt", 2)
    if offsets.size < 2:
        raise BenchError("the periphery sweep has fewer than two points")
    conductance = -(columns[-1, 0] - columns[0, 0]) / (offsets[-1] - offsets[0])
    return columns[0, 0], columns[0, 1], max(conductance, 0.0)


def states_held(low, high, vdd):
    """Whether every low node sits near vss and every high node near vdd."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    return bool(np.all(np.abs(low) < 0.2) and np.all(np.abs(high - vdd) < 0.2))


def capacitance_run(runner):
    found = figures(runner.run("line_cap.sp", "line_cap", options(MAIN_GMIN, window_code=WINDOW_CODE)))
    _, columns = read_columns(runner.folder / "line_cap_states.txt", 8)
    if not states_held(columns[0, :4], columns[0, 4:], float(environment("SIGNOFF_VDD"))):
        raise BenchError("a replica or reference cell lost its state in the line capacitance run, so its "
                         f"capacitances are not the held lines' (q {columns[0, :4]}, qb {columns[0, 4:]} V)")
    c_rbl, c_rref = need(found, "c_rbl_farads"), need(found, "c_rref_farads")
    if c_rbl <= 0 or c_rref <= 0:
        raise BenchError(f"line capacitances {c_rbl} and {c_rref} F are not positive")
    return c_rbl, c_rref


def noise_run(runner):
    """Comparator noise at the decision, input-referred, as an estimate from .noise."""
    found = figures(runner.run("dcmp_noise.sp", "dcmp_noise"))
    gain, gate_gain = need(found, "preamp_gain"), need(found, "gate_gain")
    frequency, columns = read_columns(runner.folder / "dcmp_noise.txt", 1)
    density = columns[:, 0] ** 2

    # weigh the output noise by the difference of two samples a window apart
    weight = 4 * np.sin(np.pi * frequency * DROOP_TIME) ** 2
    output = np.sqrt(np.trapezoid(density * weight, frequency))
    if gain <= 1 or not np.isfinite(output):
        raise BenchError(f"preamplifier gain {gain} or output noise {output} V is not usable")
    return output / gain, gain, gate_gain


def spread_run(runner, gmin):
    runner.run("spread.sp", "spread", options(gmin, window_code=WINDOW_CODE))
    cells = np.loadtxt(runner.folder / "spread_cells.txt", ndmin=1)[1::2]
    references = np.loadtxt(runner.folder / "spread_reference.txt", ndmin=1)[1::2]
    states = np.loadtxt(runner.folder / "spread_states.txt", ndmin=1)[1::2]
    if cells.size != 16 or references.size != 12 or np.any(cells <= 0) or np.any(references <= 0):
        raise BenchError("the mismatch run gave no usable cell currents")
    if np.any(states > 0.2):
        raise BenchError("a cell of the mismatch run lost its state")
    return float(np.std(np.log(cells), ddof=1)), float(np.std(np.log(references), ddof=1))


def window_run(runner, gmin, states):
    """Transistor window on floating lines: (times, [rbl, rref, hold current, latch gates])."""
    tag = f"window_{gmin}"
    runner.write("replica_states.spice", states)
    strobe = RELEASE + WINDOW

    # The latch nodes take ten times the Newton iterations at abstol 1e-15, and the lines move by millivolts here.
    runner.run("window.sp", tag, options(gmin, WINDOW_ABSTOL, window_code=WINDOW_CODE, t_release=RELEASE,
                                         t_sample=RELEASE + SAMPLE_DELAY, t_strobe=strobe, t_stop=strobe + 2e-9,
                                         hold_ohms="1e15"))
    times, columns = read_columns(runner.folder / "window.txt", 5)
    (runner.folder / "window.txt").rename(runner.folder / f"{tag}.txt")
    if times[-1] < strobe:
        raise BenchError(f"{tag} stopped at {times[-1]} s, before the strobe")
    return times, columns


def held_current(runner, gmin):
    """Current into rbl held at its precharge level, after the release, with every cell holding."""
    runner.run("window_held.sp", f"window_held_{gmin}", options(gmin, window_code=WINDOW_CODE))
    _, columns = read_columns(runner.folder / "window_held.txt", 5)
    vdd = float(environment("SIGNOFF_VDD"))
    if np.any(columns[0, 1:3] > 0.2) or np.any(columns[0, 3:5] < vdd - 0.2):
        raise BenchError(f"a replica cell lost its state in the held operating point at gmin {gmin}")
    return float(columns[0, 0])


def at(times, wave, instant):
    return float(np.interp(instant, times, wave))


# well bias from the schematics
def mim_farads(line):
    size = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
    return float(size["w"]) * float(size["l"]) * MIM_FARADS_PER_UM2


def element_farads(line):
    words = line.split()
    if "cap_mim" in line:
        return mim_farads(line)
    if words[0].lower().startswith("c"):
        return value(words[3])
    return 0.0


def well_from_cells(vdd, vref, leak):
    read = lambda name: (ROOT / "cells" / f"{name}.spice").read_text()  # noqa: E731
    _, pump = subcircuit(read("gw_pump"), "gw_pump")
    _, bias = subcircuit(read("gw_bias"), "gw_bias")
    _, divider = subcircuit(read("gw_divider"), "gw_divider")
    fly = [line for line in pump if line.split()[0].lower() == "xfly_a"]
    parasitic = [line for line in pump if line.split()[0].lower() in ("xsteady_a", "cwire_fly_a")]
    well_caps = [line for line in bias if "vpw" in line.split()[1:3]]
    tops = [line for line in divider if re.match(r"xtop\d", line.split()[0].lower())]
    fixed = [line for line in divider if re.match(r"xfixed\d", line.split()[0].lower())]
    if len(fly) != 1 or not well_caps or not tops or not fixed:
        raise BenchError("the pump, bias or divider schematic lacks the parts the well model reads")
    length = float(dict(word.split("=", 1) for word in tops[0].split() if "=" in word)["l"])
    settle_load = [line for line in (ROOT / "benches" / "settle.sp").read_text().splitlines()
                   if line.startswith("cwell_array")]
    c_well = sum(element_farads(line) for line in well_caps) + sum(element_farads(line) for line in settle_load)
    return Well(c_well=c_well, c_fly=mim_farads(fly[0]), c_fly_parasitic=sum(element_farads(line) for line in parasitic),
                r_unit=SHEET_OHMS * length / 0.35 + 2 * HEAD_OHM_UM / 0.35, top_units=len(tops),
                fixed_units=len(fixed), vref=vref, vdd=vdd, leak=leak)


def report(name, number):
    print(f"{name} = {number:.6g}", flush=True)


def droop_figures(runner, gmin, dose, states, c_rbl, cells, references, cold):
    """(model, transistor) RBL droop at the window code, and the comparator residue from the floating window."""
    cell, worst, read_ratio, *_ = cell_runs(runner, gmin, dose)
    periphery_rbl, periphery_rref, conductance = periphery_run(runner, gmin)
    current = line_current(cell.hold(well_volts(WINDOW_CODE), dose), cells, periphery_rbl)
    if cold:
        # The held line does not move after the release, so its charge over the window is its current times the window.
        transistor = held_current(runner, gmin) * DROOP_TIME / c_rbl
        model = droop(current, c_rbl, DROOP_TIME)
    else:
        transistor = None
        model = droop(current, c_rbl, DROOP_TIME, conductance)
    return cell, worst, read_ratio, periphery_rbl, periphery_rref, conductance, model, transistor


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the grudge-well model at a corner and compare it with a transistor window.")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--sweep", action="store_true", help="calibration figures only, no transistor window")
    args = parser.parse_args(argv)
    started = time.process_time()

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        runner = Runner(folder, environment("SIGNOFF_HEADER"), netlist)
        vdd = float(environment("SIGNOFF_VDD"))
        dose = float(environment("SIGNOFF_EDGE_DVT"))
        vref = float(environment("SIGNOFF_VREF"))
        print(f"model: corner {environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_PROCESS')}, "
              f"{vdd} V, {environment('SIGNOFF_TEMP')} C, edge_dvt {dose} V", flush=True)

        # read the replica from the netlist
        cells, references, periphery = replica_parts(netlist.read_text())
        runner.write("periphery_cell.spice", periphery)
        runner.write("replica_nodesets.spice", state_lines(cells + references, ".nodeset", vdd))
        states = state_lines(cells + references, ".ic", vdd)
        print(f"model: gw_replica holds {len(cells)} bit cells and {len(references)} reference cells", flush=True)

        # fit the cell and read the lines
        cell, worst, read_ratio, periphery_rbl, periphery_rref, conductance, model_rbl, _ = droop_figures(
            runner, MAIN_GMIN, dose, states, 1.0, len(cells), len(references), cold=False)
        c_rbl, c_rref = capacitance_run(runner)
        model_rbl = droop(line_current(cell.hold(well_volts(WINDOW_CODE), dose), len(cells), periphery_rbl),
                          c_rbl, DROOP_TIME, conductance)
        model_rref = droop(line_current(cell.reference, len(references), periphery_rref), c_rref, DROOP_TIME, conductance)
        noise, gain, gate_gain = noise_run(runner)
        spread_cell, spread_reference = spread_run(runner, MAIN_GMIN)
        report("fit_error_pct", worst * 100)
        report("cell_channel_pa", cell.channel * 1e12)
        report("cell_channel_body", cell.channel_body)
        report("cell_edge_pa", cell.edge * 1e12)
        report("cell_edge_body", cell.edge_body)
        report("cell_fixed_pa", cell.fixed * 1e12)
        report("cell_junction_pa", cell.junction * 1e12)
        report("cell_undosed_pa", cell.undosed(0.0) * 1e12)
        report("reference_ratio", cell.reference / cell.undosed(0.0))
        report("read_ratio_model", cell.read_current(-0.6) / cell.read_current(0.0))
        report("read_ratio_run", read_ratio)
        report("c_rbl_ff", c_rbl * 1e15)
        report("c_rref_ff", c_rref * 1e15)
        report("periphery_rbl_pa", periphery_rbl * 1e12)
        report("precharge_conductance_ps", conductance * 1e12)
        report("noise_mv", noise * 1e3)
        report("preamp_gain", gain)
        report("spread_cell_ln", spread_cell)
        report("spread_reference_ln", spread_reference)
        report("model_rbl_droop_mv", model_rbl * 1e3)
        report("model_rref_droop_mv", model_rref * 1e3)

        # compare with the transistor window
        # The held line's charge decides first, because a floating window on a line that barely moves is slow
        # to solve and gives no usable figure. Under 1 mV the figure is that charge over C_RBL, at two gmin.
        residue = 0.0
        if not args.sweep:
            held = held_current(runner, MAIN_GMIN) * DROOP_TIME / c_rbl
            report("transistor_held_droop_mv", held * 1e3)
            if abs(held) < COLD_DROOP:
                print("model: rbl droops under 1 mV, so the figure is the integrated current of the held line", flush=True)
                errors = {}
                for gmin in (MAIN_GMIN, CHECK_GMIN):
                    figures_at = droop_figures(runner, gmin, dose, states, c_rbl, len(cells), len(references), cold=True)
                    model, transistor = figures_at[-2], figures_at[-1]
                    errors[gmin] = error_percent(model, transistor)
                    tag = gmin.replace("1e-", "gmin")
                    report(f"model_integrated_mv_{tag}", model * 1e3)
                    report(f"transistor_integrated_mv_{tag}", transistor * 1e3)
                    report(f"droop_error_pct_{tag}", errors[gmin])
                report("droop_error_pct", errors[MAIN_GMIN])
            else:
                times, columns = window_run(runner, MAIN_GMIN, states)
                sample, strobe = RELEASE + SAMPLE_DELAY, RELEASE + WINDOW
                rbl = at(times, columns[:, 0], sample) - at(times, columns[:, 0], strobe)
                rref = at(times, columns[:, 1], sample) - at(times, columns[:, 1], strobe)
                gates = columns[:, 3] - columns[:, 4]
                gate = at(times, gates, strobe) - at(times, gates, sample)
                residue = gate / gate_gain - (rbl - rref)
                report("transistor_rbl_droop_mv", rbl * 1e3)
                report("transistor_rref_droop_mv", rref * 1e3)
                report("stored_residue_mv", residue * 1e3)
                report("droop_error_pct", error_percent(model_rbl, rbl))

        # settle the well
        well = well_from_cells(vdd, vref, leak=0.0)
        report("c_well_pf", well.c_well * 1e12)
        report("stroke_code0_mv", well.stroke(float(well_volts(0))) * 1e3)
        report("stroke_code15_mv", well.stroke(float(well_volts(15))) * 1e3)
        for code in (0, 15):
            levels = WellState(well, 0.0).advance(code, 200)
            settled = settle_time(levels, float(well_volts(code)))
            report(f"settle_model_us_code{code}", settled * 1e6 if settled is not None else float("nan"))
            report(f"ripple_model_mv_code{code}", ripple(well, code) * 1e3)
        for start, end in ((0, 15), (15, 0), (0, 1), (1, 0)):
            stepped = step_time(well, start, end)
            report(f"step_model_us_{start}_{end}", stepped * 1e6 if stepped is not None else float("nan"))

        # search over seeds
        replica = Replica(cell=cell, dose=dose, cells=len(cells), references=len(references), c_rbl=c_rbl,
                          c_rref=c_rref, periphery_rbl=periphery_rbl, periphery_rref=periphery_rref,
                          conductance=conductance, noise=noise, residue=residue, spread_cell=spread_cell,
                          spread_reference=spread_reference, well=well)
        target = cell.target_code(dose)
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        report("seeds", args.seeds)
        report("first_seed", seed * 100000)
        share, chosen, failed, times_done, resolved = yield_percent(replica, target,
                                                                   range(seed * 100000, seed * 100000 + args.seeds))
        report("target_code", target)
        report("median_code", float(np.median(chosen)))
        report("code_spread", float(np.std(chosen)))
        report("cal_fail_pct", 100.0 * failed.mean())
        report("unresolved_pct", 100.0 * (~resolved).mean())
        report("done_us_median", float(np.median(times_done)) * 1e6)
        report("done_us_max", times_done.max() * 1e6)
        report("cal_yield_pct", share)
    except (BenchError, SpiceError, FitError, DroopError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report("ngspice_cpu_s", runner.cpu_seconds)
    report("python_cpu_s", time.process_time() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())

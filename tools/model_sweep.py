#!/usr/bin/env python3
"""Model calibration sweep, table and plot"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "model_sweep"
LOG = "command.log"
FIGURES = ("fit_error_pct", "seeds", "first_seed", "target_code", "median_code", "cal_yield_pct", "cal_fail_pct",
           "unresolved_pct", "done_us_median", "ngspice_cpu_s", "python_cpu_s")
# The bench prints these two only after every other figure, and only when it exits cleanly.
FINISHED = ("ngspice_cpu_s", "python_cpu_s")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADING = re.compile(rf"^model: corner (\S+), (\S+), ({NUMBER}) V, ({NUMBER}) C, edge_dvt ({NUMBER}) V$", re.M)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.M)
POOR_FIT = 10.0
COLOURS = {0.0: "tab:blue", 0.1: "tab:orange", 0.2: "tab:red"}


class SweepError(Exception):
    pass


@dataclass
class Point:
    corner: str
    temp: float
    dose: float
    status: str = "not run"
    reason: str = ""
    process: str = ""
    vdd: float = math.nan
    figures: dict = field(default_factory=dict)


def folder_keys(name):
    """(corner, temp, dose) of a run folder such as tt_edge_dvt_0.1_temp_-40.0, or None."""
    corner = re.match(r"([a-z]+)_", name)
    temp = re.search(rf"(?:^|_)temp_({NUMBER})(?:_|$)", name)
    dose = re.search(rf"(?:^|_)edge_dvt_({NUMBER})(?:_|$)", name)
    if not (corner and temp and dose):
        return None
    return corner.group(1), float(temp.group(1)), float(dose.group(1))


def read_log(point, path):
    """Fill a point from its bench log; a log that finished without every figure is an error."""
    text = path.read_text(errors="replace")
    found = {}
    for name, word in FIGURE.findall(text):
        found[name] = word

    # tell a failed run from a garbled log
    if not all(name in found for name in FINISHED):
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        point.status = "failed"
        point.reason = lines[-1] if lines else "the log is empty"
        return point
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"{path} finished but has no {', '.join(missing)}")
    for name in FIGURES:
        try:
            number = float(found[name])
        except ValueError:
            raise SweepError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(number):
            raise SweepError(f"{path}: {name} = {found[name]} is not finite")
        point.figures[name] = number

    # check the log is the point its folder names
    heading = HEADING.search(text)
    if not heading:
        raise SweepError(f"{path} has no 'model: corner' line")
    corner, process, vdd, temp, dose = heading.groups()
    if corner != point.corner or not math.isclose(float(temp), point.temp) or not math.isclose(float(dose), point.dose):
        raise SweepError(f"{path} ran {corner} {temp} C edge_dvt {dose} V, not {point.corner} {point.temp} C "
                         f"edge_dvt {point.dose} V")
    point.process, point.vdd, point.status = process, float(vdd), "ran"
    return point


def collect(runs, corners, temps, doses):
    """Every point of the grid, in order, each read from its run folder or marked as not run."""
    runs = Path(runs)
    if not runs.is_dir():
        raise SweepError(f"{runs} is not a folder of runs")
    folders = {}
    for folder in sorted(runs.iterdir()):
        keys = folder_keys(folder.name) if folder.is_dir() else None
        if keys is None:
            print(f"model_sweep: {folder.name} is no point of the sweep, left out", flush=True)
            continue
        folders[(keys[0], round(keys[1], 6), round(keys[2], 6))] = folder

    points = []
    for corner in corners:
        for dose in doses:
            for temp in temps:
                point = Point(corner, float(temp), float(dose))
                folder = folders.get((corner, round(float(temp), 6), round(float(dose), 6)))
                if folder is None:
                    point.reason = "no run folder"
                elif not (folder / LOG).exists():
                    point.status, point.reason = "failed", f"no {LOG}"
                else:
                    read_log(point, folder / LOG)
                print(f"model_sweep: {corner} {temp:g} C edge_dvt {dose:g} V: {point.status}", flush=True)
                points.append(point)
    return points


def number(value, digits=0):
    return f"{value:.{digits}f}"


def code_text(value):
    return f"{value:g}"


def row_cells(point):
    if point.status != "ran":
        return [f"{point.temp:g}", f"{point.dose:g}", point.status, "", "", "", "", "", "", ""]
    figures = point.figures
    cpu = figures["ngspice_cpu_s"] + figures["python_cpu_s"]
    return [f"{point.temp:g}", f"{point.dose:g}", code_text(figures["target_code"]), code_text(figures["median_code"]),
            number(figures["cal_yield_pct"], 1), number(figures["cal_fail_pct"], 1),
            number(figures["unresolved_pct"], 1), number(figures["done_us_median"], 2),
            number(figures["fit_error_pct"], 1), number(cpu, 1)]


COLUMNS = ["Temperature (C)", "edge_dvt (V)", "Target code", "Median code", "cal_yield (%)", "cal_fail (%)",
           "Unresolved (%)", "Median done (us)", "Fit error (%)", "CPU (s)"]


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [COLUMNS] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def render_rst(points, commit, command, image):
    ran = [point for point in points if point.status == "ran"]
    seeds = {(int(point.figures["seeds"]), int(point.figures["first_seed"])) for point in ran}
    if len(seeds) > 1:
        raise SweepError(f"the points ran different seeds: {sorted(seeds)}")
    if seeds:
        count, first = next(iter(seeds))
        seed_text = f"{count} mismatch and offset seeds, numbered from {first}"
    else:
        seed_text = "no seeds, because no point ran"
    cpu = sum(point.figures["ngspice_cpu_s"] + point.figures["python_cpu_s"] for point in ran)
    lines = [
        f".. Generated by tools/model_sweep.py from the run folders of bench {BENCH}; do not edit by hand.",
        "",
        "Model calibration sweep",
        "=======================",
        "",
        "The calibration search chooses the well code at start-up from the replica droop. This page gives the "
        "Python model's view of that search over temperature and dose at each corner's process and supply. "
        "Every figure comes from the model, whose parameters are fitted at each point to block runs of the "
        "schematic gw_replica and its cells (one-cell hold and read sweeps, line capacitances, the comparator's "
        ".noise and the reference mismatch). No transistor window is run here, so the comparator residue that the "
        "model bench takes from that window is set to zero. Nothing is extracted.",
        "",
        f"The figures are from commit {commit}, made with this command:",
        "",
        ".. code-block:: sh",
        "",
        f"   {command}",
        "",
        f"Each point ran {seed_text}. The whole sweep took {cpu:.0f} CPU-seconds "
        f"({len(ran)} of {len(points)} points ran).",
        "",
        "Reading the table",
        "-----------------",
        "",
        "The target code is the smallest code whose dosed-cell hold current in the model is at most twice the "
        "undosed cell's at zero bias, and 16 when no code meets that. The median code is the median over the seeds "
        "of the code the search holds. cal_yield is the share of seeds that end within one code of the target and "
        "are done within 8 us. cal_fail is the share that raise cal_fail. Unresolved is the share whose first "
        "window saw rref fall by no more than the trip, so the search held code 15 without cal_fail. A resolved search that "
        "chooses code 15 is not counted there. The fit error is the largest error of the fitted hold current "
        "against the one-cell runs it was fitted to, and CPU is ngspice and Python together.",
        "",
        "At edge_dvt 0 the dose overlay is still in place with its gates unshifted, so the dosed cell is an "
        "undosed cell with a fifth more pull-down and access width.",
        "",
        "The comparator's residual offset (mean, sigma and the share beyond 40 mV) was measured at tt 105 C only, "
        "and the model draws it from those figures at every point.",
        "",
        f".. image:: {image}",
        "   :alt: median and target code against temperature, one panel a corner",
        "",
    ]

    # tables by corner
    for corner in dict.fromkeys(point.corner for point in points):
        inside = [point for point in points if point.corner == corner]
        supply = next((point for point in inside if point.status == "ran"), None)
        title = f"{corner} ({supply.process}, {supply.vdd:g} V)" if supply else corner
        lines += [title, "-" * len(title), ""]
        lines += list_table([row_cells(point) for point in inside])
        lines.append("")

    # poor fits
    poor = [point for point in ran if point.figures["fit_error_pct"] > POOR_FIT]
    lines += ["Poor fits", "---------", ""]
    if poor:
        lines += [f"The fitted hold current misses its own one-cell runs by more than {POOR_FIT:g}% at these points, "
                  "so their codes rest on a loose fit:", ""]
        lines += [f"* {point.corner} {point.temp:g} C, edge_dvt {point.dose:g} V: "
                  f"{point.figures['fit_error_pct']:.1f}%" for point in poor]
    else:
        lines.append(f"Every fit that ran is within {POOR_FIT:g}% of its one-cell runs.")
    lines.append("")

    # failures
    lines += ["Points that did not run", "-----------------------", ""]
    missed = [point for point in points if point.status != "ran"]
    if missed:
        lines += [f"* {point.corner} {point.temp:g} C, edge_dvt {point.dose:g} V: {point.status} "
                  f"({point.reason})" for point in missed]
    else:
        lines.append(f"Every one of the {len(points)} points ran.")
    lines.append("")
    return "\n".join(lines)


def render_png(points, path, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(dict.fromkeys(point.corner for point in points))
    doses = list(dict.fromkeys(point.dose for point in points))
    columns = 3
    rows = -(-(len(corners) + 1) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(8, 5), dpi=90, sharex=True, sharey=True, squeeze=False)
    flat = list(axes.flat)

    # one panel a corner
    for axis, corner in zip(flat, corners):
        for dose in doses:
            ran = [point for point in points if point.corner == corner and point.dose == dose and point.status == "ran"]
            temps = [point.temp for point in ran]
            colour = COLOURS.get(round(dose, 6), None)
            axis.plot(temps, [point.figures["median_code"] for point in ran], "o-", color=colour, markersize=3,
                      label=f"chosen, {dose:g} V")
            axis.plot(temps, [point.figures["target_code"] for point in ran], "x--", color=colour, markersize=4,
                      label=f"target, {dose:g} V")
        failed = [point.temp for point in points if point.corner == corner and point.status != "ran"]
        if failed:
            axis.plot(failed, [-0.5] * len(failed), "kv", markersize=4, label="did not run")
        axis.set_title(corner, fontsize=9)
        axis.set_ylim(-1, 17)
        axis.set_yticks([0, 4, 8, 12, 16])
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    for axis in flat[len(corners):]:
        axis.axis("off")

    # label the lowest panel of each column
    for index, axis in enumerate(flat[:len(corners)]):
        if index + columns >= len(corners):
            axis.set_xlabel("temperature (C)", fontsize=8)
            axis.tick_params(labelbottom=True)
    for axis in axes[:, 0]:
        axis.set_ylabel("code", fontsize=8)

    # legend in the spare panel
    handles, labels = flat[0].get_legend_handles_labels()
    for axis in flat[1:len(corners)]:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    spare = flat[len(corners)] if len(corners) < len(flat) else flat[-1]
    spare.legend(handles, labels, loc="center", fontsize=7, frameon=False)
    figure.suptitle(f"Model calibration sweep, median of seeds (commit {commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def values(text, kind=float):
    try:
        return [kind(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise SweepError(f"'{text}' is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of the model's calibration sweep.")
    parser.add_argument("--runs", required=True, help="folder of the bench's run folders (OUT/spec/model_sweep)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--temps", required=True)
    parser.add_argument("--doses", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "model_sweep.rst")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "model_sweep.png")
    args = parser.parse_args(argv)

    try:
        corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
        temps, doses = values(args.temps), values(args.doses)
        if not (corners and temps and doses):
            raise SweepError("the grid needs at least one corner, temperature and dose")
        points = collect(args.runs, corners, temps, doses)
        text = render_rst(points, args.commit, args.command, args.png.name)
        render_png(points, args.png, args.commit)
        args.rst.write_text(text)
    except (SweepError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    print(f"model_sweep: wrote {args.rst} and {args.png}", flush=True)
    missed = [point for point in points if point.status != "ran"]
    if missed:
        print(f"model_sweep: {len(missed)} of {len(points)} points did not run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

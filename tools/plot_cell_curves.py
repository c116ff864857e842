#!/usr/bin/env python3
"""Datasheet plot: cell hold and read current against well voltage"""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = 16


class PlotError(Exception):
    pass


def well_volts(code):
    return -0.1 - code * 0.5 / 15


def curves(log_text):
    """(well volts, hold pA, read uA) at zero bias and every code, from one cell_curves log."""
    found = dict(re.findall(rf"(?m)^\s*(hold_pa_\w+|read_ua_\w+)\s*=\s*({NUMBER})\s*$", log_text))
    names = ["zero"] + [f"code{code}" for code in range(CODES)]
    missing = [name for name in names if f"hold_pa_{name}" not in found or f"read_ua_{name}" not in found]
    if missing:
        raise PlotError(f"the log has no hold or read figure for {', '.join(missing)}")
    volts = [0.0] + [well_volts(code) for code in range(CODES)]
    hold = [float(found[f"hold_pa_{name}"]) for name in names]
    read = [float(found[f"read_ua_{name}"]) for name in names]
    if min(hold) <= 0 or min(read) <= 0:
        raise PlotError("a hold or read current is not positive")
    return volts, hold, read


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec/cell_curves folder of a signoff sim run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the run named under the plot")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every corner
    logs = sorted(args.runs.glob("*/run.log"))
    if not logs:
        raise PlotError(f"no run.log under {args.runs}")
    figure, (hold_axes, read_axes) = plt.subplots(1, 2, figsize=(8, 3.2))
    for log in logs:
        corner = log.parent.name.split("_")[0]
        print(f"plot_cell_curves: {corner} from {log}")
        volts, hold, read = curves(log.read_text())
        hold_axes.semilogy(volts, hold, marker=".", label=corner)
        read_axes.plot(volts, read, marker=".", label=corner)

    # label and write
    hold_axes.set_xlabel("well voltage (V)")
    hold_axes.set_ylabel("hold current of one cell (pA)")
    read_axes.set_xlabel("well voltage (V)")
    read_axes.set_ylabel("read current (uA)")
    for axes in (hold_axes, read_axes):
        axes.invert_xaxis()
        axes.grid(True, which="both", alpha=0.3)
    hold_axes.legend(fontsize=7)
    figure.suptitle(f"Dosed cell at 105 C (schematic, {args.run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_cell_curves: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plot_cell_curves: {error}")

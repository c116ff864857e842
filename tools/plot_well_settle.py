#!/usr/bin/env python3
"""Datasheet plot: the well settling from 0 V at codes 0 and 15"""

import argparse
import re
import sys
from pathlib import Path

BAND = 0.025


class PlotError(Exception):
    pass


def code_of(folder_name):
    """Code of a settle run folder such as tt_code_15."""
    match = re.search(r"code_(\d+)", folder_name)
    if not match:
        raise PlotError(f"run folder {folder_name} names no code")
    return int(match.group(1))


def target(code):
    return -0.1 - code * 0.5 / 15


def wave(text):
    """(time, well volts) columns of a wrdata file."""
    time, volts = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise PlotError(f"line {number} of the waveform has {len(words)} columns, not 2")
        try:
            time.append(float(words[0]))
            volts.append(float(words[1]))
        except ValueError:
            raise PlotError(f"line {number} of the waveform is not two numbers") from None
    if len(time) < 10:
        raise PlotError("the waveform holds fewer than 10 points")
    return time, volts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec/settle folder of a signoff sim run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the run named on the plot")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every code
    folders = sorted(folder for folder in args.runs.glob("*") if (folder / "well_wave.txt").is_file())
    if not folders:
        raise PlotError(f"no well_wave.txt under {args.runs}")
    figure, axes = plt.subplots(figsize=(7, 3))
    for folder in folders:
        code = code_of(folder.name)
        print(f"plot_well_settle: code {code} from {folder}")
        time, volts = wave((folder / "well_wave.txt").read_text())
        line, = axes.plot([t * 1e6 for t in time], volts, linewidth=0.8, label=f"code {code}")
        axes.axhspan(target(code) - BAND, target(code) + BAND, color=line.get_color(), alpha=0.12)

    # label and write
    axes.set_xlabel("time (us)")
    axes.set_ylabel("well voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Well from 0 V with its 25 mV bands (schematic, {args.run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_well_settle: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        sys.exit(f"plot_well_settle: {error}")

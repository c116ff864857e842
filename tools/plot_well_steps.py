#!/usr/bin/env python3
"""Datasheet plot: the well from reset and through code steps"""

import argparse
import re
import sys
from pathlib import Path

UNITS = {"u": 1e-6, "n": 1e-9}
STEPS = ("t_up", "t_down", "t_lsb_up", "t_lsb_down", "t_stop")
# codes before and after each step of the code-step bench
SCHEDULE = (0, 15, 0, 1, 0)


class PlotError(Exception):
    pass


def step_times(deck_text):
    """{name: seconds} of the step times on the deck's .param line."""
    line = re.search(r"(?m)^\.param (t_rst=.*)$", deck_text)
    if not line:
        raise PlotError("the deck has no .param line with the step times")
    times = {}
    for name, number, unit in re.findall(r"(\w+)=([0-9.]+)([un])", line.group(1)):
        times[name] = float(number) * UNITS[unit]
    missing = [name for name in STEPS if name not in times]
    if missing:
        raise PlotError(f"the deck gives no {', '.join(missing)}")
    if [times[name] for name in STEPS] != sorted(times[name] for name in STEPS):
        raise PlotError("the step times are out of order")
    return times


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


def target(times, t):
    """Well target at time t: code 0 until the first step, then the schedule."""
    code = SCHEDULE[0]
    for name, after in zip(STEPS[:-1], SCHEDULE[1:]):
        if t >= times[name]:
            code = after
    return -0.1 - code * 0.5 / 15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec/codestep folder of a signoff sim run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", required=True, help="the run named under the plot")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the run
    folders = sorted(folder for folder in args.runs.iterdir() if (folder / "well_wave.txt").is_file()) \
        if args.runs.is_dir() else []
    if not folders:
        raise PlotError(f"no well_wave.txt under {args.runs}")
    figure, axes = plt.subplots(figsize=(7, 3))
    for folder in folders:
        print(f"plot_well_steps: {folder.name}")
        times = step_times((folder / "run.sp").read_text())
        time, volts = wave((folder / "well_wave.txt").read_text())
        axes.plot([t * 1e6 for t in time], volts, linewidth=0.8, label=f"well, {folder.name}")
    axes.step([t * 1e6 for t in time], [target(times, t) for t in time], where="post", color="k",
              linewidth=0.6, linestyle="--", label="target")

    # label and write
    axes.set_xlabel("time (us)")
    axes.set_ylabel("well voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Well from reset and code steps 0, 15, 0, 1, 0 (schematic, {args.run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_well_steps: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        sys.exit(f"plot_well_steps: {error}")

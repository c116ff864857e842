#!/usr/bin/env python3
"""Replica search and target code"""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = 16
WINDOW_CODES = (0, 7, 15)


class SearchError(Exception):
    pass


def well_volts(code):
    """Well target of a code: -0.1 V at code 0, -0.6 V at code 15."""
    return -0.1 - code * 0.5 / 15


def figures(text):
    """{name: value} of every 'name = number' line; a later line wins."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", text):
        if re.fullmatch(NUMBER, value):
            found[name] = float(value)
        else:
            found.pop(name, None)
    return found


def need(found, name):
    if name not in found:
        raise SearchError(f"the droop log has no number for {name}")
    return found[name]


def target_code(cell_currents, undosed_current):
    """Smallest code whose dosed-cell hold current is at most twice the undosed cell's at zero bias.

    Returns CODES when no code reaches it."""
    if undosed_current <= 0:
        raise SearchError(f"undosed cell current is {undosed_current} pA, not a leakage")
    for code, current in enumerate(cell_currents):
        if current <= 2 * undosed_current:
            return code
    return CODES


def difference_at(code, differences):
    """Stored difference at a code, linear in well voltage between the window codes."""
    points = sorted(differences)
    volts = well_volts(code)
    for low, high in zip(points, points[1:]):
        if low <= code <= high:
            share = (volts - well_volts(low)) / (well_volts(high) - well_volts(low))
            return differences[low] + share * (differences[high] - differences[low])
    raise SearchError(f"code {code} lies outside the window codes {points}")


def search(leaky):
    """Four trials on codes whose lower bits are ones; a fifth at code 15 when all were leaky.

    leaky(code) is True when the replica droops more than the reference at that code.
    Returns (chosen code, cal_fail)."""
    code, step, verdicts = 7, 4, []
    for _ in range(4):
        verdicts.append(leaky(code))
        if step == 0:
            break
        code = code + step if verdicts[-1] else code - step
        step //= 2
    # the fourth trial sits on an even code
    chosen = code + 1 if verdicts[-1] else code
    failed = all(verdicts) and leaky(15)
    return chosen, failed


def judge(text):
    found = figures(text)
    cells = [need(found, f"cell_pa_{code}") for code in range(CODES)]
    undosed = need(found, "cell_undosed_pa")
    differences = {code: need(found, f"diff_mv_code{code}") for code in WINDOW_CODES}
    resolved = need(found, f"resolved_code{WINDOW_CODES[1]}")
    if resolved not in (0, 1):
        raise SearchError(f"resolved_code{WINDOW_CODES[1]} is {resolved}, not 0 or 1")

    target = target_code(cells, undosed)
    if resolved:
        chosen, failed = search(lambda code: difference_at(code, differences) > 0)
    else:
        chosen, failed = 15, False
    return {"target_code": target, "chosen_code": chosen, "code_error": chosen - target,
            "cal_fail": int(failed)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("droop_search: give the droop log or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    print(f"droop_search: reading {log}")
    try:
        result = judge(log.read_text())
    except (OSError, SearchError) as error:
        print(f"droop_search: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

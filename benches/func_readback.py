#!/usr/bin/env python3
"""Function bench read-back"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import macro_stimulus  # noqa: E402

HIGH_SHARE = 0.8
LOW_SHARE = 0.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReadbackError(Exception):
    pass


def samples(text):
    """{measure name: volts} of the read-back measures in an ngspice log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(rd\d+_b\d+)\s*=\s*(\S+)", text):
        if not re.fullmatch(NUMBER, value):
            raise ReadbackError(f"{name} has no number: {value}")
        found[name.lower()] = float(value)
    return found


def level(volts, vdd):
    """1, 0, or None for a level between the valid bands."""
    if volts >= HIGH_SHARE * vdd:
        return 1
    if volts <= LOW_SHARE * vdd:
        return 0
    return None


def judge(text, vdd):
    """Return (bits correct, table lines). Every expected sample must be in the log."""
    if not vdd > 0:
        raise ReadbackError(f"supply {vdd} V is not positive")
    found = samples(text)
    expected = macro_stimulus.reads()
    if missing := [name for name, _, _, _ in expected if name not in found]:
        raise ReadbackError(f"{len(missing)} read-back samples missing, first {missing[0]}")

    # rebuild each word read
    correct, table, words = 0, [], {}
    for name, bit, wanted, _ in expected:
        cycle = int(name[2:].split("_")[0])
        got = level(found[name], vdd)
        correct += got == wanted
        words.setdefault(cycle, {})[bit] = (got, wanted)
    plan = macro_stimulus.cycles()
    table.append("cycle  address  read                expected  bad bits")
    for cycle, bits in sorted(words.items()):
        read = "".join("x" if bits[bit][0] is None else str(bits[bit][0]) for bit in reversed(range(macro_stimulus.BITS)))
        wanted = sum(bits[bit][1] << bit for bit in bits)
        bad = sum(bits[bit][0] != bits[bit][1] for bit in bits)
        table.append(f"{cycle:5d}  {plan[cycle][1]:7d}  {read}  0x{wanted:04x}    {bad}")
    return correct, table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 2 else float(argv[1])
        text = (folder / "run.log").read_text()
        correct, table = judge(text, vdd)
    except (ReadbackError, OSError, KeyError, ValueError) as error:
        print(f"func_readback: {error}", file=sys.stderr)
        return 1
    print("\n".join(table))
    print(f"bits_correct = {correct}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

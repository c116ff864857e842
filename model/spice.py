"""ngspice runs and netlist reading"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent

# read 'name = number' lines as the droop bench's search does
sys.path.insert(0, str(ROOT / "benches"))
from droop_search import figures  # noqa: E402,F401
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix (10k, 0.11p, 1meg)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def need(found, name, source="the log"):
    if name not in found:
        raise SpiceError(f"{source} has no number for {name}")
    return found[name]


def read_columns(path, count):
    """The y columns of an ngspice wrdata file of count vectors, with the sweep as column 0."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * count:
        raise SpiceError(f"{path.name} has {data.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds a value that is not a number")
    return data[:, 0], data[:, 1::2]


def subcircuit(text, name):
    """(ports, body lines) of .subckt name in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower().startswith(".ends"):
            return ports, body
        elif inside:
            body.append(line.split(";")[0].rstrip())
    raise SpiceError(f"the netlist has no complete .subckt {name}")


def instances_of(body, cell):
    """Instance lines of a body whose subcircuit is cell."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == cell:
            found.append(line)
    return found


class Runner:
    """Runs decks of model/ in a run folder that holds header.spice and cells.spice."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = 0.0
        for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
            source = Path(source)
            if not source.exists():
                raise SpiceError(f"{source} does not exist")
            if source.resolve() != (self.folder / name).resolve():
                shutil.copyfile(source, self.folder / name)
        for overlay in [*ROOT.glob("benches/dose_model_*.spice"), ROOT / "benches" / "dose_droop_cells.spice"]:
            shutil.copyfile(overlay, self.folder / overlay.name)

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def run(self, deck, tag=None, options=""):
        """Run model/deck with options.spice holding options; returns the log text."""
        tag = tag or Path(deck).stem
        self.write("options.spice", options + "\n")
        target = self.folder / f"{tag}.sp"
        shutil.copyfile(MODEL_DIR / deck, target)
        log = self.folder / f"{tag}.log"
        print(f"model: running {deck} as {tag}", flush=True)
        environment = dict(os.environ)
        done = subprocess.run(["ngspice", "-b", target.name], cwd=self.folder, env=environment,
                              capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        cpu = re.findall(rf"Total elapsed time \(seconds\) = ({NUMBER})", text)
        self.cpu_seconds += float(cpu[-1]) if cpu else 0.0
        bad = re.search(r"(?im)^\s*(error|.*timestep too small|.*singular matrix).*$", text)
        if done.returncode != 0 or bad:
            reason = bad.group(0).strip() if bad else f"exit status {done.returncode}"
            raise SpiceError(f"{deck} ({tag}) failed: {reason}; see {log}")
        return text

# Layout picture tests
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RENDER = ROOT / "layout" / "render.py"
METAL1 = 0x2b8fd6

# Write a GDS with one metal1 bar, 1 um wide and 8 um tall.
WRITE_BAR = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bar")
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 8000))
layout.write(sys.argv[1])
"""

# Print the bounding box of the metal1 colour in a picture.
FIND_METAL1 = """
import sys
import klayout.lay as lay
picture = lay.PixelBuffer.read_png(sys.argv[1])
xs, ys = [], []
for y in range(picture.height()):
    for x in range(picture.width()):
        if picture.pixel(x, y) & 0xffffff == %d:
            xs.append(x)
            ys.append(y)
print(picture.width(), picture.height(), min(xs), max(xs), min(ys), max(ys))
""" % METAL1


def python():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE must name a Python with the klayout module"
    return executable


def run(*args):
    return subprocess.run([python(), *map(str, args)], capture_output=True, text=True)


def test_tall_bar_is_drawn_on_its_side(tmp_path):
    print("render a 1 x 8 um metal1 bar")
    gds = tmp_path / "bar.gds"
    png = tmp_path / "bar.png"
    assert run("-c", WRITE_BAR, gds).returncode == 0
    result = run(RENDER, gds, png)
    assert result.returncode == 0, result.stderr
    found = run("-c", FIND_METAL1, png)
    assert found.returncode == 0, found.stderr
    width, height, left, right, top, bottom = map(int, found.stdout.split())
    assert (width, height) == (1400, 340)
    # after the quarter turn the bar fills the width and is about 8 times wider than tall
    span_x = right - left + 1
    span_y = bottom - top + 1
    print(f"bar spans {span_x} x {span_y} pixels")
    assert span_x > 1200
    assert 6 * span_y < span_x < 10 * span_y


def test_missing_layout_fails(tmp_path):
    print("render a layout that does not exist")
    result = run(RENDER, tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    print("render a text file posing as a layout")
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    result = run(RENDER, gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.png").exists()


def test_wrong_arguments_fail():
    print("render with no arguments")
    assert run(RENDER).returncode != 0

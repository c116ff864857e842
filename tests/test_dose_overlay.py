# Dose overlay generator tests
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import dose_overlay  # noqa: E402

CASES = Path(__file__).parent / "cases"
ARRAY = ["--bl", "xarray.xcol{col}.bl", "--blb", "xarray.xcol{col}.blb", "--wl", "wl{row}",
         "--q", "xarray.xcol{col}.q{row}", "--qb", "xarray.xcol{col}.qb{row}", "--vss", "vss", "--vpw", "vpw"]


def generate(tmp_path, cell, *extra):
    out = tmp_path / "overlay.spice"
    code = dose_overlay.main(["--cell", str(CASES / cell), "--out", str(out), *extra])
    return code, out.read_text() if out.exists() else ""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("xedge")]


def test_one_edge_device_per_cell_nmos(tmp_path):
    print("overlay of a 3 x 2 array")
    code, text = generate(tmp_path, "bitcell_plain.spice", "--columns", "3", "--rows", "2", *ARRAY)
    assert code == 0
    found = devices(text)
    assert len(found) == 3 * 2 * 4
    assert all(words[5] == "sky130_fd_pr__nfet_01v8" and "m=0.2" in words for words in found)


def test_terminals_follow_the_cell(tmp_path):
    print("drain, gate, source and body of column 2, row 1")
    code, text = generate(tmp_path, "bitcell_plain.spice", "--columns", "3", "--rows", "2", *ARRAY)
    assert code == 0
    by_name = {words[0]: words for words in devices(text)}
    shifted = {words[1]: words[2] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("vedge")}
    pulldown = by_name["xedge_array_c2_r1_pd0"]
    assert pulldown[1] == "xarray.xcol2.q1" and pulldown[3] == "vss" and pulldown[4] == "vpw"
    assert shifted[pulldown[2]] == "xarray.xcol2.qb1"
    access = by_name["xedge_array_c2_r1_ax1"]
    assert access[1] == "xarray.xcol2.blb" and access[3] == "xarray.xcol2.qb1"
    assert shifted[access[2]] == "wl1"
    assert "w=0.84" in pulldown and "w=0.42" in access


def test_gate_raised_not_lowered(tmp_path):
    print("gate shift sources point from the edge gate to the cell gate")
    code, text = generate(tmp_path, "bitcell_plain.spice", "--columns", "1", "--rows", "1", *ARRAY)
    assert code == 0
    sources = [line.split() for line in text.splitlines() if line.startswith("vedge")]
    assert sources and all(words[1].startswith("edge_array_gate") and words[3:] == ["dc", "{edge_dvt}"] for words in sources)


def test_shared_word_line_has_one_shift(tmp_path):
    print("one gate shift for each word line, across columns")
    code, text = generate(tmp_path, "bitcell_plain.spice", "--columns", "16", "--rows", "16", *ARRAY)
    assert code == 0
    gates = [line.split()[2] for line in text.splitlines() if line.startswith("vedge")]
    assert len(gates) == len(set(gates)) == 16 + 16 * 16 * 2
    assert len(devices(text)) == 1024


def test_edge_devices_carry_no_junction_area(tmp_path):
    code, text = generate(tmp_path, "bitcell_plain.spice", "--columns", "1", "--rows", "1", *ARRAY)
    assert code == 0
    assert not re.search(r"\b(ad|as|pd|ps)=", text)


def test_inner_net_fails(tmp_path):
    print("a cell NMOS on an inner net cannot be reached")
    code, text = generate(tmp_path, "bitcell_inner_net.spice", *ARRAY)
    assert code != 0 and text == ""


def test_missing_cell_fails(tmp_path):
    code, text = generate(tmp_path, "no_such_cell.spice", *ARRAY)
    assert code != 0 and text == ""


def test_garbled_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nxpd0 q qb vss vpw sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    out = tmp_path / "overlay.spice"
    assert dose_overlay.main(["--cell", str(garbled), "--out", str(out), *ARRAY]) != 0
    assert not out.exists()


def test_missing_template_fails(tmp_path):
    with pytest.raises(SystemExit):
        dose_overlay.main(["--cell", str(CASES / "bitcell_plain.spice"), "--out", str(tmp_path / "o.spice"), *ARRAY[:-2]])


def test_tags_keep_overlays_apart(tmp_path):
    print("two overlays with different tags share no element or node name")
    first = generate(tmp_path, "bitcell_plain.spice", "--columns", "1", "--rows", "1", *ARRAY)[1]
    second = generate(tmp_path, "bitcell_plain.spice", "--columns", "1", "--rows", "1", "--tag", "replica", *ARRAY)[1]
    names = lambda text: {line.split()[0] for line in text.splitlines() if line and line[0] in "xv"} | {
        line.split()[1] for line in text.splitlines() if line.startswith("vedge")}
    assert names(first) and not names(first) & names(second)

# Results tables from the sign-off's values
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import render_results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_max_row_takes_the_largest_in_both_orders(tmp_path):
    print("worst of a max row")
    row = {"name": "well_ripple", "max": 30}
    for values in ([("ss", 11.0, "mV"), ("sf", 14.1, "mV")], [("sf", 14.1, "mV"), ("ss", 11.0, "mV")]):
        assert render_results.worst(row, values) == ("sf", 14.1)


def test_min_row_takes_the_smallest_in_both_orders():
    print("worst of a min row")
    row = {"name": "read_current_ratio", "min": 0.75}
    for values in ([("ss", 0.864, ""), ("ff", 0.948, "")], [("ff", 0.948, ""), ("ss", 0.864, "")]):
        assert render_results.worst(row, values) == ("ss", 0.864)


def test_equal_values_name_every_run():
    print("equal figures at every corner")
    row = {"name": "function", "min": 512}
    assert render_results.worst(row, [("tt", 512.0, ""), ("ss", 512.0, "")]) == ("all 2 runs alike", 512.0)


def test_table_marks_met_missed_and_unmeasured(tmp_path):
    print("status of each row")
    limits = write(tmp_path, '[[spec]]\nname = "well_ripple"\nfigure = "settle.ripple_mv"\nmax = 30\nunit = "mV"\n'
                   '[[spec]]\nname = "read_current_ratio"\nfigure = "iread.ratio"\nmin = 0.75\n'
                   '[[spec]]\nname = "logic_bench"\nfigure = "rtl.failures"\nmax = 0\n', "x.limits.toml")
    config = write(tmp_path, 'include = "' + str(limits) + '"\n', "x.toml")
    values = render_results.read_values(write(tmp_path, HEADER + "well_ripple,ss code=0,31.5,mV,schematic\n"
                                              "well_ripple,ff code=0,12.0,mV,schematic\n"
                                              "read_current_ratio,ss,0.86,,schematic\n"))
    lines = {line[0]: line for line in render_results.table([config], values, "test")}
    assert lines["well_ripple"][2:5] == ["31.5 mV", "ss code=0", "missed"]
    assert lines["read_current_ratio"][2:5] == ["0.86", "ss", "met"]
    assert lines["logic_bench"][2:5] == ["not measured", "", "open"]


def test_garbled_value_fails(tmp_path):
    print("a value that is no number")
    with pytest.raises(render_results.ResultsError):
        render_results.read_values(write(tmp_path, HEADER + "well_ripple,ss,twelve,mV,schematic\n"))


def test_missing_columns_fail(tmp_path):
    print("a file without the value column")
    with pytest.raises(render_results.ResultsError):
        render_results.read_values(write(tmp_path, "row,where\nwell_ripple,ss\n"))


def test_readme_without_markers_fails(tmp_path):
    print("a README without the table markers")
    with pytest.raises(render_results.ResultsError):
        render_results.replace_between(write(tmp_path, "# readme\n", "README.md"), "| table |\n")

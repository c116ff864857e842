# Macro with the calibration logic's supply pin on a port of its own
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import macro_cal_supply  # noqa: E402

MACRO = """.subckt gw_macro clk vdd
+ vss
xrow0 a b vdd vss gw_rowdrv
xcal clk rst_n cal_en clamp_rel leaky resolved cal_code0 cal_code1 cal_code2 cal_code3 done cal_fail
+ replica_pre_b replica_enable replica_sample replica_strobe vdd vss gw_cal
xcode_out0 code0 vss vss vdd vdd code_out0 sky130_fd_sc_hd__buf_2
.ends gw_macro
"""


def test_only_the_supply_pin_moves():
    print("gw_cal's vdd goes to the new last port; every other vdd stays")
    text = macro_cal_supply.cal_supply_macro(MACRO)
    assert text.startswith(".subckt gw_macro_cal_supply clk vdd\n+ vss vdd_cal\n")
    assert "+ replica_pre_b replica_enable replica_sample replica_strobe vdd_cal vss gw_cal\n" in text
    assert "xrow0 a b vdd vss gw_rowdrv\n" in text
    assert "xcode_out0 code0 vss vss vdd vdd code_out0 sky130_fd_sc_hd__buf_2\n" in text
    assert text.rstrip().endswith(".ends gw_macro_cal_supply")
    assert text.count("vdd_cal") == 3  # the port, the pin and the note above the instance


def test_supply_pin_on_the_first_line_moves():
    print("an instance on one line")
    one_line = MACRO.replace("cal_fail\n+ replica_pre_b", "cal_fail replica_pre_b")
    text = macro_cal_supply.cal_supply_macro(one_line)
    assert "replica_strobe vdd_cal vss gw_cal\n" in text


def test_bad_macro_fails():
    print("no gw_cal, two of them, a short port list, a supply that is no port, a name in use, no subcircuit")
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace(" gw_cal\n", " gw_other\n"))
    second = "xcal2 " + MACRO.split("xcal ", 1)[1].split("xcode_out0")[0]
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace("xcode_out0", second + "xcode_out0"))
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace("replica_strobe vdd vss", "vdd vss"))
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace("replica_strobe vdd vss", "replica_strobe vdd_inner vss"))
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace("xrow0 a b", "xrow0 vdd_cal b"))
    with pytest.raises(macro_cal_supply.VariantError):
        macro_cal_supply.cal_supply_macro(MACRO.replace(".ends gw_macro", ".ends"))


def test_committed_variant_is_regenerated_unchanged(tmp_path):
    print("regenerate cells/gw_macro_cal_supply.spice")
    out = tmp_path / "gw_macro_cal_supply.spice"
    subprocess.run([sys.executable, "tools/macro_cal_supply.py", "--macro", "cells/gw_macro.spice", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    strip = lambda text: [line for line in text.splitlines() if not line.startswith("* python3 ")]  # noqa: E731
    assert strip(out.read_text()) == strip((ROOT / "cells" / "gw_macro_cal_supply.spice").read_text())


def test_variant_differs_from_the_macro_only_in_the_supply_pin():
    print("the committed variant is gw_macro less its name, with one pin and one port moved")
    macro = (ROOT / "cells" / "gw_macro.spice").read_text().splitlines()
    variant = [line for line in (ROOT / "cells" / "gw_macro_cal_supply.spice").read_text().splitlines()
               if not line.startswith("* ")]
    changed = [line for line in variant if line not in macro]
    assert len(changed) == 4, changed
    assert len([line for line in macro if line not in variant and not line.startswith("* ")]) == 4
    assert any(line.endswith(" vdd_cal") for line in changed)
    assert any(line.endswith(" vdd_cal vss gw_cal") for line in changed)

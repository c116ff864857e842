# Macro with the calibration logic tied at its done state
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import macro_idle  # noqa: E402

MACRO = """.subckt gw_macro clk vdd vss
xrow0 a b vdd vss gw_rowdrv
xcal clk rst_n cal_en clamp_rel leaky resolved cal_code0 cal_code1 cal_code2 cal_code3 done cal_fail
+ replica_pre_b replica_enable replica_sample replica_strobe vdd vss gw_cal
.ends gw_macro
"""


def test_ties_follow_the_code_bits():
    print("code 6 ties bits 1 and 2 high, the flags and controls low")
    text = macro_idle.idle_macro(MACRO, 6)
    assert " gw_cal\n" not in text and "+ replica_pre_b" not in text
    assert "xtie_cal_code1 vss vss vdd vdd cal_code1 tie_cal_code1_low sky130_fd_sc_hd__conb_1" in text
    assert "xtie_cal_code0 vss vss vdd vdd tie_cal_code0_high cal_code0 sky130_fd_sc_hd__conb_1" in text
    assert "xtie_done vss vss vdd vdd tie_done_high done sky130_fd_sc_hd__conb_1" in text
    assert text.startswith(".subckt gw_macro_idle ") and text.rstrip().endswith(".ends gw_macro_idle")
    assert "xrow0 a b vdd vss gw_rowdrv" in text


def test_bad_macro_fails():
    print("no gw_cal, a short port list and a code out of range")
    with pytest.raises(macro_idle.VariantError):
        macro_idle.idle_macro(MACRO.replace(" gw_cal\n", " gw_other\n"), 15)
    with pytest.raises(macro_idle.VariantError):
        macro_idle.idle_macro(MACRO.replace("replica_strobe vdd vss", "vdd vss"), 15)
    with pytest.raises(macro_idle.VariantError):
        macro_idle.done_levels(16)


def test_committed_variant_is_regenerated_unchanged(tmp_path):
    print("regenerate cells/gw_macro_idle.spice")
    out = tmp_path / "gw_macro_idle.spice"
    subprocess.run([sys.executable, "tools/macro_idle.py", "--macro", "cells/gw_macro.spice", "--out", str(out)],
                   cwd=ROOT, check=True, capture_output=True)
    strip = lambda text: [line for line in text.splitlines() if not line.startswith("* python3 ")]  # noqa: E731
    assert strip(out.read_text()) == strip((ROOT / "cells" / "gw_macro_idle.spice").read_text())

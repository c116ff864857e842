# Model computations against known answers
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import leakage  # noqa: E402
import line  # noqa: E402
import search  # noqa: E402
import spice  # noqa: E402
import well  # noqa: E402


# droop of a line
def test_droop_of_known_current():
    print("1 nA on 100 fF for 0.98 us")
    assert line.droop(1e-9, 100e-15, 0.98e-6) == pytest.approx(9.8e-3, rel=1e-9)


def test_restoring_conductance_slows_the_droop():
    print("1 nA on 100 fF restored by 100 pS, one time constant")
    assert line.droop(1e-9, 100e-15, 1e-3, 100e-12) == pytest.approx(10 * (1 - np.exp(-1)), rel=1e-9)


@pytest.mark.parametrize("capacitance", [-100e-15, 0.0, float("nan")])
def test_droop_refuses_a_capacitance_that_is_not_positive(capacitance):
    print(f"capacitance {capacitance}")
    with pytest.raises(line.DroopError):
        line.droop(1e-9, capacitance)


def test_line_current_counts_every_cell_and_the_periphery():
    assert line.line_current(2e-12, 16, 1e-12) == pytest.approx(33e-12)


@pytest.mark.parametrize("model, transistor", [(12.0, 10.0), (8.0, 10.0), (-12.0, -10.0)])
def test_error_is_relative_to_the_transistor(model, transistor):
    print(f"model {model}, transistor {transistor}")
    assert line.error_percent(model, transistor) == pytest.approx(20.0)


def test_error_against_a_zero_transistor_droop_fails():
    with pytest.raises(line.DroopError):
        line.error_percent(1.0, 0.0)


# cell model
KNOWN = leakage.Cell(channel=20e-12, channel_body=9.0, fixed=5e-12, fixed_slope=1e-12, edge=30e-12, edge_body=7.0,
                     edge_slope=20.0, edge_dose=0.1, edge_fixed=0.5e-12)


def test_body_term_grows_with_reverse_bias():
    assert leakage.body_term(0.0) == 0.0
    assert leakage.body_term(-0.6) == pytest.approx(np.sqrt(1.4) - np.sqrt(0.8))
    with pytest.raises(leakage.FitError):
        leakage.body_term(0.6)


def test_fit_recovers_a_known_cell():
    v_well = np.linspace(0, -0.6, 13)
    doses = [0.1, 0.2]
    undosed = KNOWN.undosed(v_well)
    dosed = [KNOWN.hold(v_well, dose) for dose in doses]
    read = 150e-6 * (1 - 0.3 * leakage.body_term(v_well))
    cell = leakage.fit_cell(v_well, undosed, dosed, doses, 4e-12, 80e-12, read)
    print(cell)
    assert leakage.fit_error(cell, v_well, undosed, dosed, doses) < 0.01
    assert cell.channel_body == pytest.approx(9.0, rel=0.05)
    assert cell.edge_slope == pytest.approx(20.0, rel=0.05)
    assert cell.read_body == pytest.approx(0.3, rel=1e-6)
    assert cell.hold(-0.3, 0.2) == pytest.approx(KNOWN.hold(-0.3, 0.2), rel=0.01)


def test_fit_refuses_a_negative_current():
    v_well = np.linspace(0, -0.6, 13)
    undosed = KNOWN.undosed(v_well)
    undosed[4] = -1e-12
    with pytest.raises(leakage.FitError):
        leakage.fit_exponential(v_well, undosed, "undosed")


def test_single_dose_fit_refuses_another_dose():
    v_well = np.linspace(0, -0.6, 13)
    _, _, slope, _ = leakage.fit_edge(v_well, [KNOWN.edge_current(v_well, 0.2)], [0.2])
    assert slope == 0.0
    cell = leakage.Cell(channel=1e-12, channel_body=1.0, fixed=0.0, edge=1e-12, edge_dose=0.2)
    with pytest.raises(leakage.FitError):
        cell.hold(0.0, 0.1)


def test_target_code_is_the_first_code_under_twice_the_undosed_cell():
    # An edge term that falls one decade over the code range puts the crossing where it can be counted.
    cell = leakage.Cell(channel=10e-12, channel_body=0.0, fixed=0.0, edge=40e-12, edge_body=0.0, edge_dose=0.2)
    assert cell.target_code(0.2) == leakage.CODES
    for code in range(leakage.CODES):
        limit = 2 * cell.undosed(0.0)
        edge_at = leakage.well_volts(np.arange(leakage.CODES))
        currents = np.where(edge_at > leakage.well_volts(code) + 1e-9, 3 * limit, 0.5 * limit)
        print(f"replica under the limit from code {code}")
        table = dict(zip(np.round(edge_at, 9), currents))
        shifted = leakage.Cell(**{**cell.__dict__})
        shifted.hold = lambda v, dose, table=table: table[round(float(v), 9)]  # noqa: E731
        assert leakage.Cell.target_code(shifted, 0.2) == code


# calibration search
@pytest.mark.parametrize("passing", range(leakage.CODES + 1))
def test_search_finds_every_passing_code(passing):
    print(f"replica passes from code {passing}")
    code, failed, windows = search.binary_search(lambda trial, code: code < passing)
    assert code == min(passing, leakage.CODES - 1)
    assert failed == (passing == leakage.CODES)
    assert windows == (5 if passing >= leakage.CODES - 1 else 4)
    assert search.done_time(windows, True) <= search.DONE_LIMIT


def test_unresolved_reference_ends_at_code_15_without_cal_fail():
    code, failed, windows = search.binary_search(lambda trial, code: True, resolved=False)
    assert (code, failed, windows) == (15, False, 1)
    assert search.done_time(windows, False) == pytest.approx(2.02e-6)


def test_done_times_follow_the_waits():
    assert search.done_time(4, True) == pytest.approx(6.48e-6)
    assert search.done_time(5, True) == pytest.approx(7.7e-6)


def plain_replica(reference, hold):
    cell = leakage.Cell(channel=hold, channel_body=0.0, fixed=0.0, edge=0.0, edge_dose=0.2, reference=reference)
    return search.Replica(cell=cell, dose=0.2, cells=16, references=12, c_rbl=100e-15, c_rref=100e-15,
                          periphery_rbl=0.0, periphery_rref=0.0, conductance=0.0, noise=0.0, residue=0.0,
                          spread_cell=0.0, spread_reference=0.0, well=WELL)


def test_quiet_reference_leaves_every_seed_unresolved():
    print("12 references of 1 pA droop 0.12 mV, under the trip")
    share, chosen, failed, times, resolved = search.yield_percent(plain_replica(1e-12, 1e-9), 15, range(20))
    assert not resolved.any() and not failed.any()
    assert np.all(chosen == 15) and share == 100.0
    assert np.median(times) == pytest.approx(2.02e-6)


def test_leaky_replica_ends_in_cal_fail_not_unresolved():
    print("12 references of 100 pA droop 11.8 mV, 16 cells of 10 nA droop far more")
    share, chosen, failed, times, resolved = search.yield_percent(plain_replica(100e-12, 10e-9), 7, range(20))
    assert resolved.all() and failed.all()
    assert np.all(chosen == 15) and share == 0.0
    assert np.median(times) == pytest.approx(7.7e-6)


# well
WELL = well.Well(c_well=9.9e-12, c_fly=0.1e-12, c_fly_parasitic=0.0, r_unit=1e15, top_units=36, fixed_units=3,
                 vref=1.2, vdd=1.8)


def test_stroke_shares_the_open_voltage():
    print("0.1 pF into 9.9 pF from 1.8 V against a well at -0.1 V")
    assert WELL.stroke(-0.1) == pytest.approx(0.01 * 1.7)
    assert WELL.stroke(-1.9) == 0.0


def test_settle_step_count_without_divider():
    # Each stroke closes 1% of the gap to -1.8 V, so reaching -0.1 V takes ceil(log(1.7/1.8)/log(0.99)) strokes.
    strokes = int(np.ceil(np.log(1.7 / 1.8) / np.log(0.99)))
    levels = well.WellState(WELL, 0.0).advance(0, 40)
    first = int(np.argmax(levels <= -0.1))
    print(f"{strokes} strokes expected, level below -0.1 V at cycle {first + 1}")
    assert first + 1 == strokes


def test_divider_lifts_the_well():
    lifted = well.Well(**{**WELL.__dict__, "r_unit": 25e3})
    assert lifted.lift(-0.6, 15, 20e-9) == pytest.approx(1.8 / (54 * 25e3) * 20e-9 / 9.9e-12)


@pytest.mark.parametrize("late", [True, False])
def test_settle_time_takes_the_last_exit(late):
    levels = np.full(100, -0.35)
    levels[:10] = 0.0
    levels[60 if late else 20] = -0.25
    expected = (61 if late else 21) * line.CLOCK
    assert well.settle_time(levels, -0.35) == pytest.approx(expected)


def test_settle_time_is_none_when_the_run_ends_outside():
    levels = np.full(10, -0.35)
    levels[-1] = 0.0
    assert well.settle_time(levels, -0.35) is None


# logs, data files and netlists
def test_log_without_the_figure_fails():
    found = spice.figures("c_rbl_farads = 1.7e-13\nc_rref_farads = nan\n")
    assert found == {"c_rbl_farads": 1.7e-13}
    with pytest.raises(spice.SpiceError):
        spice.need(found, "c_rref_farads")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "cells_high.txt"
    path.write_text("0 1e-12 0 2e-12\n-0.05 1e-12 -0.05\n")
    with pytest.raises((spice.SpiceError, ValueError)):
        spice.read_columns(path, 2)
    with pytest.raises(spice.SpiceError):
        spice.read_columns(tmp_path / "missing.txt", 2)


def test_spice_numbers():
    assert spice.value("0.11p") == pytest.approx(0.11e-12)
    assert spice.value("10meg") == pytest.approx(1e7)
    with pytest.raises(spice.SpiceError):
        spice.value("ten")


def test_replica_parts_split_cells_from_the_periphery():
    text = (ROOT / "cells" / "gw_replica.spice").read_text()
    cells, references, periphery = bench.replica_parts(text)
    assert (len(cells), len(references)) == (16, 12)
    assert "gw_bitcell" not in periphery and "gw_refcell" not in periphery and "xpre_rbl" in periphery
    with pytest.raises(bench.BenchError):
        bench.replica_parts(text.replace("gw_refcell", "gw_other"))


def test_state_check_refuses_a_metastable_or_flipped_cell():
    print("held, metastable, flipped and over-driven states at 1.8 V")
    assert bench.states_held([0.0, 1e-6], [1.8, 1.79], 1.8)
    assert not bench.states_held([0.54, 0.0], [0.54, 1.8], 1.8)
    assert not bench.states_held([1.8, 0.0], [0.0, 1.8], 1.8)
    assert not bench.states_held([0.0, 0.0], [2.66, 1.8], 1.8)


def test_bench_without_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_strap_patch_moves_every_replica_supply(tmp_path):
    patch = ROOT / "tests" / "faults" / "replica_strap.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gw_replica.spice").write_text((ROOT / "cells" / "gw_replica.spice").read_text())
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    cells, _, _ = bench.replica_parts((tmp_path / "cells" / "gw_replica.spice").read_text())
    assert all(line.split()[6] == "vdda" for line in cells)

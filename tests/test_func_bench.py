# Function bench stimulus and read-back tests
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import func_readback  # noqa: E402
import macro_stimulus  # noqa: E402


def log_with(levels, vdd=1.8):
    return "\n".join(f"{name} = {vdd * levels.get(name, wanted):.6e}" for name, _, wanted, _ in macro_stimulus.reads()) + "\n"


def test_checkerboard_words():
    print("checkerboard and complement of the first two words")
    assert macro_stimulus.checkerboard(0) == 0xAAAA
    assert macro_stimulus.checkerboard(1) == 0x5555
    assert macro_stimulus.checkerboard(0, inverted=True) == 0x5555


def test_plan_reads_512_bits():
    plan = macro_stimulus.cycles()
    assert sum(operation == "read" for operation, _, _ in plan) == 32
    assert sum(operation == "write" for operation, _, _ in plan) == 32
    assert len(macro_stimulus.reads()) == 512


def test_reads_follow_their_writes():
    print("every read expects the word last written at its address")
    written = {}
    for operation, address, word in macro_stimulus.cycles():
        if operation == "write":
            written[address] = word
        elif operation == "read":
            assert written[address] == word


def test_samples_fall_after_sense_and_before_next():
    plan = macro_stimulus.cycles()
    for name, _, _, sample in macro_stimulus.reads():
        cycle = int(name[2:].split("_")[0])
        fall = macro_stimulus.rise_ns(cycle) + macro_stimulus.PERIOD_NS / 2
        assert plan[cycle][0] == "read"
        assert fall < sample < fall + macro_stimulus.PERIOD_NS


def test_stimulus_changes_pins_at_clock_fall():
    text = macro_stimulus.stimulus()
    ce = next(line for line in text.splitlines() if line.startswith("vce "))
    times = [word for word in ce.split("(")[1].rstrip(")").split()[0::2]]
    assert times[:3] == ["0", "40n", "40.1n"]


def test_all_correct():
    print("a clean log gives 512 bits")
    correct, table = func_readback.judge(log_with({}), 1.8)
    assert correct == 512
    assert len(table) == 33


def test_one_flipped_bit_each_way():
    reads = macro_stimulus.reads()
    one = next(name for name, _, wanted, _ in reads if wanted == 1)
    zero = next(name for name, _, wanted, _ in reads if wanted == 0)
    assert func_readback.judge(log_with({one: 0.0}), 1.8)[0] == 511
    assert func_readback.judge(log_with({zero: 1.0}), 1.8)[0] == 511
    assert func_readback.judge(log_with({one: 0.0, zero: 1.0}), 1.8)[0] == 510


def test_middle_level_is_wrong():
    print("half a supply is neither level")
    name = macro_stimulus.reads()[0][0]
    assert func_readback.judge(log_with({name: 0.5}), 1.8)[0] == 511


def test_supply_scales_the_bands():
    name, _, wanted, _ = next(entry for entry in macro_stimulus.reads() if entry[2] == 1)
    text = log_with({}, vdd=1.62).replace(f"{name} = {1.62:.6e}", f"{name} = {1.5:.6e}")
    assert func_readback.judge(text, 1.62)[0] == 512
    assert func_readback.judge(text, 1.98)[0] == 511


def test_missing_sample_fails():
    text = "\n".join(log_with({}).splitlines()[1:])
    with pytest.raises(func_readback.ReadbackError):
        func_readback.judge(text, 1.8)


def test_garbled_sample_fails():
    name = macro_stimulus.reads()[3][0]
    text = log_with({}) + f"{name} = failed\n"
    with pytest.raises(func_readback.ReadbackError):
        func_readback.judge(text, 1.8)


def test_missing_log_fails(tmp_path):
    assert func_readback.main([str(tmp_path), "1.8"]) == 1


def test_main_prints_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_with({}))
    assert func_readback.main([str(tmp_path), "1.8"]) == 0
    assert "bits_correct = 512" in capsys.readouterr().out


def test_bldiff_states_oppose_the_selected_cell():
    print("row 0 holds 0, rows 1 to 15 hold 1, in every column")
    states = macro_stimulus.cell_states("bldiff")
    assert len(states) == 256
    assert all(states[(column, 0)] == 0 for column in range(16))
    assert all(states[(column, row)] == 1 for column in range(16) for row in range(1, 16))


def test_access_reads_swing_every_bit_both_ways():
    print("ones, zeros and ones are written, then read back in that order")
    plan = macro_stimulus.cycles("access")
    assert plan[2:8] == [("write", 0, 0xFFFF), ("write", 1, 0), ("write", 2, 0xFFFF),
                         ("read", 0, 0xFFFF), ("read", 1, 0), ("read", 2, 0xFFFF)]


def test_every_cell_starts_from_a_set_state():
    print("every macro bench sets all 256 cells by .ic, since the decks start without an operating point")
    for bench in ("func", "access", "standby", "bldiff"):
        text = macro_stimulus.stimulus(bench)
        assert text.count(".ic v(xmacro.xarray.") == 256 + 32
        assert ".ic v(xmacro.xarray.xcol15.blb)={vdd}" in text
        assert ".nodeset" not in text


def test_written_cells_start_opposite_their_first_write():
    print("func starts from the complement of its first checkerboard, so every cell must flip")
    states = macro_stimulus.cell_states("func")
    for column in range(16):
        for row in range(16):
            written = (macro_stimulus.checkerboard(row) >> column) & 1
            assert states[(column, row)] == 1 - written
    print("access starts rows 0 to 2 opposite the words it writes there")
    states = macro_stimulus.cell_states("access")
    assert all(states[(column, 0)] == 0 and states[(column, 1)] == 1 and states[(column, 2)] == 0
               for column in range(16))
    print("standby, which writes nothing, holds a checkerboard")
    states = macro_stimulus.cell_states("standby")
    assert states[(0, 0)] == 0 and states[(0, 1)] == 1 and states[(1, 0)] == 1
    text = macro_stimulus.stimulus("standby")
    assert ".ic v(xmacro.xarray.xcol0.q1)=1.6 v(xmacro.xarray.xcol0.qb1)=0" in text


def test_every_deck_stops_after_its_last_cycle():
    print("each macro deck runs its transient exactly to the stimulus end, from its initial conditions")
    for bench in macro_stimulus.BENCHES:
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        stops = re.findall(r"(?m)^\s*tran\s+\S+\s+([\d.]+)n\s+uic\s*$", deck)
        assert stops == [f"{macro_stimulus.stop_ns(bench):g}"], bench
        last = max((sample for _, _, _, sample in macro_stimulus.reads(bench)), default=0)
        assert macro_stimulus.stop_ns(bench) > last


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        macro_stimulus.cycles("nokit")


def burst_window(deck_text, figure):
    """(from, to) in ns of the avg measures that a supply-current figure of the func deck averages over."""
    windows = set()
    for supply in ("vdd", "vdda", "vref"):
        found = re.search(rf"meas tran i_{figure}_{supply} avg i\(v{supply}\) from=([\d.]+)n to=([\d.]+)n", deck_text)
        assert found, f"func.sp has no {figure} average of i(v{supply})"
        windows.add((float(found.group(1)), float(found.group(2))))
    assert len(windows) == 1, f"the {figure} averages use different windows {windows}"
    return windows.pop()


@pytest.mark.parametrize("figure, operation", [("write", "write"), ("read", "read")])
def test_current_windows_hold_one_burst(figure, operation):
    print(f"the {figure} current averages over 16 {operation} cycles of the complement and nothing else")
    start, stop = burst_window((ROOT / "benches" / "func.sp").read_text(), figure)
    inside = [op for cycle, (op, _, _) in enumerate(macro_stimulus.cycles())
              if start <= macro_stimulus.rise_ns(cycle) < stop]
    assert inside == [operation] * 16
    assert stop - start == 16 * macro_stimulus.PERIOD_NS


def test_current_window_missing_fails():
    print("a deck without the read averages fails")
    with pytest.raises(AssertionError):
        burst_window("meas tran i_write_vdd avg i(vvdd) from=690n to=1010n\n", "read")

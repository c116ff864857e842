# Replica search and target code tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import droop_search  # noqa: E402


def droop_log(cells, undosed, differences, resolved=1):
    lines = [f"cell_undosed_pa = {undosed:.6e}"]
    lines += [f"cell_pa_{code} = {current:.6e}" for code, current in enumerate(cells)]
    lines += [f"diff_mv_code{code} = {value:.6e}" for code, value in differences.items()]
    lines += [f"resolved_code7 = {resolved}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("threshold", range(17))
def test_search_finds_every_threshold(threshold):
    print(f"replica leaky below code {threshold}")
    chosen, failed = droop_search.search(lambda code: code < threshold)
    assert chosen == min(threshold, 15)
    assert failed == (threshold == 16)


def test_search_trials_codes_with_lower_bits_set():
    tried = []
    droop_search.search(lambda code: tried.append(code) or False)
    assert tried == [7, 3, 1, 0]
    tried.clear()
    droop_search.search(lambda code: tried.append(code) or True)
    assert tried == [7, 11, 13, 14, 15]


def test_target_is_smallest_code_under_twice_undosed():
    print("dosed current falls 10% a code from 50 pA; undosed 12 pA")
    cells = [50 * 0.9 ** code for code in range(16)]
    assert droop_search.target_code(cells, 12.0) == 7
    assert droop_search.target_code(cells, 25.0) == 0
    assert droop_search.target_code(cells, 1.0) == 16


def test_target_takes_the_first_passing_code_in_either_order():
    assert droop_search.target_code([30, 10, 30, 10] + [10] * 12, 10.0) == 1
    assert droop_search.target_code([10, 30, 10, 30] + [30] * 12, 10.0) == 0


def test_difference_is_linear_in_well_voltage():
    differences = {0: 2.0, 7: 0.6, 15: -1.0}
    assert droop_search.difference_at(7, differences) == pytest.approx(0.6)
    assert droop_search.difference_at(11, differences) == pytest.approx(-0.2)
    assert droop_search.difference_at(0, differences) == pytest.approx(2.0)


def test_chosen_code_follows_the_sign_of_the_difference():
    print("difference crosses zero between codes 9 and 10")
    cells = [50 * 0.9 ** code for code in range(16)]
    # zero at code 9.5 on the line from +1.9 at code 7 to -2.1 at code 15
    result = droop_search.judge(droop_log(cells, 12.0, {0: 5.0, 7: 1.25, 15: -2.75}))
    assert result["chosen_code"] == 10
    assert result["target_code"] == 7
    assert result["code_error"] == 3
    flipped = droop_search.judge(droop_log(cells, 12.0, {0: -5.0, 7: -1.25, 15: 2.75}))
    assert flipped["chosen_code"] == 0


def test_unresolved_window_holds_code_15_without_failure():
    cells = [50 * 0.9 ** code for code in range(16)]
    result = droop_search.judge(droop_log(cells, 12.0, {0: 5.0, 7: 1.0, 15: 0.5}, resolved=0))
    assert result["chosen_code"] == 15
    assert result["cal_fail"] == 0


def test_missing_or_garbled_figure_fails(tmp_path):
    cells = [50 * 0.9 ** code for code in range(16)]
    text = droop_log(cells, 12.0, {0: 5.0, 7: 1.0, 15: -1.0})
    with pytest.raises(droop_search.SearchError):
        droop_search.judge(text.replace("cell_pa_5 =", "cell_pb_5 ="))
    with pytest.raises(droop_search.SearchError):
        droop_search.judge(text.replace("diff_mv_code7 = 1.000000e+00", "diff_mv_code7 = $&diff_mv_code7"))
    with pytest.raises(droop_search.SearchError):
        droop_search.judge(text.replace("resolved_code7 = 1", "resolved_code7 = 0.5"))
    assert droop_search.main([str(tmp_path / "absent.log")]) == 1
    log = tmp_path / "run.log"
    log.write_text(text)
    assert droop_search.main([str(log)]) == 0

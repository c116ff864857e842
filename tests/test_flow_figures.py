# Figures of the routed gw_cal
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402


def timing_log(corner, setup, hold, idle=2, unannotated=2, partial=0, setup_check="", electrical=""):
    return "\n".join([
        "[INFO RCX-0443] 193 nets finished",
        f"gw_cal sta corner {corner} rc_factor 1.0",
        f"Found {idle} drivers with no load.",
        "Found 176 logic cells.",
        f"Found {unannotated} unannotated drivers.",
        f"Found {partial} partially unannotated drivers.",
        "check_setup begin",
        setup_check,
        "check_setup end",
        "Startpoint: rst_n (input port clocked by clk)",
        "                                        5.4270   slack (MET)",
        "electrical begin",
        electrical,
        "electrical end",
        "Design area 1923 um^2 40% utilization.",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "",
    ])


@pytest.fixture
def route(tmp_path):
    json_path = tmp_path / "5_2_route.json"
    log_path = tmp_path / "5_2_route.log"
    json_path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 63,
                                     "detailedroute__route__drc_errors": 3}))
    log_path.write_text("[INFO DRT-0199]   Number of violations = 63.\n[INFO DRT-0199]   Number of violations = 3.\n")
    return json_path, log_path


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(tmp_path, route, order, capsys):
    print(f"corners in the order {order}")
    logs = {"slow": write(tmp_path, "slow.log", timing_log("slow", "5.4270", "0.2822")),
            "fast": write(tmp_path, "fast.log", timing_log("fast", "6.1000", "-0.0150"))}
    argv = ["--route-json", str(route[0]), "--route-log", str(route[1])]
    for corner in order:
        argv += ["--sta", logs[corner]]
    assert flow_figures.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["route_violations = 3", "setup_slack_ns = 5.4270", "hold_slack_ns = -0.0150"]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_setup_and_hold_worst_at_opposite_corners(tmp_path, route, order):
    print(f"setup worst at fast, hold worst at slow, order {order}")
    logs = {"slow": write(tmp_path, "slow.log", timing_log("slow", "9.0000", "0.1000")),
            "fast": write(tmp_path, "fast.log", timing_log("fast", "4.5000", "0.2000"))}
    violations, setup, hold, _, _ = flow_figures.figures(route[0], route[1], [logs[c] for c in order])
    assert (violations, setup, hold) == (3, 4.5, 0.1)


def test_missing_hold_line_fails(tmp_path, route, capsys):
    print("a timing log without its hold slack")
    broken = timing_log("fast", "6.1000", "0.2000").replace("worst slack min 0.2000\n", "")
    logs = [write(tmp_path, "slow.log", timing_log("slow", "5.0", "0.3")), write(tmp_path, "fast.log", broken)]
    argv = ["--route-json", str(route[0]), "--route-log", str(route[1]), "--sta", logs[0], "--sta", logs[1]]
    assert flow_figures.main(argv) == 1
    assert "_ns =" not in capsys.readouterr().out


def test_infinite_slack_fails(tmp_path, route):
    print("an unconstrained design reports INF")
    logs = [write(tmp_path, "slow.log", timing_log("slow", "INF", "0.3")),
            write(tmp_path, "fast.log", timing_log("fast", "5.0", "0.3"))]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], logs)


def test_one_corner_alone_fails(tmp_path, route):
    print("the fast corner is required")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], [write(tmp_path, "slow.log", timing_log("slow", "5.0", "0.3"))])


def test_same_corner_twice_fails(tmp_path, route):
    print("two logs of one corner")
    logs = [write(tmp_path, "a.log", timing_log("slow", "5.0", "0.3")),
            write(tmp_path, "b.log", timing_log("slow", "5.0", "0.3"))]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], logs)


@pytest.mark.parametrize("change", [{"unannotated": 3}, {"partial": 1}, {"setup_check": "Warning: There is 1 unclocked register/latch pin."}])
def test_unannotated_or_unconstrained_fails(tmp_path, route, change):
    print(f"timing log with {change}")
    logs = [write(tmp_path, "slow.log", timing_log("slow", "5.0", "0.3", **change)),
            write(tmp_path, "fast.log", timing_log("fast", "5.0", "0.3"))]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], logs)


def test_route_log_and_metrics_must_agree(tmp_path, route):
    print("the log's last count differs from the metrics")
    route[1].write_text("[INFO DRT-0199]   Number of violations = 5.\n")
    logs = [write(tmp_path, "slow.log", timing_log("slow", "5.0", "0.3")),
            write(tmp_path, "fast.log", timing_log("fast", "5.0", "0.3"))]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], logs)


def test_missing_route_metrics_fails(tmp_path, route):
    print("metrics without the detailed-route count")
    route[0].write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    logs = [write(tmp_path, "slow.log", timing_log("slow", "5.0", "0.3")),
            write(tmp_path, "fast.log", timing_log("fast", "5.0", "0.3"))]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route[0], route[1], logs)

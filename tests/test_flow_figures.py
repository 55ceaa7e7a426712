import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "scripts/flow_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

ROUTE = CASES / "flow_route.json"
TIMING = CASES / "flow_timing.log"


def timing_log(path, values):
    lines = ["OpenROAD 26Q2"]
    lines += [f"corner {corner} {check}_slack {value}" for (corner, check), value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def route_json(path, **changes):
    metrics = json.loads(ROUTE.read_text())
    metrics.update(changes)
    for key, value in list(metrics.items()):
        if value is None:
            del metrics[key]
    path.write_text(json.dumps(metrics))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# known answers

def test_route_violations_add_router_and_antenna_counts():
    # 3 left by the router and 2 nets over the antenna rule, not the first iteration's 13
    assert flow_figures.read_route_violations(ROUTE) == 5


def test_known_timing_report():
    slacks = flow_figures.read_slacks(TIMING)
    assert slacks == {("slow", "setup"): 78.9948, ("slow", "hold"): 0.5691,
                      ("fast", "setup"): 79.4634, ("fast", "hold"): 0.1198}
    assert flow_figures.worst_slack(slacks, "setup") == (78.9948, "slow")
    assert flow_figures.worst_slack(slacks, "hold") == (0.1198, "fast")


def test_script_prints_the_figures():
    result = run_script(ROUTE, TIMING)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "route_violations = 5" in lines
    assert "setup_slack = 78.9948" in lines
    assert "hold_slack = 0.1198" in lines


def test_negative_slack_keeps_its_sign(tmp_path):
    path = timing_log(tmp_path / "timing.log", {("slow", "setup"): -0.25, ("slow", "hold"): 0.5,
                                                 ("fast", "setup"): 3.0, ("fast", "hold"): -0.03})
    result = run_script(ROUTE, path)
    assert result.returncode == 0, result.stderr
    assert "setup_slack = -0.2500" in result.stdout.splitlines()
    assert "hold_slack = -0.0300" in result.stdout.splitlines()


# the worst in both orders, and setup and hold not swapped

@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_corner_either_order(tmp_path, slow_worse):
    low, high = (0.2, 0.7) if slow_worse else (0.7, 0.2)
    values = {("slow", "setup"): 10 * low, ("fast", "setup"): 10 * high,
              ("slow", "hold"): high, ("fast", "hold"): low}
    slacks = flow_figures.read_slacks(timing_log(tmp_path / "timing.log", values))
    assert flow_figures.worst_slack(slacks, "setup") == (2.0, "slow" if slow_worse else "fast")
    assert flow_figures.worst_slack(slacks, "hold") == (0.2, "fast" if slow_worse else "slow")


def test_line_order_does_not_matter(tmp_path):
    values = {("fast", "hold"): 0.3, ("slow", "hold"): 0.1,
              ("fast", "setup"): 5.0, ("slow", "setup"): 7.0}
    slacks = flow_figures.read_slacks(timing_log(tmp_path / "timing.log", values))
    assert flow_figures.worst_slack(slacks, "hold") == (0.1, "slow")
    assert flow_figures.worst_slack(slacks, "setup") == (5.0, "fast")


# missing or garbled input fails

def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.read_route_violations(tmp_path / "absent.json")
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.read_slacks(tmp_path / "absent.log")
    assert run_script(tmp_path / "absent.json", TIMING).returncode != 0
    assert run_script(ROUTE, tmp_path / "absent.log").returncode != 0


@pytest.mark.parametrize("changes", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__antenna__violating__nets": None},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__antenna__violating__nets": True},
])
def test_garbled_route_metrics_fail(tmp_path, changes):
    path = route_json(tmp_path / "route.json", **changes)
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.read_route_violations(path)
    assert run_script(path, TIMING).returncode != 0


@pytest.mark.parametrize("text", ["", "not json {", "[0, 0]"])
def test_unreadable_route_metrics_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.read_route_violations(path)


@pytest.mark.parametrize("line", [
    None,                                      # the line is missing
    "corner fast hold_slack",                  # no value
    "corner fast hold_slack 0.1198 ns",        # extra word
    "corner fast hold_slack nan",
    "corner fast hold_slack inf",
    "corner fast hold_slack 1.0e+30",          # no path timed
    "corner fast hold_slack 0,1198",
    "corner typ hold_slack 0.1198",            # a corner that the flow does not have
    "corner fast removal_slack 0.1198",
    "corner fast setup_slack 79.4634",         # a second setup line and no hold line
])
def test_garbled_timing_report_fails(tmp_path, line):
    path = tmp_path / "timing.log"
    lines = [l for l in TIMING.read_text().splitlines() if l != "corner fast hold_slack 0.1198"]
    if line is not None:
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(flow_figures.FlowReportError):
        flow_figures.read_slacks(path)
    assert run_script(ROUTE, path).returncode != 0


def test_empty_timing_report_fails(tmp_path):
    path = tmp_path / "timing.log"
    path.write_text("")
    with pytest.raises(flow_figures.FlowReportError, match="no slack"):
        flow_figures.read_slacks(path)

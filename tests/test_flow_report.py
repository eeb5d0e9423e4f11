# ==============================================================================
# test_flow_report.py  known answers for the controller flow figures
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow_report  # noqa: E402

ROUTE_LOG = CASES / "flow_route.log"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"


def text(path):
    return path.read_text()


def with_slacks(report, setup, hold):
    lines = []
    for line in report.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup:.4f}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold:.4f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_route_log_gives_last_count():
    # The log falls from 245 through 90 and 86 to 0 over four passes.
    assert flow_report.route_violations(text(ROUTE_LOG)) == 0


def test_route_log_with_violations_left():
    log = text(ROUTE_LOG).replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.route_violations(log) == 3


def test_corner_reports():
    assert flow_report.corner_slacks(text(SLOW)) == ("ss_100C_1v60", 6.7664, 0.2281)
    assert flow_report.corner_slacks(text(FAST)) == ("ff_n40C_1v95", 10.1305, 0.1585)


def test_known_run():
    result, corners = flow_report.figures(text(ROUTE_LOG), [text(SLOW), text(FAST)])
    assert result == {"route_violations": 0, "setup_slack_ns": 6.7664, "hold_slack_ns": 0.1585}
    assert set(corners) == {"ss_100C_1v60", "ff_n40C_1v95"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_in_both_orders(order):
    slow = with_slacks(text(SLOW), 2.5, -0.03)
    fast = with_slacks(text(FAST), -1.25, 0.40)
    reports = [(slow, fast)[index] for index in order]
    setup, hold, _ = flow_report.worst_slacks(reports)
    assert setup == -1.25
    assert hold == -0.03

    slow = with_slacks(text(SLOW), -1.25, 0.40)
    fast = with_slacks(text(FAST), 2.5, -0.03)
    reports = [(slow, fast)[index] for index in order]
    setup, hold, _ = flow_report.worst_slacks(reports)
    assert setup == -1.25
    assert hold == -0.03


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_route_log_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text(CASES / "flow_route_garbled.log"))


def test_unfinished_route_fails():
    log = text(ROUTE_LOG)
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(log[:log.index("[INFO DRT-0198]")])


def test_garbled_timing_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(text(CASES / "flow_timing_garbled.rpt"))


def test_report_without_hold_fails():
    report = "\n".join(line for line in text(FAST).splitlines() if not line.startswith("worst slack min"))
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(report)


def test_unconstrained_report_fails():
    report = text(SLOW).replace("worst slack max 6.7664", "worst slack max INF")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(report)


def test_one_corner_twice_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks([text(SLOW), text(SLOW)])


def run_main(*paths):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_main_prints_figures():
    result = run_main(ROUTE_LOG, SLOW, FAST)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 6.7664", "hold_slack_ns = 0.1585"]


@pytest.mark.parametrize("paths", [
    (ROUTE_LOG, SLOW, CASES / "flow_missing.rpt"),
    (ROUTE_LOG, SLOW),
    (CASES / "flow_route_garbled.log", SLOW, FAST),
    (ROUTE_LOG, SLOW, CASES / "flow_timing_garbled.rpt"),
])
def test_main_fails_without_figures(paths):
    result = run_main(*paths)
    assert result.returncode != 0
    assert result.stdout == ""

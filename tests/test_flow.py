"""Counter flow reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 66 violations.
[INFO DRT-0199]   Number of violations = 102.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 33 violations.
[INFO DRT-0199]   Number of violations = 33.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 9594 um.
[INFO DRT-0198] Complete detail routing.
"""


def test_slack_known_answer():
    report = "check_setup\nworst slack max 197.7302\nworst slack min -0.0931\n"
    assert flow.worst_slacks(report) == (197.7302, -0.0931)


def test_slack_lines_in_either_order():
    report = "worst slack min 0.36\nworst slack max -1.5\n"
    assert flow.worst_slacks(report) == (-1.5, 0.36)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e30\nworst slack min 0.1\n",
    "worst slack max 1.0 ns\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "worst slack mx 1.0\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report)


def test_worst_over_corners_in_both_orders():
    assert flow.worst_over_corners({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert flow.worst_over_corners({"slow": (2.0, 0.1), "fast": (1.0, 0.3)}) == (1.0, 0.1)
    assert flow.worst_over_corners({"slow": (-0.2, 0.3), "fast": (0.5, -0.05)}) == (-0.2, -0.05)


def test_worst_over_corners_needs_every_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({"slow": (1.0, 0.3)})


def test_violations_of_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=7)) == 7


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.format(last="seven"),
    ROUTE_LOG.format(last="-1"),
    ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_missing_or_garbled_route_log_fails(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)

import importlib.util
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
spec = importlib.util.spec_from_file_location("flow_run", FLOW / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""
VIOLATION = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer Metal2
"""


# ROUTE VIOLATIONS

def test_clean_route_has_no_violation():
    assert flow.route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_violations_are_counted_from_the_report():
    assert flow.route_violations(VIOLATION * 3, ROUTE_LOG.format(last=3)) == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow.FlowError):
        flow.route_violations(VIOLATION, ROUTE_LOG.format(last=0))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", ROUTE_LOG.format(last=2))


def test_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# CORNER FIGURES

TIMING = """Found 4 unannotated drivers.
figure slow unannotated_nets 0
figure slow setup_slack_ns 0.4210
figure slow hold_slack_ns 0.0830
"""


def test_figures_are_read_for_their_corner():
    assert flow.corner_figures(TIMING, "slow") == (0.421, 0.083, 0)


def test_another_corner_is_not_read():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(TIMING, "fast")


@pytest.mark.parametrize("text", [
    "figure slow unannotated_nets 0\nfigure slow setup_slack_ns 0.4210\n",
    "figure slow setup_slack_ns 0.4210\nfigure slow hold_slack_ns 0.1\n",
    "figure slow unannotated_nets 0\nfigure slow setup_slack_ns 0.4210\nfigure slow hold_slack_ns nan-ish\n",
    TIMING + "figure slow hold_slack_ns 0.0100\n",
])
def test_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text, "slow")


def test_negative_slack_and_unannotated_nets_are_kept():
    text = "figure fast unannotated_nets 12\nfigure fast setup_slack_ns 1.2\nfigure fast hold_slack_ns -0.0450\n"
    assert flow.corner_figures(text, "fast") == (1.2, -0.045, 12)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_the_least_of_each_slack_in_either_order(order):
    slacks = {"slow": (0.12, 0.30), "fast": (0.95, -0.02)}
    assert flow.worst({corner: slacks[corner] for corner in order}) == (0.12, -0.02)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# SIZE

def test_design_size_is_read():
    report = '{"finish__design__instance__count": 10081, "finish__design__instance__area": 139524.3, "x": 1}'
    assert flow.design_size(report) == (10081, 139524.3)


@pytest.mark.parametrize("report", ["", "{", '{"finish__design__instance__count": 10081}'])
def test_missing_or_garbled_size_fails(report):
    with pytest.raises(flow.FlowError):
        flow.design_size(report)

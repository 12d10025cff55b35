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
def test_worst_is_the_least_slack_and_the_widest_spread_in_either_order(order):
    figures = {"slow": (0.12, 0.30, 0.41), "fast": (0.95, -0.02, 0.18)}
    assert flow.worst({corner: figures[corner] for corner in order}) == (0.12, -0.02, 0.41)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_widest_spread_is_kept_where_the_slacks_are_best(order):
    figures = {"slow": (0.12, 0.01, 0.20), "fast": (0.95, 0.30, 0.33)}
    assert flow.worst({corner: figures[corner] for corner in order}) == (0.12, 0.01, 0.33)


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


# ALPHA SPREAD

SKEWS = """skew slow alpha[0] 1.1272
skew slow alpha[1] 1.1985
skew slow alpha[2] 0.4172
skew fast alpha[0] 0.6000
"""


def test_spread_is_the_widest_skew_into_any_line():
    assert flow.alpha_spread(SKEWS, "slow") == pytest.approx(1.1985)


@pytest.mark.parametrize("lines", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
@pytest.mark.parametrize("widest", [0, 1, 2])
def test_widest_skew_is_found_on_any_line_in_any_order(lines, widest):
    skews = {line: 0.25 for line in range(3)}
    skews[widest] = 0.50
    text = "".join(f"skew fast alpha[{line}] {skews[line]:.4f}\n" for line in lines)
    assert flow.alpha_spread(text, "fast") == pytest.approx(0.50)


def test_another_corner_is_not_read():
    with pytest.raises(flow.FlowError):
        flow.alpha_spread(SKEWS, "fast")


@pytest.mark.parametrize("text", [
    "",
    "skew slow alpha[0] 1.1272\nskew slow alpha[1] 1.1985\n",
    SKEWS + "skew slow alpha[1] 1.1985\n",
    SKEWS + "skew slow alpha[3] 0.1000\n",
    SKEWS.replace("alpha[2] 0.4172", "alpha[2]"),
    SKEWS.replace("alpha[2] 0.4172", "alpha[2] 0.41x"),
    SKEWS.replace("alpha[2] 0.4172", "alpha[2] nan"),
    SKEWS.replace("alpha[2] 0.4172", "alpha[2] -0.4172"),
    SKEWS.replace("alpha[2]", "pi[2]"),
])
def test_missing_garbled_repeated_or_negative_skew_fails(text):
    with pytest.raises(flow.FlowError):
        flow.alpha_spread(text, "slow")

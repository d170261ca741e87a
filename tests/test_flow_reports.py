import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
REPORT = (CASES / "finish.rpt").read_text()


def swap_paths(report, delay):
    """The same report with the two paths of one report_checks section in the other order."""
    head, rest = report.split(f"finish report_checks -path_delay {delay}\n", 1)
    body, tail = rest.split("\n=====", 1)
    rule, listing = body.split("\n", 1)
    first, second = re.split(r"\n(?=Startpoint: )", listing.strip("\n"))
    return f"{head}finish report_checks -path_delay {delay}\n{rule}\n{second}\n\n{first}\n\n\n=====" + tail


# worst paths


def test_setup_and_hold_worst():
    assert flow.worst(REPORT, "max")[:4] == (16.82, "slow", "dac[5]$_DFFE_NP1P_", "dac[5]")
    assert flow.worst(REPORT, "min")[:4] == (0.10, "fast", "awake[1]$_DFF_PP0_", "cycle[0]$_DFFE_PP0P_")


@pytest.mark.parametrize("delay, slack", [("max", 16.82), ("min", 0.10)])
def test_worst_in_either_order(delay, slack):
    swapped = swap_paths(REPORT, delay)
    assert swapped != REPORT
    assert flow.worst(swapped, delay)[0] == slack


def test_endpoint_kind_on_the_next_line():
    kinds = {path[3]: path[4] for path in flow.paths(flow.section(REPORT, "report_checks -path_delay max"))}
    assert kinds["decisions[6]$_DFFE_NP0P_"] == "recovery check against rising-edge clock clk'"


def test_negative_slack_read_with_its_sign():
    report = REPORT.replace("16.82   slack (MET)", "-16.82   slack (VIOLATED)")
    assert flow.worst(report, "max")[0] == -16.82


def test_unconstrained_paths_not_read():
    assert flow.worst(REPORT, "max")[0] > 0


def test_worst_slack_line_agrees():
    flow.setup_agrees(REPORT, 16.82)
    with pytest.raises(flow.Unread):
        flow.setup_agrees(REPORT, 8.41)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("finish report_checks -path_delay min\n", "finish report_checks\n"),
    lambda text: text.replace("                                  0.10   slack (MET)\n", ""),
    lambda text: text.replace("Corner: fast\n", "Corner: typ\n", 1),
    lambda text: text.replace("Corner: slow\n", "", 1),
    lambda text: text.replace("0.10   slack (MET)", "0.10   slack (VIOLATED)"),
    lambda text: text.replace("12.12   slack (MET)", "12.I2   slack (MET)"),
    lambda text: "",
])
def test_garbled_hold_fails(broken):
    with pytest.raises(flow.Unread):
        flow.worst(broken(REPORT), "min")


def test_missing_worst_slack_fails():
    with pytest.raises(flow.Unread):
        flow.setup_agrees(REPORT.replace("worst slack max 16.82", "worst slack"), 16.82)


def test_both_corners_loaded():
    slow = "read_liberty -corner slow /lib/sg13g2_stdcell_slow_1p08V_125C.lib\n"
    fast = "read_liberty -corner fast /lib/sg13g2_stdcell_fast_1p32V_m40C.lib\n"
    flow.corners_loaded(slow + fast)
    for log in (slow, fast, "read_liberty /lib/sg13g2_stdcell_typ_1p20V_25C.lib\n" + slow + fast.replace("fast", "typ", 1)):
        with pytest.raises(flow.Unread):
            flow.corners_loaded(log)


# routing


def test_last_violation_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 3


def test_route_log_without_count_fails():
    text = (CASES / "route.log").read_text()
    with pytest.raises(flow.Unread):
        flow.route_violations(re.sub(r".*DRT-0199.*\n", "", text))


# rule check


def test_rule_counts():
    assert flow.rule_counts((CASES / "rules.txt").read_text()) == (2, 5)


@pytest.mark.parametrize("text", ["", "no violations\n", "LU.b = 0\nno violations\n", "M1.e = 0\nM2.e = 0\n"])
def test_rule_output_without_counts_fails(text):
    with pytest.raises(flow.Unread):
        flow.rule_counts(text)

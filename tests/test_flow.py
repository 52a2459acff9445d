"""Flow figures from the router log and the slack report"""

import pathlib

import pytest

from flow import figures

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_clean_route_has_no_violations():
    print("route_clean.log")
    assert figures.violations(text("route_clean.log")) == 0


def test_violations_left_after_the_last_iteration():
    # the last router count (3, not 149) and the antenna nets (2, not 4 pins)
    print("route_left.log")
    assert figures.violations(text("route_left.log")) == 5


def test_unfinished_route_fails():
    with pytest.raises(figures.FlowReportError, match="did not complete"):
        figures.violations(text("route_unfinished.log"))


def test_route_without_antenna_check_fails():
    lines = text("route_clean.log").splitlines()
    antenna = [line for line in lines if "ANT-000" in line]
    rest = [line for line in lines if "ANT-000" not in line]
    print("antenna check missing")
    with pytest.raises(figures.FlowReportError, match="antenna"):
        figures.violations("\n".join(rest))
    print("antenna check only ahead of routing")
    with pytest.raises(figures.FlowReportError, match="antenna"):
        figures.violations("\n".join(antenna + rest))


def test_routed_slacks():
    print("slack_routed.rpt")
    assert figures.corner_slacks(text("slack_routed.rpt")) == {"slow": 0.3047, "fast": 0.1135}


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_of_setup_and_hold(reverse):
    # setup is the worse at slow and hold at fast, in either line order
    lines = text("slack_mixed.rpt").splitlines()
    if reverse:
        lines.reverse()
    print("slack_mixed.rpt", "reversed" if reverse else "")
    assert figures.corner_slacks("\n".join(lines)) == {"slow": -0.25, "fast": -0.03}


def test_untimed_corner_fails():
    with pytest.raises(figures.FlowReportError, match="no timed path for min at fast"):
        figures.corner_slacks(text("slack_untimed.rpt"))


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3], "no min slack at fast"),
    (lambda lines: lines + lines[:1], "given twice"),
    (lambda lines: lines[:1] + ["worst slack min slow 0.3O47"] + lines[2:], "unparsed"),
    (lambda lines: lines[:1] + ["worst slack min slow"] + lines[2:], "unparsed"),
    (lambda lines: [], "no max or min slack at slow"),
])
def test_garbled_slack_report_fails(change, message):
    lines = change(text("slack_routed.rpt").splitlines())
    print(f"expect '{message}'")
    with pytest.raises(figures.FlowReportError, match=message):
        figures.corner_slacks("\n".join(lines))


def test_printed_figures(capsys):
    assert figures.main(["figures.py", str(CASES / "route_clean.log"),
                         str(CASES / "slack_routed.rpt")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["violations = 0", "slack_slow_ns = 0.3047", "slack_fast_ns = 0.1135"]


def test_missing_report_fails(tmp_path):
    assert figures.main(["figures.py", str(CASES / "route_clean.log"),
                         str(tmp_path / "worst_slack.rpt")]) == 1

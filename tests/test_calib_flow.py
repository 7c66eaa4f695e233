# ----------------------------------------------------------------------------
# test_calib_flow.py    Violation and slack figures of the logic flow
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "bench" / "calib_flow.py"

spec = importlib.util.spec_from_file_location("calib_flow", SCRIPT)
calib_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calib_flow)


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_clean_route_counts_zero_after_repair():
    assert calib_flow.violations(case("calib_route_clean.log")) == 0


@pytest.mark.parametrize("name", ["calib_route_rising.log", "calib_route_falling.log"])
def test_last_route_and_net_antenna_counts_add(name):
    assert calib_flow.violations(case(name)) == 3 + 2


@pytest.mark.parametrize("text", [case("calib_route_garbled.log"), "", "[INFO DRT-0199]   Number of violations = 0.\n"])
def test_route_log_without_both_counts_fails(text):
    with pytest.raises(calib_flow.FlowError):
        calib_flow.violations(text)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slacks_are_read_by_check():
    text = case("calib_timing_met.log")
    assert calib_flow.slack(text, "setup") == pytest.approx(14.8208)
    assert calib_flow.slack(text, "hold") == pytest.approx(0.3492)


def test_negative_slack_keeps_its_sign():
    text = case("calib_timing_violated.log")
    assert calib_flow.slack(text, "hold") == pytest.approx(-0.0412)
    assert calib_flow.slack(text, "setup") == pytest.approx(2.5)


@pytest.mark.parametrize("name, check", [
    ("calib_timing_garbled.log", "setup"),
    ("calib_timing_garbled.log", "hold"),
    ("calib_timing_unconstrained.log", "setup"),
])
def test_unreadable_or_unconstrained_slack_fails(name, check):
    with pytest.raises(calib_flow.FlowError):
        calib_flow.slack(case(name), check)


def test_repeated_slack_line_fails():
    with pytest.raises(calib_flow.FlowError):
        calib_flow.slack("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n", "setup")

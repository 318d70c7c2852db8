"""Tests of the flow's report readers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_route_log_gives_last_counts():
    counts = flow_run.read_violations((CASES / "flow_route.log").read_text())
    assert counts == {"drc": 2, "antenna_nets": 1, "antenna_pins": 3, "violations": 6}


@pytest.mark.parametrize("case", ["flow_route_no_drc.log", "flow_route_no_antenna.log", "flow_route_garbled.log"])
def test_route_log_without_a_readable_count_fails(case):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_violations((CASES / case).read_text())


def test_empty_route_log_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.read_violations("")


def test_setup_worse_at_slow_and_hold_worse_at_fast():
    worst = flow_run.read_slack((CASES / "flow_slack_setup_worse.txt").read_text())
    assert worst == {("slow", "max"): 0.75, ("slow", "min"): 2.30, ("fast", "max"): 487.90, ("fast", "min"): 0.41}


def test_hold_worse_at_slow_and_negative_setup_at_fast():
    worst = flow_run.read_slack((CASES / "flow_slack_hold_worse.txt").read_text())
    assert worst == {("slow", "max"): 485.39, ("slow", "min"): 0.09, ("fast", "max"): -0.35, ("fast", "min"): 0.16}


@pytest.mark.parametrize("case", ["flow_slack_garbled.txt", "flow_slack_missing_corner.txt", "flow_slack_cut_short.txt"])
def test_garbled_or_short_slack_report_fails(case):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_slack((CASES / case).read_text())


def test_slack_report_with_an_error_fails():
    text = (CASES / "flow_slack_setup_worse.txt").read_text()
    text = text.replace("slack section fast max\n", "slack section fast max\n[ERROR STA-0001] no such corner\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.read_slack(text)


def test_missing_route_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["run.py", "--reports-only", "--work", str(tmp_path)])
    with pytest.raises(flow_run.FlowError, match="5_2_route.log"):
        flow_run.main()

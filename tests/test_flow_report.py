import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

TOOL = ROOT / "tools/flow_report.py"
CASES = ROOT / "tests/cases"


def run(timing, route):
    return subprocess.run([sys.executable, TOOL, CASES / timing, CASES / route], capture_output=True, text=True)


def test_figures_of_a_clean_run():
    done = run("flow_timing_good.rpt", "flow_route_good.log")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["route_violations = 0", "setup_slack_ns = 86.1257", "hold_slack_ns = 0.2033"]


@pytest.mark.parametrize("case, setup, hold", [
    ("flow_timing_fast_negative.rpt", -0.4210, -0.0150),
    ("flow_timing_slow_negative.rpt", -1.2500, -0.0310),
])
def test_the_worst_slack_of_either_corner_wins(case, setup, hold):
    text = (CASES / case).read_text()
    assert flow_report.worst_slacks(text, ["slow", "fast"]) == (setup, hold)


def test_the_last_route_iteration_counts():
    assert flow_report.route_violations((CASES / "flow_route_good.log").read_text()) == 0
    assert flow_report.route_violations((CASES / "flow_route_left.log").read_text()) == 2


def test_a_slack_whose_sign_disagrees_with_its_verdict_fails():
    text = (CASES / "flow_timing_good.rpt").read_text().replace(" 0.2033   slack (MET)", "-0.2033   slack (MET)")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(text, ["slow", "fast"])


@pytest.mark.parametrize("timing, route", [
    ("flow_timing_missing_section.rpt", "flow_route_good.log"),
    ("flow_timing_garbled.rpt", "flow_route_good.log"),
    ("flow_timing_good.rpt", "flow_route_garbled.log"),
    ("flow_timing_good.rpt", "flow_route_unfinished.log"),
    ("flow_timing_good.rpt", "no_such_route.log"),
    ("no_such_timing.rpt", "flow_route_good.log"),
])
def test_a_missing_or_garbled_input_fails(timing, route):
    done = run(timing, route)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "flow_report:" in done.stderr


def test_the_sequencer_report_gives_its_worst_paths():
    # two paths a section: the bound to an output first, then a register to register path
    text = (CASES / "flow_timing_sequencer.rpt").read_text()
    assert flow_report.worst_slacks(text, ["slow", "fast"]) == (88.4234, 0.2051)
    assert flow_report.section_slacks(text)[("slow", "max")] == [88.4234, 975.3709]

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sar_flow", ROOT / "benches" / "sar" / "sar_flow.py")
sar_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_flow)


def case(name):
    return (CASES / name).read_text()


def slack_report(name):
    return sar_flow.section(case(name), "slack")


# Route violations
def test_route_violations_are_the_final_count_not_an_iteration():
    assert sar_flow.route_violations(case("sar_flow_route.json")) == 0
    assert sar_flow.route_violations(case("sar_flow_route_left.json")) == 3


@pytest.mark.parametrize("name", ["sar_flow_route_skipped.json", "sar_flow_route_garbled.json"])
def test_route_metrics_without_a_final_count_fail(name):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations(case(name))


def test_a_route_count_that_is_no_whole_number_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations('{"detailedroute__route__drc_errors": 2.5}')
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations('{"detailedroute__route__drc_errors": -1}')
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations('[0]')


# Slack
def test_worst_slack_is_taken_over_every_path_group():
    assert sar_flow.worst_slacks(slack_report("sar_flow_timing.log")) == {"setup": 29.5, "hold": 0.12}


def test_the_worst_group_wins_in_either_order():
    text = slack_report("sar_flow_timing.log")
    blocks = re.split(r"\n(?=m(?:ax|in)_delay/)", text)
    assert len(blocks) == 5
    assert sar_flow.worst_slacks("\n".join(reversed(blocks))) == {"setup": 29.5, "hold": 0.12}


def test_violated_slack_stays_negative():
    assert sar_flow.worst_slacks(slack_report("sar_flow_timing_violated.log")) == {"setup": -1.25, "hold": -0.04}


def test_setup_and_hold_are_not_swapped():
    text = slack_report("sar_flow_timing_violated.log")
    swapped = text.replace("max_delay/setup", "SETUP").replace("min_delay/hold", "max_delay/setup")
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slacks(swapped.replace("SETUP", "min_delay/hold"))


@pytest.mark.parametrize("wrong, right", [
    ("29.5000 (MET)", "-29.5000 (MET)"),
    ("49.8000   20.3000   29.5000", "20.3000   49.8000   29.5000"),
    ("0.2000    0.3200    0.1200 (MET)", "0.2000    0.3200    0.1200 (VIOLATED)"),
    ("code[4] (output)                        0.2000", "code[4] (output)                        0.2000a"),
])
def test_a_garbled_slack_row_fails(wrong, right):
    text = slack_report("sar_flow_timing.log")
    assert wrong in text
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slacks(text.replace(wrong, right))


def test_a_group_without_its_endpoint_fails():
    text = slack_report("sar_flow_timing.log")
    row = next(line for line in text.splitlines() if line.startswith("code[4] (output)"))
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slacks(text.replace(row, ""))


def test_a_report_without_hold_paths_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slacks(slack_report("sar_flow_timing_no_hold.log"))


def test_an_empty_slack_report_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slacks("")


# Log sections
def test_a_log_cut_off_inside_the_slack_report_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.section(case("sar_flow_timing_cut.log"), "slack")


def test_a_log_without_the_section_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.section("OpenROAD 26Q2\nError: corner_timing.tcl, 1\n", "slack")


def test_check_setup_problems_are_listed():
    assert sar_flow.setup_problems(sar_flow.section(case("sar_flow_timing.log"), "check_setup")) == []
    problems = sar_flow.setup_problems(sar_flow.section(case("sar_flow_timing_unconstrained.log"), "check_setup"))
    assert problems == ["Warning: There are 2 unconstrained endpoints.", "code[3]", "code[4]"]


# Liberty from the flow
def test_each_corner_gets_its_own_liberty():
    text = case("sar_flow_print.txt")
    assert sar_flow.printed_variable(text, "SLOW_LIB_FILES")[0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert sar_flow.printed_variable(text, "FAST_LIB_FILES")[0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_a_corner_without_liberty_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.printed_variable(case("sar_flow_print.txt"), "TYP_LIB_FILES")
    with pytest.raises(sar_flow.FlowError):
        sar_flow.printed_variable("SLOW_LIB_FILES: \n", "SLOW_LIB_FILES")

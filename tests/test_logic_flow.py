"""Report parsing of the logic_flow bench."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)


def timing_log(setup_slow, setup_fast, hold_slow, hold_fast, extra=""):
    return f"""[INFO ORD-0030] Using 2 thread(s).
[INFO RCX-0443] 106 nets finished
final_timing: check_setup = 0
final_timing: setup_slack slow = {setup_slow}
final_timing: hold_slack slow = {hold_slow}
final_timing: setup_slack fast = {setup_fast}
final_timing: hold_slack fast = {hold_fast}
[INFO ANT-0002] Found 0 net violations.
final_timing: antenna_nets = 0
{extra}"""


DRC_REPORT = """violation type: Metal Spacing
	srcs: net:_017_ net:_031_
	bbox = (29.0500, 47.5000) - (29.3700, 47.6300) on Layer met1
violation type: Short
	srcs: net:_017_ net:_022_
	bbox = (15.8000, 47.6900) - (15.9400, 47.8300) on Layer met1
"""


def test_timing_known_answer():
    figures, problems = logic_flow.parse_timing(timing_log("7.0572", "9.8149", "0.9366", "0.2620"))
    assert figures[("setup_slack", "slow")] == pytest.approx(7.0572)
    assert figures[("hold_slack", "fast")] == pytest.approx(0.2620)
    assert figures[("antenna_nets", None)] == 0
    assert problems == []


@pytest.mark.parametrize("slow, fast", [("-0.3000", "1.2000"), ("1.2000", "-0.3000")])
def test_worst_setup_in_both_orders(slow, fast):
    figures, _ = logic_flow.parse_timing(timing_log(slow, fast, "0.5", "0.5"))
    assert logic_flow.worst_slack(figures, "setup_slack") == pytest.approx(-0.3)


@pytest.mark.parametrize("slow, fast", [("0.2620", "0.9366"), ("0.9366", "0.2620")])
def test_worst_hold_in_both_orders(slow, fast):
    figures, _ = logic_flow.parse_timing(timing_log("7.0", "9.0", slow, fast))
    assert logic_flow.worst_slack(figures, "hold_slack") == pytest.approx(0.2620)


def test_missing_corner_fails():
    text = timing_log("7.0", "9.0", "0.5", "0.5").replace("final_timing: hold_slack fast = 0.5\n", "")
    with pytest.raises(logic_flow.FlowError, match="hold_slack at the fast corner"):
        logic_flow.parse_timing(text)


@pytest.mark.parametrize("value", ["INF", "nan", "", "7.0 ns"])
def test_garbled_slack_fails(value):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_timing(timing_log(value, "9.0", "0.5", "0.5"))


def test_repeated_figure_fails():
    text = timing_log("7.0", "9.0", "0.5", "0.5", "final_timing: setup_slack slow = 8.0")
    with pytest.raises(logic_flow.FlowError, match="twice"):
        logic_flow.parse_timing(text)


def test_empty_timing_log_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_timing("")


def test_unmatched_parasitics_are_problems():
    warning = "[WARNING STA-1650] 6_final_slow.spef line 807, net clkbuf_1_1__f_in_bus\\[8\\] not found."
    _, problems = logic_flow.parse_timing(timing_log("7.0", "9.0", "0.5", "0.5", warning))
    assert problems == [warning]


def test_drc_report_counts_violations():
    assert logic_flow.count_drc_report(DRC_REPORT) == 2
    assert logic_flow.count_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.count_drc_report(DRC_REPORT + "Segmentation fault\n")


def test_route_log_gives_last_count():
    log = "[INFO DRT-0199]   Number of violations = 23.\n[INFO DRT-0199]   Number of violations = 5.\n"
    assert logic_flow.last_route_count(log) == 5


def test_route_log_without_count_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.last_route_count("[INFO DRT-0166] Complete pin access.\n")


def test_flow_variables():
    text = "SLOW_LIB_FILES: /kit/slow.lib\nFAST_LIB_FILES: /kit/fast.lib\n"
    values = logic_flow.parse_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    assert values == {"SLOW_LIB_FILES": "/kit/slow.lib", "FAST_LIB_FILES": "/kit/fast.lib"}


@pytest.mark.parametrize("text", ["SLOW_LIB_FILES: /kit/slow.lib\n",
                                  "SLOW_LIB_FILES: /kit/a.lib /kit/b.lib\nFAST_LIB_FILES: /kit/fast.lib\n",
                                  "SLOW_LIB_FILES: \nFAST_LIB_FILES: /kit/fast.lib\n"])
def test_missing_or_several_libraries_fail(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))

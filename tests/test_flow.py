"""Flow bench figure tests."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from amiplan_alarm_flow import FlowError, count_drc, figures_of  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
NETLIST = "".join(f"  sky130_fd_sc_hd__dfstp_1 _{n}_ (\n    .CLK(ack),\n" for n in range(8))
NETLIST += "  sky130_fd_sc_hd__o21ai_0 _8_ (\n    .A1(flag_n),\n"


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def replace(report, name, value):
    lines = [f"flow_report: {name} {value}" if line.startswith(f"flow_report: {name} ") else line
             for line in report.splitlines()]
    return "\n".join(lines) + "\n"


def test_known_answer():
    # Setup is worst at the slow corner and hold at the fast one.
    print("flow test: known report")
    figures, violations, _ = figures_of(text("report_known.log"), 0, NETLIST)
    assert figures["setup_slack_ns"] == pytest.approx(0.0504, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2906, abs=1e-4)
    assert figures["violations"] == 0
    assert violations["rail_mismatches"] == 0 and violations["ack_tree"] == 0
    assert violations["flag_loads"] == 0


def test_worst_corner_in_the_other_order():
    print("flow test: worst slack taken from the other corner")
    report = text("report_known.log")
    report = replace(report, "setup_slack_slow", "0.4")
    report = replace(report, "setup_slack_fast", "-0.12")
    report = replace(report, "hold_slack_slow", "0.07")
    report = replace(report, "hold_slack_fast", "0.9")
    figures, _, _ = figures_of(report, 0, NETLIST)
    assert figures["setup_slack_ns"] == pytest.approx(-0.12)
    assert figures["hold_slack_ns"] == pytest.approx(0.07)


def test_drc_count():
    print("flow test: three routing violations")
    assert count_drc(text("drc_known.rpt")) == 3
    assert count_drc("") == 0


def test_violations_add_up():
    # Two slew violations, one antenna and three routing ones make six.
    print("flow test: violations of several kinds")
    report = replace(text("report_known.log"), "slew_violations", "2")
    report = replace(report, "antenna_violations", "1")
    figures, _, _ = figures_of(report, count_drc(text("drc_known.rpt")), NETLIST)
    assert figures["violations"] == 6


def test_rail_with_other_loads():
    print("flow test: a rail behind a buffer")
    report = replace(text("report_known.log"), "rail_loads d_f", "d_f sky130_fd_sc_hd__buf_1/A")
    _, violations, _ = figures_of(report, 0, NETLIST)
    assert violations["rail_mismatches"] == 1


def test_rail_with_a_second_load():
    print("flow test: a rail that drives a gate besides its flip-flop")
    report = replace(text("report_known.log"), "rail_loads p_t",
                     "p_t sky130_fd_sc_hd__dfstp_1/D sky130_fd_sc_hd__nand2_1/A")
    _, violations, _ = figures_of(report, 0, NETLIST)
    assert violations["rail_mismatches"] == 1


def test_rail_on_the_wrong_pin():
    print("flow test: a rail that reaches its flip-flop's clock")
    report = replace(text("report_known.log"), "rail_loads s_f", "s_f sky130_fd_sc_hd__dfstp_1/CLK")
    _, violations, _ = figures_of(report, 0, NETLIST)
    assert violations["rail_mismatches"] == 1


def test_flag_with_other_loads():
    print("flow test: flag_n buffered onto two pins")
    report = replace(text("report_known.log"), "flag_pins", "2")
    _, violations, _ = figures_of(report, 0, NETLIST)
    assert violations["flag_loads"] == 1


def test_netlist_without_flag_fails():
    print("flow test: a netlist in which flag_n drives nothing")
    with pytest.raises(FlowError, match="flag_n"):
        figures_of(text("report_known.log"), 0, NETLIST.replace("(flag_n)", "(rst_n)"))


def test_clock_tree_on_ack():
    print("flow test: ack reaching one clock buffer")
    report = replace(text("report_known.log"), "ack_clock_pins", "1")
    _, violations, _ = figures_of(report, 0, NETLIST)
    assert violations["ack_tree"] == 1


@pytest.mark.parametrize("name", ["report_garbled.log", "report_missing.log"])
def test_bad_report_fails(name):
    print(f"flow test: {name} must fail")
    with pytest.raises(FlowError):
        figures_of(text(name), 0, NETLIST)


def test_untimed_slack_fails():
    print("flow test: a slack of 1e30 must fail")
    with pytest.raises(FlowError):
        figures_of(replace(text("report_known.log"), "setup_slack_fast", "1e+30"), 0, NETLIST)


def test_duplicate_figure_fails():
    print("flow test: a figure reported twice must fail")
    with pytest.raises(FlowError):
        figures_of(text("report_known.log") + "flow_report: cells 52\n", 0, NETLIST)


def test_missing_tool_fails(tmp_path):
    print("flow test: no make on the path")
    env = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "amiplan_alarm_flow.py"),
                           "--work", "build/flow_test_missing_tool"],
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "make is not installed" in done.stdout
    assert "violations =" not in done.stdout

#!/usr/bin/env python3
"""Place and route the alarm block with the stock OpenROAD flow and print its figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = "build/alarm/amiplan_alarm.v"
WORK = "build/flow"
CELL_LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
CORES = 2
FLOW_TIMEOUT = 550
REPORT_TIMEOUT = 60
SLACK_LIMIT = 1000

CORNERS = ("slow", "fast")
COUNTS = ("slew_violations", "capacitance_violations", "fanout_violations", "antenna_violations",
          "placement_violations", "unrouted_nets", "unnamed_loop_cuts")
RAILS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f")
CAPTURE = "sky130_fd_sc_hd__dfstp_1/D"


class FlowError(Exception):
    """A flow that did not finish, or a report that can't give its figure."""


def number(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{name} is '{text}', not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{name} is {text}")
    return value


def parse_report(text):
    """Return the report's figures, failing on a missing or garbled one."""
    figures, rails = {}, {}
    for line in text.splitlines():
        match = re.match(r"^flow_report: (\S+) (.*)$", line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name == "rail_loads":
            port, *cells = value.split()
            rails[port] = sorted(cells)
        elif name in figures:
            raise FlowError(f"{name} is reported twice")
        else:
            figures[name] = number(value, name)
    wanted = [f"{kind}_slack_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
    wanted += list(COUNTS) + ["ack_clock_pins", "flag_pins", "cells", "cell_area_um2", "die_area_um2"]
    missing = [name for name in wanted if name not in figures]
    for name in wanted[:4]:
        # the timer gives a slack of about 1e30 when it finds no path
        if name in figures and abs(figures[name]) > SLACK_LIMIT:
            raise FlowError(f"{name} is {figures[name]:g} ns, so no path was timed")
    missing += [f"rail_loads {rail}" for rail in RAILS if rail not in rails]
    if missing:
        raise FlowError(f"the report lacks {', '.join(missing)}")
    return figures, rails


def count_drc(text):
    """Return the violations in a detailed-route DRC report."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def rail_mismatches(rails):
    """Count rails that drive anything but the D pin of one capture flip-flop."""
    return sum(1 for rail in RAILS if rails[rail] != [CAPTURE])


def ack_clock_pins(netlist):
    """Count the register clock pins that ack drives in the synthesised netlist."""
    return len(re.findall(r"\.CLK\(ack\)", netlist))


def flag_pins(netlist):
    """Count the cell pins that flag_n drives in the synthesised netlist."""
    return len(re.findall(r"\.\w+\(flag_n\)", netlist))


def figures_of(report, drc, netlist):
    """Combine the report, the DRC count and the netlist into the bench's figures."""
    figures, rails = parse_report(report)
    violations = {name: int(figures[name]) for name in COUNTS}
    violations["routing_drc"] = drc
    violations["rail_mismatches"] = rail_mismatches(rails)
    expected_clock_pins = ack_clock_pins(netlist)
    if expected_clock_pins == 0:
        raise FlowError("ack drives no clock pin in the synthesised netlist")
    violations["ack_tree"] = int(figures["ack_clock_pins"] != expected_clock_pins)
    expected_flag_pins = flag_pins(netlist)
    if expected_flag_pins == 0:
        raise FlowError("flag_n drives no pin in the synthesised netlist")
    violations["flag_loads"] = int(figures["flag_pins"] != expected_flag_pins)
    return {
        "violations": sum(violations.values()),
        "setup_slack_ns": min(figures[f"setup_slack_{corner}"] for corner in CORNERS),
        "hold_slack_ns": min(figures[f"hold_slack_{corner}"] for corner in CORNERS),
    }, violations, figures


def run_step(command, log, timeout, env):
    """Run one tool into a log, echoing the flow's step lines as they come."""
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if re.match(r"^(Running \S+\.tcl|Elapsed time)", line):
                print(f"  flow | {line.rstrip()}", flush=True)
            if time.time() - start > timeout:
                process.kill()
                raise FlowError(f"{os.path.basename(log)} ran past {timeout} s")
        process.wait()
    if process.returncode != 0:
        with open(log) as handle:
            for line in handle.readlines()[-20:]:
                print(f"  flow | {line.rstrip()}")
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help="the synthesised alarm block")
    parser.add_argument("--work", default=WORK, help="the flow's folder, emptied first")
    args = parser.parse_args(argv)

    try:
        # check the tools, the kit and the netlist
        for tool in ("make", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        flow_home, pdk = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
        if not pdk:
            raise FlowError("PDK_ROOT is not set")
        libs = [os.path.join(pdk, CELL_LIBS, name) for name in (SLOW_LIB, FAST_LIB)]
        netlist = os.path.join(ROOT, args.netlist)
        for path in libs + [netlist]:
            if not os.path.isfile(path):
                raise FlowError(f"{path} is missing")
        with open(netlist) as handle:
            netlist_text = handle.read()

        # run the stock flow in an empty folder
        work = os.path.join(ROOT, args.work)
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        env = dict(os.environ, ALARM_ROOT=ROOT, ALARM_NETLIST=netlist)
        print(f"flow: placing and routing {args.netlist} in {args.work}", flush=True)
        run_step(["make", "-f", os.path.join(flow_home, "Makefile"),
                  f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}", f"WORK_HOME={work}",
                  f"NUM_CORES={CORES}", "finish"],
                 os.path.join(work, "flow.log"), FLOW_TIMEOUT, env)

        # time the routed block and count its violations
        results = os.path.join(work, "results", "sky130hd", "amiplan_alarm", "base")
        reports = os.path.join(work, "reports", "sky130hd", "amiplan_alarm", "base")
        drc_report = os.path.join(reports, "5_route_drc.rpt")
        if not os.path.isfile(drc_report):
            raise FlowError("the flow wrote no 5_route_drc.rpt")
        with open(drc_report) as handle:
            drc = count_drc(handle.read())
        print("flow: timing the routed block at the slow and fast corners", flush=True)
        report_log = os.path.join(work, "report.log")
        report_env = dict(env, RESULTS_DIR=results, SLOW_LIB_FILES=libs[0], FAST_LIB_FILES=libs[1])
        run_step(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES),
                  os.path.join(ROOT, "flow", "amiplan_alarm_report.tcl")],
                 report_log, REPORT_TIMEOUT, report_env)
        with open(report_log) as handle:
            figures, violations, details = figures_of(handle.read(), drc, netlist_text)
    except FlowError as problem:
        print(f"flow: bench failed, {problem}", flush=True)
        return 1

    # print the figures
    for name, value in violations.items():
        print(f"{name} = {value}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {details[f'setup_slack_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {details[f'hold_slack_{corner}']:.4f}")
    print(f"cells = {int(details['cells'])}")
    print(f"cell_area_um2 = {details['cell_area_um2']:.2f}")
    print(f"die_area_um2 = {details['die_area_um2']:.2f}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

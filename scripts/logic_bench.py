#!/usr/bin/env python3
"""Run the alarm's logic bench and reset test in Icarus and print their figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "tb/amiplan_alarm_tb.sv"
RESET = "tb/amiplan_alarm_reset_tb.sv"
RTL = "rtl/amiplan_alarm.sv"
NETLIST = "build/alarm/amiplan_alarm.v"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TIMEOUT = 60

CASE = re.compile(r"^case (\S+): (pass|miss\b.*)$")
SAMPLE = re.compile(r"^reset: .*, alarm [01xzXZ]$")


class BenchError(Exception):
    """A bench that did not run, or output that can't give its figure."""


def figure(lines, name):
    """Return the one integer printed as 'name = N'."""
    pattern = re.compile(rf"^{name}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, lines) if match]
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def parse_bench(text):
    """Return the failures of one bench run, checked against its case lines."""
    lines = text.splitlines()
    results = [match.group(2) for match in map(CASE.match, lines) if match]
    if not results:
        raise BenchError("no case lines")
    cases = figure(lines, "cases")
    failures = figure(lines, "failures")
    misses = sum(1 for result in results if result.startswith("miss"))
    if cases != len(results):
        raise BenchError(f"cases = {cases}, but {len(results)} case lines")
    if failures != misses:
        raise BenchError(f"failures = {failures}, but {misses} case lines miss")
    return failures


def parse_reset(text):
    """Return the unknown alarm samples of one reset test."""
    lines = text.splitlines()
    samples = [line for line in lines if SAMPLE.match(line) and not line.endswith("not counted")]
    if not samples:
        raise BenchError("no reset sample lines")
    unknowns = figure(lines, "reset_unknowns")
    counted = sum(1 for line in lines if re.match(r"^reset: .*, alarm [xzXZ]$", line))
    if unknowns != counted:
        raise BenchError(f"reset_unknowns = {unknowns}, but {counted} samples are unknown")
    return unknowns


def run(command, label):
    """Run one tool, failing on a missing tool, a time-out or a non-zero exit."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as timeout:
        raise BenchError(f"{label} did not finish within {TIMEOUT} s") from timeout
    output = done.stdout + done.stderr
    if done.returncode != 0:
        for line in output.splitlines()[-20:]:
            print(f"  {label} | {line}")
        raise BenchError(f"{label} exited with {done.returncode}")
    return done.stdout


def simulate(label, top, sources, work, defines=()):
    """Compile and run one testbench, echoing what it prints."""
    image = os.path.join(work, f"{label.replace(' ', '_')}.vvp")
    print(f"logic: compiling the {label}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-D{define}" for define in defines] + list(sources)
    run(command, f"{label} compile")
    print(f"logic: running the {label}", flush=True)
    output = run(["vvp", "-n", image], label)
    for line in output.splitlines():
        if not line.startswith(("failures", "cases", "reset_unknowns")):
            print(f"  {label} | {line}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model/amiplan_model.sv", help="the array's model")
    parser.add_argument("--netlist", default=NETLIST, help="the synthesised alarm block")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/logic")))
    args = parser.parse_args(argv)

    try:
        # find every source before any run
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set, so the cell models can't be found")
        cells = os.path.join(pdk, CELLS)
        cell_sources = [os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")]
        for path in [BENCH, RESET, RTL, args.model, args.netlist] + cell_sources:
            if not os.path.isfile(os.path.join(ROOT, path)):
                raise BenchError(f"{path} is missing")
        os.makedirs(args.work, exist_ok=True)
        print(f"logic: model {args.model}, netlist {args.netlist}", flush=True)

        # run the bench and the reset test on the RTL and on the netlist
        gates = cell_sources + [args.netlist]
        gate_defines = ("FUNCTIONAL", "UNIT_DELAY=")
        failures = {
            "rtl": parse_bench(simulate("rtl bench", "amiplan_alarm_tb", [BENCH, args.model, RTL], args.work)),
            "netlist": parse_bench(simulate("netlist bench", "amiplan_alarm_tb", [BENCH, args.model] + gates,
                                            args.work, gate_defines)),
        }
        unknowns = {
            "rtl": parse_reset(simulate("rtl reset test", "amiplan_alarm_reset_tb", [RESET, RTL], args.work)),
            "netlist": parse_reset(simulate("netlist reset test", "amiplan_alarm_reset_tb", [RESET] + gates,
                                            args.work, gate_defines)),
        }
    except BenchError as problem:
        print(f"logic: bench failed, {problem}", flush=True)
        return 1

    # print the figures
    for view in ("rtl", "netlist"):
        print(f"{view}_failures = {failures[view]}")
    print(f"failures = {sum(failures.values())}")
    for view in ("rtl", "netlist"):
        print(f"{view}_reset_unknowns = {unknowns[view]}")
    print(f"reset_unknowns = {sum(unknowns.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the charge bench's copy of the array top with the checker's vdd on its own pin.

The copy, amiplan_probe, is cells/amiplan.spice with one change: the checker
instance takes vdd from a new last port, vdd_chk, so that the bench can carry
the checker's supply current through a 0 V source of its own. Every device and
every other net is the array's. The product netlist is not touched.
"""

import argparse
import os
import sys

TOP = "amiplan"
PROBE = "amiplan_probe"
CHECKER = "amiplan_checker"
PIN = "vdd_chk"


class ProbeError(Exception):
    """A top netlist that the probe copy can't be made from."""


def logical_lines(text):
    """Return the netlist's lines with + continuations joined, comments kept."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_netlist(text):
    """Return the probe copy of the array top netlist, or raise ProbeError."""
    out = []
    inside = False
    checkers = 0
    top_ports = None
    for line in logical_lines(text):
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[:2] == [".subckt", TOP]:
            if inside or top_ports is not None:
                raise ProbeError(f"a second .subckt {TOP}")
            top_ports = fields[2:]
            if "vdd" not in top_ports or PIN in top_ports:
                raise ProbeError(f".subckt {TOP} has no vdd port or already has {PIN}")
            inside = True
            out.append(" ".join([".subckt", PROBE] + top_ports + [PIN]))
            continue
        if inside and lower[:1] == [".ends"]:
            inside = False
            out.append(f".ends {PROBE}")
            continue
        if inside and fields and lower[0].startswith("x") and lower[-1] == CHECKER:
            checkers += 1
            # amiplan_checker: s_t s_f d_t d_f p_t p_f req ack flag_n vdd vss
            nodes = fields[1:-1]
            if len(nodes) != 11 or nodes[9] != "vdd":
                raise ProbeError(f"checker instance does not take vdd as its tenth pin: {line}")
            nodes[9] = PIN
            out.append(" ".join([fields[0]] + nodes + [fields[-1]]))
            continue
        out.append(line)
    if top_ports is None:
        raise ProbeError(f"no .subckt {TOP}")
    if inside:
        raise ProbeError(f".subckt {TOP} has no .ends")
    if checkers != 1:
        raise ProbeError(f"{checkers} instances of {CHECKER} in {TOP}, not one")
    header = [f"* {PROBE}: the charge bench's copy of {TOP}, written by scripts/charge_probe.py",
              f"* from cells/{TOP}.spice with the checker's vdd on the last port {PIN}. Do not edit."]
    return "\n".join(header + out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("top", help="the array top netlist, cells/amiplan.spice")
    parser.add_argument("--out", required=True, help="the probe copy to write")
    args = parser.parse_args()
    try:
        with open(args.top) as handle:
            text = probe_netlist(handle.read())
    except (OSError, ProbeError) as error:
        print(f"charge_probe: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

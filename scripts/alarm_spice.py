#!/usr/bin/env python3
"""Write the synthesised alarm block as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

PORTS = ("s_t", "s_f", "d_t", "d_f", "p_t", "p_f", "req", "ack", "rst_n", "flag_n", "alarm")
SUPPLIES = {"VPWR": "vlogic", "VPB": "vlogic", "VGND": "vss", "VNB": "vss"}


def kit_ports(text):
    """Return each kit subcircuit's pin order, read from its .subckt line."""
    ports = {}
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    """Name every bit of the module, ports by their own names."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if bit in ("0", "1", "x", "z"):
                continue
            if bit in names:
                continue
            label = name if len(bits) == 1 else f"{name}[{index}]"
            names[bit] = label
    cleaned = {}
    used = set()
    for bit, label in names.items():
        spice = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\")).strip("_")
        if label.startswith("$") or not spice or spice[0].isdigit():
            spice = f"n{bit}"
        if spice in used and spice not in PORTS:
            spice = f"{spice}_{bit}"
        used.add(spice)
        cleaned[bit] = spice
    return cleaned


def write_netlist(design, kit, out, top="amiplan_alarm"):
    """Write the top module as one subcircuit, mapping cell pins by name."""
    module = design["modules"][top]
    missing = [port for port in PORTS if port not in module["ports"]]
    if missing:
        raise ValueError(f"ports missing from the netlist: {' '.join(missing)}")
    names = net_names(module)
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or names.get(bits[0]) != port:
            raise ValueError(f"port {port} is not a single named net")

    out.write(f"* {top}, written by scripts/alarm_spice.py from the Yosys netlist, do not edit\n")
    out.write(f".subckt {top} {' '.join(PORTS)} vlogic vss\n")
    count = 0
    for name in sorted(module["cells"]):
        cell = module["cells"][name]
        kind = cell["type"]
        if kind not in kit:
            raise ValueError(f"cell {name} is a {kind}, which the kit does not have")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                # leave a spare output open, such as the unused side of a tie cell
                library = design["modules"].get(kind, {}).get("ports", {})
                if library.get(pin, {}).get("direction") != "output":
                    raise ValueError(f"cell {name} ({kind}) leaves input {pin} unconnected")
                pins.append(f"open_{len(pins)}_{count}")
                continue
            bit = bits[0]
            if bit == "0":
                pins.append("vss")
            elif bit == "1":
                pins.append("vlogic")
            else:
                pins.append(names[bit])
        count += 1
        out.write(f"X{count} {' '.join(pins)} {kind}\n")
    if count == 0:
        raise ValueError("the netlist has no cells")
    out.write(f".ends {top}\n")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("kit", help="the kit's cell library in SPICE")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    print(f"alarm_spice: reading {args.json}")
    with open(args.json) as handle:
        design = json.load(handle)
    with open(args.kit) as handle:
        kit = kit_ports(handle.read())
    with open(args.out, "w") as out:
        count = write_netlist(design, kit, out)
    print(f"alarm_spice: {count} cells written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as failure:
        print(f"alarm_spice: failed, {failure}", file=sys.stderr)
        sys.exit(1)

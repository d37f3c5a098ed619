#!/usr/bin/env python3
# Routed DWA netlist to SPICE
"""Write a gate netlist of the DWA as a SPICE subcircuit of sg13g2_stdcell cells."""

import argparse
import re
import sys

PORTS = (["clk", "rst_n"] + [f"thermo{i}" for i in range(7)] + [f"sel{i}" for i in range(7)]
         + [f"dout{i}" for i in range(3)] + ["vdd", "vss"])
BUSES = {"thermo", "sel", "dout"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def net_name(text):
    text = text.replace("\\", "").strip()
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", text)
    if bit and bit.group(1) in BUSES:
        return bit.group(1) + bit.group(2)
    if text in PORTS:
        return text
    return "n_" + re.sub(r"\W", "_", text)


def subckt_pins(path):
    pins = {}
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def instances(path):
    text = open(path).read()
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    for cell, name, body in pattern.findall(text):
        yield cell, name, dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body))


def spef_caps(path):
    """Total capacitance of each net, in farads."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        sys.exit(f"error: {path} has no *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[net_name(names.get(key, key))] = float(value) * scale
    return caps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--spef")
    args = parser.parse_args()

    pins = subckt_pins(args.cells)
    lines = [f".subckt dwa_gates {' '.join(PORTS)}"]
    count = 0
    for cell, name, connections in instances(args.verilog):
        if cell not in pins:
            sys.exit(f"error: {cell} is not in {args.cells}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(net_name(connections[pin]))
            else:
                nodes.append(f"n_open_{count}_{pin}")
        lines.append(f"x{count} {' '.join(nodes)} {cell}")
        count += 1
    if count == 0:
        sys.exit(f"error: no sg13g2 cell in {args.verilog}")

    # wire capacitance of the routed nets
    wires = 0
    if args.spef:
        for index, (net, cap) in enumerate(sorted(spef_caps(args.spef).items())):
            if net not in SUPPLIES.values() and cap > 0:
                lines.append(f"cwire{index} {net} vss {cap:.4e}")
                wires += 1
    lines.append(".ends dwa_gates")

    with open(args.output, "w") as out:
        out.write(f"* DWA netlist written by benches/dwa_netlist.py from {args.verilog}\n")
        out.write("\n".join(lines) + "\n")
    print(f"dwa_netlist: {count} cells, {wires} wire capacitors")


if __name__ == "__main__":
    main()

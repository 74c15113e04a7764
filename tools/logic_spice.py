#!/usr/bin/env python3
"""Write a Yosys-mapped netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

PORTS = ["clk", "rst_n", "pd", "above", "below",
         "code0", "code1", "code2", "done", "cmp_en"]
SUPPLIES = ["VDD", "VSS"]


def read_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def port_bit_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    return names


def net_names(module, ports):
    names = dict(ports)
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(bits) == 1 else f"{clean}_{index}"
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("cells", help="kit standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="cal_fsm")
    parser.add_argument("--name", default="cal_fsm_cells")
    args = parser.parse_args()

    with open(args.json) as handle:
        module = json.load(handle)["modules"][args.top]
    orders = read_pin_orders(args.cells)
    ports = port_bit_names(module)
    names = net_names(module, ports)

    # Check that the ports match the fixed order
    if sorted(ports.values()) != sorted(PORTS):
        sys.exit(f"logic_spice: ports {sorted(ports.values())} differ from {PORTS}")
    if len(set(ports)) != len(ports):
        sys.exit("logic_spice: two ports share one net, insert a buffer")

    lines = []
    counts = {}
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"logic_spice: {kind} is not a kit cell")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                sys.exit(f"logic_spice: pin {pin} of {instance} ({kind}) is not connected")
            bit = bits[0]
            if not isinstance(bit, int):
                sys.exit(f"logic_spice: pin {pin} of {instance} is tied to constant {bit}")
            nodes.append(names.get(bit, f"n{bit}"))
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"x{len(lines)} {' '.join(nodes)} {kind}")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.name}: {args.top} mapped to kit standard cells\n")
        handle.write(f"* Written by tools/logic_spice.py from {args.json}\n")
        for kind in sorted(counts):
            handle.write(f"* {counts[kind]:4d} {kind}\n")
        handle.write(f".subckt {args.name} {' '.join(PORTS + SUPPLIES)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.name}\n")

    flops = sum(n for kind, n in counts.items() if "df" in kind)
    print(f"logic_spice: wrote {args.output}, {len(lines)} cells, {flops} flops")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PLAIN = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def read_pin_orders(path):
    orders = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                orders[current].extend(line[1:].split())
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = fields[1]
                orders[current] = [field for field in fields[2:] if "=" not in field]
    return orders


def plain(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    name = re.sub(r"_+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n_" + name
    return name


def wrap(fields, width=100):
    lines = []
    line = fields[0]
    for field in fields[1:]:
        if len(line) + 1 + len(field) > width:
            lines.append(line)
            line = "+ " + field
        else:
            line += " " + field
    lines.append(line)
    return "\n".join(lines)


def convert(netlist, top, pin_orders):
    module = netlist["modules"][top]
    names = {}
    used = {"VDD", "VSS"}
    ports = []

    # ports, bus bits flattened with bit 0 first
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = plain(port) + (str(index) if len(bits) > 1 else "")
            if isinstance(bit, str):
                raise SystemExit(f"port bit {name} is the constant {bit}")
            if bit in names:
                raise SystemExit(f"port bit {name} shares a net with {names[bit]}")
            names[bit] = name
            used.add(name)
            ports.append(name)

    # internal nets keep their public names where they have one
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = plain(netname) + (f"_{index}" if len(bits) > 1 else "")
            if name in used or not PLAIN.match(name):
                continue
            names[bit] = name
            used.add(name)

    def node(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit not in names:
            name = f"n{bit}"
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)
        return names[bit]

    lines = []
    unconnected = 0
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if not kind.startswith("sky130_fd_sc_hd__"):
            raise SystemExit(f"cell {cell_name} is {kind}, not a kit cell")
        if kind not in pin_orders:
            raise SystemExit(f"no subcircuit for {kind} in the kit netlist")
        instance = plain(cell_name) if not cell_name.startswith("$") else f"cell{index}"
        fields = ["X" + instance]
        for pin in pin_orders[kind]:
            if pin in SUPPLY:
                fields.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                unconnected += 1
                fields.append(f"unconnected{unconnected}")
                continue
            if len(bits) != 1:
                raise SystemExit(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            fields.append(node(bits[0]))
        missing = set(cell["connections"]) - set(pin_orders[kind])
        if missing:
            raise SystemExit(f"pins {sorted(missing)} of {cell_name} are not on the kit subcircuit")
        fields.append(kind)
        lines.append(wrap(fields))

    for name in used:
        if not PLAIN.match(name):
            raise SystemExit(f"node name {name} is not plain")

    text = [wrap([".subckt", top] + ports + ["VDD", "VSS"])]
    text += lines
    text.append(".ends " + top)
    return "\n".join(text) + "\n", len(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="ashkip_ctrl")
    arguments = parser.parse_args()

    with open(arguments.json) as handle:
        netlist = json.load(handle)
    text, count = convert(netlist, arguments.top, read_pin_orders(arguments.kit_spice))
    if count == 0:
        raise SystemExit("the netlist has no cells")
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.top}, sky130_fd_sc_hd cells, written from the Yosys netlist\n")
        handle.write(text)
    print(f"cells = {count}")


if __name__ == "__main__":
    sys.exit(main())

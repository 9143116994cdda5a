#!/usr/bin/env python3

import json
import pathlib
import re
import sys

USAGE = "usage: spice_netlist.py NETLIST.json KIT_CELLS.spice TOP OUT.spice"

# Well and supply pins of the kit's cells
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def kit_ports(path):
    text = pathlib.Path(path).read_text(errors="replace").replace("\n+", " ")
    return {match[1].lower(): match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)}


def net_names(module):
    names = {}
    # Named nets first, so a wire keeps its RTL name where it has one
    for hidden in (0, 1):
        for name, net in module["netnames"].items():
            if net["hide_name"] != hidden:
                continue
            for index, bit in enumerate(net["bits"]):
                label = name if len(net["bits"]) == 1 else f"{name}_{index}"
                names.setdefault(bit, re.sub(r"\W", "_", label).strip("_") if not hidden else f"net{bit}")
    return names


def bit_name(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise SystemExit(f"undriven or unknown bit {bit!r}")
        return CONSTANTS[bit]
    return names[bit]


def convert(design, kit, top):
    module = design["modules"][top]
    names = net_names(module)
    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise SystemExit(f"port {name} is a bus; the subcircuit takes single bits")
        ports.append(names[port["bits"][0]])

    # Each instance takes its pins in the order of the kit's own .subckt line
    lines = [f".subckt {top} VDD VSS {' '.join(ports)}"]
    problems = []
    for count, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        order = kit.get(kind.lower())
        if order is None:
            problems.append(f"{instance}: {kind} is not in the kit's netlist")
            continue
        connections = cell["connections"]
        if kind not in design["modules"]:
            problems.append(f"{instance}: no pin directions for {kind}; read the Liberty before write_json")
            continue
        directions = {pin: port["direction"] for pin, port in design["modules"][kind]["ports"].items()}
        if extra := sorted(set(connections) - set(order)):
            problems.append(f"{instance}: {kind} has no pin {', '.join(extra)}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(bit_name(connections[pin][0], names))
            elif directions.get(pin) != "output":
                problems.append(f"{instance}: input {pin} of {kind} is open")
            else:
                # An unused output, such as the spare side of a tie cell
                nodes.append(f"open{count}_{pin.lower()}")
        lines.append(f"X{count} {' '.join(nodes)} {kind}")
    if problems:
        raise SystemExit("\n".join(problems))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        raise SystemExit(USAGE)
    source, kit_file, top, target = sys.argv[1:]
    design = json.loads(pathlib.Path(source).read_text())
    pathlib.Path(target).write_text(convert(design, kit_ports(kit_file), top))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "sequencer"
SOURCE = "rtl/sequencer.sv"
PORTS = ["clk", "rst_n", "cmp", "rst", "integ", "strobe", "init", "fire"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DIRECTIONS = ("input", "output")


class NetlistError(Exception):
    pass


def kit_default():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit(path):
    # Join continuation lines before reading the .subckt headers
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell SPICE file {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in the cell SPICE file {path}")
    return cells


def read_netlist(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a JSON netlist: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules section")
    module = design["modules"].get(TOP)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {TOP}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {TOP} in {path} has no {key} section")
    return design["modules"]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def name_nets(module):
    # Name port bits after their ports
    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"module {TOP} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    names = {}
    inputs = set()
    outputs = set()
    for port in PORTS:
        entry = ports[port]
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            raise NetlistError(f"port {port} has unknown direction {direction!r}")
        bits = entry.get("bits", [])
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"port {port} must be one wire bit, found {bits}")
        bit = bits[0]
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net, a buffer is needed")
        names[bit] = port
        (inputs if direction == "input" else outputs).add(bit)

    # Name internal bits after public wires where possible
    used = set(names.values()) | {"vdd", "vss"}
    for wire, entry in module["netnames"].items():
        if entry.get("hide_name", 1):
            continue
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
            if not name or name in used:
                name = f"n{bit}"
            names[bit] = name
            used.add(name)
    return names, inputs, outputs


def net_of(names, bit):
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def pin_directions(modules, kind, cell):
    # Take unconnected pins from the library module that Yosys read
    directions = {}
    library = modules.get(kind)
    if isinstance(library, dict) and isinstance(library.get("ports"), dict):
        for pin, entry in library["ports"].items():
            directions[pin] = entry.get("direction")
    directions.update(cell.get("port_directions", {}))
    return directions


def convert(modules, kit):
    module = modules[TOP]
    names, inputs, outputs = name_nets(module)
    drivers = {bit: f"port {names[bit]}" for bit in inputs}
    loads = []
    instances = []

    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which the cell SPICE file does not define")
        instance = f"Xg{number}"
        connections = cell.get("connections", {})
        directions = pin_directions(modules, kind, cell)

        # Check the pins against the kit cell
        for pin in connections:
            if pin not in kit[kind]:
                raise NetlistError(f"pin {pin} of {cell_name} is not a pin of the kit cell {kind}")
            direction = directions.get(pin)
            if direction not in DIRECTIONS:
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) has unknown direction {direction!r}")

        # Connect the pins in the kit order
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin) == "output":
                    nodes.append(f"{instance}_{pin}_open")
                    continue
                raise NetlistError(f"input {pin} of {cell_name} ({kind}) is missing")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} has {len(bits)} bits, expected one")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of {cell_name} is tied to constant {bit!r}, map constants with hilomap")
            if directions[pin] == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net_of(names, bit)} is driven by {drivers[bit]} and by {cell_name}")
                drivers[bit] = f"{cell_name} pin {pin}"
            else:
                loads.append((bit, cell_name, pin))
            nodes.append(net_of(names, bit))
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    # Check that every load and every output is driven
    for bit, cell_name, pin in loads:
        if bit not in drivers:
            raise NetlistError(f"input {pin} of {cell_name} is on net {net_of(names, bit)}, which nothing drives")
    for bit in sorted(outputs):
        if bit not in drivers:
            raise NetlistError(f"output port {names[bit]} is not driven")
    return instances


def write_spice(path, instances):
    lines = [
        f"* {TOP} gate netlist on sky130_fd_sc_hd",
        f"* Generated by scripts/gates_to_spice.py from {SOURCE}. Do not edit, rebuild it instead.",
        "",
        f".subckt {TOP} vdd vss {' '.join(PORTS)}",
        *instances,
        f".ends {TOP}",
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines))
    partial.replace(path)


def main():
    parser = argparse.ArgumentParser(description="Write the Yosys gate netlist of the sequencer as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--kit", default=kit_default(), help="cell SPICE file of sky130_fd_sc_hd")
    arguments = parser.parse_args()

    try:
        if arguments.kit is None:
            raise NetlistError("PDK_ROOT is not set and no --kit was given")
        print(f"gates_to_spice: reading {arguments.kit}")
        kit = read_kit(arguments.kit)
        print(f"gates_to_spice: reading {arguments.netlist}")
        modules = read_netlist(arguments.netlist)
        instances = convert(modules, kit)
        write_spice(arguments.spice, instances)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    print(f"gates_to_spice: wrote {len(instances)} cells to {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_to_spice.py
# Yosys JSON netlist to sky130_fd_sc_hd SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

SCRIPT_NAME = "synth/netlist_to_spice.py"
CELL_PREFIX = "sky130_fd_sc_hd__"

SUPPLY_NETS = {
    "VPWR": "vdd",
    "VPB":  "vdd",
    "VGND": "vss",
    "VNB":  "vss",
}

RULE = "* " + "-" * 76


def fail(message):
    sys.exit(f"netlist_to_spice: {message}")


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ----------------------------------------------------------------------------
# Kit port orders
# ----------------------------------------------------------------------------

def read_kit_ports(path):
    ports = {}
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            ports[match.group(1)] = match.group(2).split()
    if not ports:
        fail(f"no .subckt lines found in {path}")
    return ports


# ----------------------------------------------------------------------------
# Netlist loading
# ----------------------------------------------------------------------------

def single_bit(bits, where):
    if len(bits) != 1:
        fail(f"{where} is {len(bits)} bits wide, only scalar nets are supported")
    bit = bits[0]
    if isinstance(bit, str):
        fail(f"{where} is tied to constant '{bit}', tie cells are not supported")
    return bit


def load_module(path, top):
    design = json.loads(Path(path).read_text())
    module = design.get("modules", {}).get(top)
    if module is None:
        fail(f"module {top} not found in {path}")

    ports = []
    port_bits = set()
    for name, port in module["ports"].items():
        bit = single_bit(port["bits"], f"port {name}")
        if bit in port_bits:
            fail(f"port {name} shares its net with another port")
        port_bits.add(bit)
        ports.append((name, port["direction"], bit))

    cells = []
    for name, cell in module["cells"].items():
        if not cell["type"].startswith(CELL_PREFIX):
            fail(f"cell {name} has unmapped type {cell['type']}")
        directions = cell.get("port_directions")
        if not directions:
            fail(f"cell {name} has no port directions, read the Liberty before write_json")
        pins = {pin: single_bit(bits, f"pin {name}.{pin}")
                for pin, bits in cell["connections"].items()}
        cells.append({
            "yosys_name": name,
            "type":       cell["type"],
            "inputs":     {p: b for p, b in pins.items() if directions[p] == "input"},
            "outputs":    {p: b for p, b in pins.items() if directions[p] == "output"},
        })
    return ports, cells


# ----------------------------------------------------------------------------
# Stable ordering and naming
# ----------------------------------------------------------------------------

def order_cells(ports, cells):
    """Name nets and order cells from the inputs forward, independent of Yosys names."""
    net_names = {bit: name for name, _direction, bit in ports}
    input_bits = {bit for _name, direction, bit in ports if direction == "input"}

    drivers = {}
    for cell in cells:
        for bit in cell["outputs"].values():
            if bit in drivers or bit in input_bits:
                fail(f"net {bit} has more than one driver")
            drivers[bit] = cell

    ordered = []
    placed = set()
    ready_bits = set(input_bits)
    remaining = list(cells)
    internal_count = 0
    while remaining:
        ready = [c for c in remaining
                 if all(b in ready_bits or b not in drivers for b in c["inputs"].values())]
        if not ready:
            fail("combinational loop in mapped netlist")
        for cell in ready:
            for bit in cell["inputs"].values():
                if bit not in ready_bits and bit not in drivers:
                    fail(f"net {bit} at {cell['yosys_name']} has no driver")

        # Port drivers first by port name, then internal cells by type and inputs
        def sort_key(cell):
            outputs = sorted(net_names[b] for b in cell["outputs"].values() if b in net_names)
            inputs = sorted((pin, net_names[b]) for pin, b in cell["inputs"].items())
            return (not outputs, outputs, cell["type"], inputs, cell["yosys_name"])

        for cell in sorted(ready, key=sort_key):
            for pin in sorted(cell["outputs"]):
                bit = cell["outputs"][pin]
                if bit not in net_names:
                    internal_count += 1
                    net_names[bit] = f"net{internal_count}"
                ready_bits.add(bit)
            ordered.append(cell)
            placed.add(id(cell))
        remaining = [c for c in remaining if id(c) not in placed]

    for name, direction, bit in ports:
        if direction == "output" and bit not in drivers:
            fail(f"output {name} has no driver")
    return ordered, net_names


# ----------------------------------------------------------------------------
# SPICE output
# ----------------------------------------------------------------------------

def instance_nodes(cell, kit_ports, net_names):
    cell_type = cell["type"]
    order = kit_ports.get(cell_type)
    if order is None:
        fail(f"cell {cell_type} is not in the kit SPICE library")

    pins = {**cell["inputs"], **cell["outputs"]}
    nodes = []
    for pin in order:
        if pin in pins:
            nodes.append(net_names[pins[pin]])
        elif pin in SUPPLY_NETS:
            nodes.append(SUPPLY_NETS[pin])
        else:
            fail(f"cell {cell_type} pin {pin} is neither a signal nor a standard supply")

    extra = set(pins) - set(order)
    if extra:
        fail(f"cell {cell_type} pins {sorted(extra)} are missing from the kit SPICE")
    return nodes


def write_spice(path, top, ports, ordered, net_names, kit_ports):
    rows = []
    for index, cell in enumerate(ordered, start=1):
        rows.append((f"X{index}", instance_nodes(cell, kit_ports, net_names), cell["type"]))

    name_width = max(len(row[0]) for row in rows)
    node_width = max(len(node) for row in rows for node in row[1])

    port_list = " ".join([name for name, _direction, _bit in ports] + ["vdd", "vss"])
    lines = [
        f"* Generated by {SCRIPT_NAME} via synth/build_decoder.sh. Do not edit by hand.",
        RULE,
        f"* {top}.spice",
        "* Band decoder, sky130_fd_sc_hd gate netlist",
        RULE,
        "",
        f".subckt {top} {port_list}",
    ]
    for name, nodes, cell_type in rows:
        columns = [name.ljust(name_width)] + [node.ljust(node_width) for node in nodes]
        lines.append(" ".join(columns + [cell_type]))
    lines += [f".ends {top}", ""]

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Convert a Yosys JSON netlist to SPICE.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="decoder")
    parser.add_argument("--kit-spice", default=str(default_kit_spice()))
    args = parser.parse_args()

    kit_ports = read_kit_ports(args.kit_spice)
    ports, cells = load_module(args.netlist, args.top)
    if not cells:
        fail(f"module {args.top} contains no cells")
    ordered, net_names = order_cells(ports, cells)
    write_spice(args.output, args.top, ports, ordered, net_names, kit_ports)


if __name__ == "__main__":
    main()

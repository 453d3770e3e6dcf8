#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice_to_verilog.py  standard-cell SPICE subcircuit to Verilog with supplies
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK"}


def fail(message):
    sys.exit(f"spice_to_verilog: {message}")


def subcircuits(text):
    """Every .subckt as name -> (ports, instance lines), continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit-spice", default=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--top", default="decoder")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    for path in (args.kit_spice, args.netlist):
        if not Path(path).is_file():
            fail(f"missing {path}")
    kit = {name: ports for name, (ports, _) in subcircuits(Path(args.kit_spice).read_text()).items()}
    design = subcircuits(Path(args.netlist).read_text())
    if args.top not in design:
        fail(f"no subcircuit {args.top} in {args.netlist}")
    ports, instances = design[args.top]

    # Instances by kit pin name
    body = []
    driven = set()
    supplies = set()
    for fields in instances:
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        if not name.lower().startswith("x"):
            fail(f"{name} is not a subcircuit instance")
        if cell not in kit:
            fail(f"{name}: {cell} is not a kit cell")
        if len(nodes) != len(kit[cell]):
            fail(f"{name}: {len(nodes)} nodes for the {len(kit[cell])} pins of {cell}")
        pins = list(zip(kit[cell], nodes))
        for pin, node in pins:
            if pin in SUPPLY_PINS:
                supplies.add(node)
            elif pin in OUTPUT_PINS:
                driven.add(node)
        connections = ",\n".join(f"        .{pin}({node})" for pin, node in pins)
        body.append(f"    {cell} {name} (\n{connections}\n    );")
    if not body:
        fail(f"{args.top} has no instances")

    # Port directions from what drives each net
    declarations = []
    for port in ports:
        if port in driven:
            declarations.append(f"    output wire {port}")
        else:
            declarations.append(f"    input  wire {port}")
    internal = sorted({node for fields in instances for node in fields[1:-1]} - set(ports))
    wires = [f"    wire {node};" for node in internal if re.fullmatch(r"[A-Za-z_]\w*", node)]
    if len(wires) != len(internal):
        fail("an internal net name is not a Verilog identifier")
    if not supplies <= set(ports):
        fail("a supply net is not a port")

    text = [f"// Written by tb/spice_to_verilog.py from {args.netlist}",
            f"module {args.top} (",
            ",\n".join(declarations),
            ");",
            *wires,
            *body,
            "endmodule",
            ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())

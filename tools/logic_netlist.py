#!/usr/bin/env python3
"""Transistor-level SPICE subcircuit of the DWA logic from the flow's gate netlist."""

import argparse
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"

# physical-only cells: no logic, kept out of the transistor netlist
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|fakediode)")
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO"}

# Routed nets of this block are 10 to 60 um of met1 and met2, so 2 fF stands in for each
# internal net's wire (the routed block's extraction gives 0.6 to 6 fF, median about 2 fF).
WIRE_FF = 2.0

PORTS = (["clk", "reset_n"] + [f"level{k}" for k in range(7)] + [f"units{k}" for k in range(7)]
         + [f"code{k}" for k in range(7)])


class NetlistError(Exception):
    pass


def kit_pin_orders(spice_text):
    """Pin order and transistor count of every kit cell."""
    cells = {}
    name = None
    lines = spice_text.splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            cells[name]["transistors"] += 1
    return cells


def flat_name(net):
    """level[3] -> level3, escaped identifiers lose their backslash."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\[(\d+)\]$", r"\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def parse_verilog(text, top):
    """Instances (cell, name, {pin: net}) and aliases of one flat module."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    body = match.group(1)
    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        head = statement.split()[0]
        if head in ("input", "output", "wire", "inout") or statement.startswith("("):
            continue
        if head == "assign":
            left, _, right = statement[len("assign"):].partition("=")
            aliases.append((flat_name(left), flat_name(right)))
            continue
        cell_match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement)
        if not cell_match:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
        cell, name, pins_text = cell_match.groups()
        if not cell.startswith(PREFIX):
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        connection = r"\.\w+\s*\([^()]*\)"
        if not re.fullmatch(rf"\s*({connection}\s*(,\s*{connection}\s*)*)?", pins_text):
            raise NetlistError(f"{name}: unparsed pin list")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins_text):
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} given twice")
            if not net:
                if pin in OUTPUT_PINS:
                    continue
                raise NetlistError(f"{name}: pin {pin} left open")
            if re.fullmatch(r"1'b[01]", net):
                raise NetlistError(f"{name}: pin {pin} tied to a constant, expected a tie cell")
            pins[pin] = flat_name(net)
        instances.append((cell, flat_name(name), pins))
    return instances, aliases


def build(verilog_text, kit_cells, top="modulator_logic", source="the flow's netlist"):
    instances, aliases = parse_verilog(verilog_text, top)

    # port aliases: the port keeps its name
    rename = {}
    for left, right in aliases:
        if left in PORTS and right not in PORTS:
            rename[right] = left
        elif right in PORTS and left not in PORTS:
            rename[left] = right
        else:
            raise NetlistError(f"assign {left} = {right} joins two ports")

    lines = []
    used = {}
    nets = set()
    for cell, name, pins in instances:
        if PHYSICAL.match(cell):
            continue
        if cell not in kit_cells:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        nodes = []
        for pin in kit_cells[cell]["pins"]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                net = rename.get(pins[pin], pins[pin])
                nodes.append(net)
                nets.add(net)
            elif pin in OUTPUT_PINS:
                nodes.append(f"{name}_{pin.lower()}_unused")
            else:
                raise NetlistError(f"{name}: kit pin {pin} of {cell} is not connected")
        extra = set(pins) - set(kit_cells[cell]["pins"])
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} not in the kit's {cell}")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1

    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise NetlistError(f"ports not connected to any cell: {missing}")
    if not lines:
        raise NetlistError("no kit cells in the netlist")

    internal = sorted(nets - set(PORTS))
    transistors = sum(kit_cells[cell]["transistors"] * count for cell, count in used.items())
    summary = ", ".join(f"{cell[len(PREFIX):]} {count}" for cell, count in sorted(used.items()))

    out = [f"* Generated by tools/logic_netlist.py from {source}; do not edit",
           f"* kit cells: {summary}",
           f"* {sum(used.values())} cells, {transistors} transistors",
           f".subckt {top} {' '.join(PORTS)} vdd vss",
           *lines,
           "",
           f"* estimated wire loads, {WIRE_FF:g} fF on each internal net"]
    out += [f"Cw{index} {net} vss {WIRE_FF:g}f" for index, net in enumerate(internal, 1)]
    out.append(f".ends {top}")
    return "\n".join(out) + "\n", used, transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="flat gate netlist from the flow")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--source", default=None, help="what the first line names as the source")
    parser.add_argument("--kit-spice", type=Path, default=None)
    args = parser.parse_args(argv)

    kit_spice = args.kit_spice
    if kit_spice is None:
        import os
        if "PDK_ROOT" not in os.environ:
            print("PDK_ROOT is not set", file=sys.stderr)
            return 1
        kit_spice = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        kit_cells = kit_pin_orders(kit_spice.read_text())
        text, used, transistors = build(args.verilog.read_text(), kit_cells,
                                        source=args.source or args.verilog.name)
    except (OSError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"cells = {sum(used.values())}")
    print(f"transistors = {transistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

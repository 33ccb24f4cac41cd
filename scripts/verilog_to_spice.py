#!/usr/bin/env python3
"""Write a mapped Yosys netlist (write_json) as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

GENERATOR = "scripts/verilog_to_spice.py"


class ConversionError(Exception):
    pass


def read_cell_ports(spice_path):
    """Port order and transistor count of every .subckt in a cell library netlist."""
    try:
        text = Path(spice_path).read_text()
    except OSError as error:
        raise ConversionError(f"cannot read cell netlist {spice_path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ConversionError(f"{spice_path}: .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            cells[current] = {"ports": ports, "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and re.search(r"\bsg13_\w*(nmos|pmos)\b", line, re.I):
            cells[current]["transistors"] += 1

    if not cells:
        raise ConversionError(f"{spice_path}: no .subckt found")
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def convert(netlist_path, cells_path, top=None, supplies=None):
    supplies = supplies or {"VDD": "VDDC", "VSS": "VSS"}
    library = read_cell_ports(cells_path)

    try:
        design = json.loads(Path(netlist_path).read_text())
        modules = design["modules"]
    except OSError as error:
        raise ConversionError(f"cannot read netlist {netlist_path}: {error.strerror}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ConversionError(f"{netlist_path}: not a Yosys JSON netlist ({error})")

    if top is None:
        tops = [name for name, module in modules.items() if "top" in module.get("attributes", {})]
        if len(tops) != 1:
            raise ConversionError(f"{netlist_path}: cannot tell the top module, pass --top")
        top = tops[0]
    if top not in modules:
        raise ConversionError(f"{netlist_path}: no module {top}")
    module = modules[top]

    # Net names, ports first
    names = {}
    taken = set(supplies.values())
    port_nodes = []
    for port, info in module.get("ports", {}).items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            node = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if not isinstance(bit, int):
                raise ConversionError(f"port {port} is tied to constant '{bit}'")
            if bit in names:
                raise ConversionError(
                    f"ports {names[bit]} and {node} share one net, buffer one of them in synthesis")
            if node in taken:
                raise ConversionError(f"port {node} clashes with a supply or another port")
            names[bit] = node
            taken.add(node)
            port_nodes.append(node)

    for netname, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if node in taken:
                node = f"{node}_{bit}"
            names[bit] = node
            taken.add(node)

    def node_of(bit, where):
        if not isinstance(bit, int):
            raise ConversionError(f"{where} is tied to constant '{bit}', map constants to tie cells")
        if bit not in names:
            node = f"n{bit}"
            while node in taken:
                node += "_"
            names[bit] = node
            taken.add(node)
        return names[bit]

    # Instances
    instance_lines = []
    transistors = 0
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell["type"]
        instance = f"X{spice_name(cell_name)}" if not cell.get("hide_name") else f"Xcell{number}"
        if kind not in library:
            raise ConversionError(f"cell {cell_name} has type {kind}, which is not in {cells_path}")
        kit_ports = library[kind]["ports"]
        connections = cell.get("connections", {})
        directions = dict(modules.get(kind, {}).get("ports", {}))
        directions = {port: info.get("direction") for port, info in directions.items()}
        directions.update(cell.get("port_directions", {}))

        for port in connections:
            if port not in kit_ports:
                raise ConversionError(f"cell {cell_name} ({kind}) has port {port}, which its .subckt lacks")

        nodes = []
        for port in kit_ports:
            if port in supplies:
                nodes.append(supplies[port])
            elif port in connections:
                bits = connections[port]
                if len(bits) != 1:
                    raise ConversionError(f"cell {cell_name} port {port} is {len(bits)} bits wide")
                nodes.append(node_of(bits[0], f"cell {cell_name} port {port}"))
            elif directions.get(port) == "output":
                node = f"{instance}_{port}_open"
                taken.add(node)
                nodes.append(node)
            else:
                raise ConversionError(f"cell {cell_name} ({kind}) leaves port {port} unconnected")

        instance_lines.append(f"{instance} {' '.join(nodes)} {kind}")
        transistors += library[kind]["transistors"]

    header = [
        f"* Generated by {GENERATOR} from {netlist_path}, do not edit",
        f"* Port order from {cells_path}, which this file does not include",
        f"* {len(instance_lines)} cells, {transistors} transistors",
        f".subckt {top} {' '.join(port_nodes + list(dict.fromkeys(supplies.values())))}",
    ]
    return "\n".join(header + instance_lines + [f".ends {top}", ""]), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist of the mapped design")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE, for port order")
    parser.add_argument("--top", help="top module (default: the one Yosys marked top)")
    parser.add_argument("--supply", action="append", default=[], metavar="PIN=NET",
                        help="cell supply pin to subcircuit net (default VDD=VDDC and VSS=VSS)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    supplies = {}
    for item in args.supply or ["VDD=VDDC", "VSS=VSS"]:
        pin, _, net = item.partition("=")
        if not pin or not net:
            parser.error(f"--supply takes PIN=NET, not {item}")
        supplies[pin] = net

    try:
        text, transistors = convert(args.netlist, args.cells, args.top, supplies)
    except ConversionError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"verilog_to_spice: wrote {args.output} ({transistors} transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

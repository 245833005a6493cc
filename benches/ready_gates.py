"""SPICE subcircuit of the READY logic from its gate-level Verilog, on the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.DOTALL | re.MULTILINE)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
CONSTANT = {"1'h0": "VSS", "1'b0": "VSS", "1'h1": "VDD", "1'b1": "VDD"}
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def cell_ports(library_text):
    """Port order of every subcircuit of the cell library."""
    return {name: ports.split() for name, ports in SUBCKT.findall(library_text)}


def spice_net(name):
    name = name.strip()
    if name in CONSTANT:
        return CONSTANT[name]
    if not re.fullmatch(r"\\?[\w$.]+(\s*\[\d+\])?", name):
        raise NetlistError(f"net {name!r} cannot be written as a SPICE node")
    return re.sub(r"\s*\[(\d+)\]", r"_\1", name.lstrip("\\"))


def convert(verilog, library_text, name, ports):
    """Lines of a subcircuit NAME with PORTS (supplies first) for the gate-level module in VERILOG."""
    body = re.sub(r"//.*", "", verilog)
    body = re.sub(r"/\*.*?\*/", "", body, flags=re.DOTALL)
    library = cell_ports(library_text)

    # Nets joined by assign statements take the name of the one that is a port.
    alias = {}
    for left, right in ASSIGN.findall(body):
        left, right = spice_net(left), spice_net(right)
        keep, drop = (left, right) if left in ports or right in SUPPLIES else (right, left)
        alias[drop] = keep

    def resolve(net):
        seen = set()
        while net in alias and net not in seen:
            seen.add(net)
            net = alias[net]
        return net

    instances = INSTANCE.findall(body)
    if not instances:
        raise NetlistError("no standard-cell instance in the netlist")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for cell, instance, connections in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} is not in the cell library")
        pins = {pin: resolve(spice_net(net)) for pin, net in PIN.findall(connections)}
        nodes = []
        for port in library[cell]:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in pins:
                nodes.append(pins.pop(port))
            else:
                raise NetlistError(f"{instance} ({cell}) leaves pin {port} unconnected")
        if pins:
            raise NetlistError(f"{instance} ({cell}) has pins that the cell lacks: {', '.join(sorted(pins))}")
        lines.append(f"x{spice_net(instance).lstrip('_')} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("library", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--name", default="quorx_ready_gates")
    parser.add_argument("--ports", default="VDD VSS en clk ready")
    settings = parser.parse_args()
    try:
        lines = convert(settings.verilog.read_text(), settings.library.read_text(), settings.name, settings.ports.split())
    except (OSError, NetlistError) as error:
        print(f"ready_gates: {error}", file=sys.stderr)
        return 1
    settings.output.write_text("* Written by benches/ready_gates.py from the synthesised READY logic\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

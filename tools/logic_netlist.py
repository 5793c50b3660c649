#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def plain(name):
    """A net's name without escapes, which the CDL and the SPEF writers place differently."""
    return name.replace("\\", "")


def node(name):
    """An ngspice node name for a netlist name: escapes dropped, brackets and symbols to '_'."""
    return re.sub(r"[^A-Za-z0-9_]", "_", plain(name))


# KIT CELLS
def read_cell_pins(text, source="cells"):
    pins = {}
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise NetlistError(f"{source}: no .subckt")
    return pins


# FLOW NETLIST
def read_cdl(text, source="netlist"):
    """The top subcircuit's name and ports, and its instances as (name, nets, master)."""
    top, ports, instances = None, None, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if top is not None:
                raise NetlistError(f"{source}: more than one .subckt")
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            top, ports = words[1], [plain(word) for word in words[2:]]
        elif keyword == ".ends":
            if top is None:
                raise NetlistError(f"{source}: .ends before .subckt")
        elif keyword.startswith("x"):
            if top is None:
                raise NetlistError(f"{source}: instance {words[0]} outside the subcircuit")
            if len(words) < 3:
                raise NetlistError(f"{source}: instance {words[0]} has no nets")
            instances.append((words[0], [plain(word) for word in words[1:-1]], words[-1]))
        elif not keyword.startswith("."):
            raise NetlistError(f"{source}: unexpected line '{line}'")
    if top is None:
        raise NetlistError(f"{source}: no .subckt")
    if not instances:
        raise NetlistError(f"{source}: no instance")
    return top, ports, instances


# WIRE CAPACITANCE
def read_spef_capacitance(text, source="spef"):
    """Total wire capacitance of every net in farads, by net name."""
    units = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}
    scale = None
    names = {}
    totals = {}
    in_map = False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        if re.fullmatch(r"\*\d+", keyword):
            if in_map:
                if len(words) != 2:
                    raise NetlistError(f"{source}: unreadable name map line '{raw.strip()}'")
                names[keyword] = words[1]
            continue
        if keyword.startswith("*"):
            in_map = keyword == "*NAME_MAP"
        if keyword == "*C_UNIT":
            if len(words) != 3 or not NUMBER.match(words[1]) or words[2].upper() not in units:
                raise NetlistError(f"{source}: unreadable '{raw.strip()}'")
            scale = float(words[1]) * units[words[2].upper()]
        elif keyword == "*D_NET":
            if len(words) != 3 or not NUMBER.match(words[2]):
                raise NetlistError(f"{source}: unreadable '{raw.strip()}'")
            if scale is None:
                raise NetlistError(f"{source}: *D_NET before *C_UNIT")
            name = words[1]
            if name.startswith("*"):
                if name not in names:
                    raise NetlistError(f"{source}: net {name} is not in the name map")
                name = names[name]
            name = plain(name)
            if name in totals:
                raise NetlistError(f"{source}: net {name} appears twice")
            totals[name] = float(words[2]) * scale
    if not totals:
        raise NetlistError(f"{source}: no *D_NET")
    return totals


# SPICE
def write_subcircuit(name, order, top_ports, instances, cell_pins, capacitance, header, cells_path):
    supplies = {"VDD": "vdd", "VSS": "vss"}
    signal_ports = [port for port in top_ports if port not in supplies]
    if sorted(order) != sorted(signal_ports):
        raise NetlistError(f"the ports given ({' '.join(order)}) are not the netlist's "
                           f"({' '.join(signal_ports)})")

    def spice_node(net):
        return supplies.get(net, node(net))

    netlist_nets = set(top_ports) | {net for _, nets, _ in instances for net in nets}
    seen = {}
    for net in netlist_nets | set(capacitance):
        converted = spice_node(net)
        if seen.setdefault(converted, net) != net:
            raise NetlistError(f"nets {seen[converted]} and {net} both become {converted}")

    lines = [f"* {header}", f'.include "{cells_path}"', "", f".subckt {name} {' '.join(node(port) for port in order)} vdd vss"]
    for instance, nets, master in instances:
        if master not in cell_pins:
            raise NetlistError(f"instance {instance}: {master} is not a kit cell")
        if len(nets) != len(cell_pins[master]):
            raise NetlistError(f"instance {instance}: {len(nets)} nets for the {len(cell_pins[master])} "
                               f"pins of {master}")
        lines.append(f"x{node(instance[1:])} {' '.join(spice_node(net) for net in nets)} {master}")

    unknown = sorted(set(capacitance) - netlist_nets)
    if unknown:
        raise NetlistError(f"wire capacitance for nets not in the netlist: {' '.join(unknown[:5])}")
    lines.append("")
    lines.append("* ROUTED WIRES")
    for index, net in enumerate(sorted(capacitance)):
        if net in supplies:
            continue
        lines.append(f"cw{index} {spice_node(net)} vss {capacitance[net]:.4e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the routed logic as an ngspice subcircuit of kit cells.")
    parser.add_argument("--cdl", required=True, help="the flow's CDL netlist")
    parser.add_argument("--spef", required=True, help="the flow's parasitics")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--name", required=True, help="name of the subcircuit written")
    parser.add_argument("--ports", required=True, help="signal ports in the order wanted, space-separated")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        texts = {}
        for key in ("cdl", "spef", "cells"):
            path = Path(getattr(args, key))
            try:
                texts[key] = path.read_text()
            except OSError as error:
                raise NetlistError(f"{path}: {error.strerror}") from None
        cell_pins = read_cell_pins(texts["cells"], args.cells)
        top, top_ports, instances = read_cdl(texts["cdl"], args.cdl)
        capacitance = read_spef_capacitance(texts["spef"], args.spef)
        header = (f"{args.name}: {top} as routed, written by tools/logic_netlist.py from "
                  f"{Path(args.cdl).name} and {Path(args.spef).name}; do not edit")
        text = write_subcircuit(args.name, args.ports.split(), top_ports, instances, cell_pins,
                                capacitance, header, Path(args.cells).resolve())
    except NetlistError as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    wire = sum(value for net, value in capacitance.items() if net not in ("VDD", "VSS"))
    print(f"logic_netlist: wrote {out}: {len(instances)} cells, {wire * 1e12:.3f} pF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())

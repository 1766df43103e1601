#!/usr/bin/env python3
"""Write the routed sequencer (the flow's final Verilog and SPEF) as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PORT_ORDER = [
    "CLK", "PD", "CORES1", "CORES0", "BIASEN", "PRE", "CEN3", "CEN2", "CEN1", "CEN0",
    "RE3", "RE2", "RE1", "RE0", "BEN", "READY",
]
POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# Cell outputs that the flow may leave unconnected (a tie cell's other side, a spare output)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


class NetlistError(Exception):
    pass


# Kit cells

def read_cell_pins(kit_text):
    """Pin order of every kit cell, from its .subckt line (continuation lines included)."""
    pins = {}
    lines = kit_text.splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        fields = line.split()[1:]
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            fields += lines[follow][1:].split()
            follow += 1
        pins[fields[0]] = [field for field in fields[1:] if "=" not in field]
    return pins


def read_cell_body(kit_text, kind):
    """The kit's own subcircuit text for one cell."""
    match = re.search(rf"^\.subckt {re.escape(kind)} .*?^\.ends", kit_text, re.M | re.S | re.I)
    if match is None:
        raise NetlistError(f"cell {kind} has no subcircuit in the kit's SPICE")
    return match.group(0)


def has_devices(body):
    return any(line.strip() and not line.strip().startswith(("*", "+", "."))
               for line in body.splitlines()[1:])


# Structural Verilog

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def plain_name(name):
    """A Verilog identifier as the flow's tools name the net: \\step[0] and step[0] are one name."""
    return name[1:] if name.startswith("\\") else name


def parse_verilog(text, top):
    """(ports {name: [bit names]}, instances [(kind, name, {pin: net or None})]) of one module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if module is None:
        raise NetlistError(f"module {top} is not in the Verilog")
    statements = module.group(1).split(";")[1:]

    ports = {}
    instances = []
    declaration = re.compile(r"^(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
    instance = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
    connection = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
    for statement in statements:
        statement = statement.strip()
        if not statement:
            continue
        match = declaration.match(statement)
        if match:
            kind, _, msb, lsb, names = match.groups()
            if kind == "wire":
                continue
            for name in names.replace(",", " ").split():
                name = plain_name(name)
                if msb is None:
                    ports[name] = [name]
                else:
                    step = 1 if int(lsb) >= int(msb) else -1
                    ports[name] = [f"{name}[{bit}]" for bit in range(int(msb), int(lsb) + step, step)]
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"the netlist has an assignment, which this writer does not take: {statement!r}")
        match = instance.match(statement)
        if match is None:
            raise NetlistError(f"unreadable statement in the Verilog: {statement[:80]!r}")
        kind, name, body = match.groups()
        pins = {}
        for pin, net in connection.findall(body):
            if re.fullmatch(r"\d*'[bBhHdD]\w+|\d+", net):
                raise NetlistError(f"pin {pin} of {plain_name(name)} is tied to the constant {net}")
            if net and not re.fullmatch(rf"{IDENTIFIER}(\s*\[\d+\])?", net):
                raise NetlistError(f"pin {pin} of {plain_name(name)} has an unreadable net {net!r}")
            pins[plain_name(pin)] = plain_name(re.sub(r"\s+", "", net)) if net else None
        leftover = connection.sub("", body).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"unreadable connections of {plain_name(name)}: {leftover[:80]!r}")
        instances.append((kind, plain_name(name), pins))
    return ports, instances


# Parasitics

def parse_spef(text):
    """{net name: total capacitance in farads} of the SPEF's *D_NET lines."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if unit is None or unit.group(2).upper() not in SPEF_UNITS:
        raise NetlistError("the SPEF has no readable *C_UNIT")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2:
                names[fields[0]] = fields[1]
            elif fields:
                raise NetlistError(f"unreadable name map line {line!r}")
    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        fields = line.split()
        if len(fields) != 3:
            raise NetlistError(f"unreadable SPEF line {line!r}")
        name = names.get(fields[1], fields[1])
        if name.startswith("*"):
            raise NetlistError(f"SPEF net {name} is not in the name map")
        try:
            value = float(fields[2]) * scale
        except ValueError:
            raise NetlistError(f"unreadable capacitance in {line!r}") from None
        if value < 0:
            raise NetlistError(f"negative capacitance in {line!r}")
        caps[name.replace("\\", "")] = value
    if not caps:
        raise NetlistError("the SPEF has no *D_NET")
    return caps


# SPICE

def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() else f"n{name}"


def port_names(ports):
    """{Verilog bit name: SPICE port}: cores[1] -> CORES1, clk -> CLK."""
    names = {}
    for name, bits in ports.items():
        for bit in bits:
            index = re.fullmatch(r".*\[(\d+)\]", bit)
            names[bit] = name.upper() + (index.group(1) if index and len(bits) > 1 else "")
    return names


def convert(verilog_text, spef_text, kit_text, top="ciera_seq", source="the flow"):
    ports, instances = parse_verilog(verilog_text, top)
    caps = parse_spef(spef_text)
    cell_pins = read_cell_pins(kit_text)

    node_of = port_names(ports)
    if sorted(node_of.values()) != sorted(PORT_ORDER):
        raise NetlistError(f"ports {sorted(node_of.values())} differ from the macro's {sorted(PORT_ORDER)}")

    # Terminals of every net, to find the nets that must carry wiring
    terminals = Counter(node_of.keys())
    bodies = {}
    dropped = Counter()
    kept = []
    for kind, name, pins in instances:
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} ({name}) is not a kit standard cell")
        if kind not in bodies:
            bodies[kind] = read_cell_body(kit_text, kind)
        signal_pins = [pin for pin in cell_pins[kind] if pin not in POWER_PINS]
        unknown = set(pins) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{name} ({kind}) has no pin {sorted(unknown)[0]}")
        if not has_devices(bodies[kind]):
            if any(pins.get(pin) for pin in signal_pins):
                raise NetlistError(f"{name} ({kind}) has no devices but a signal connection")
            dropped[kind] += 1
            continue
        for pin in signal_pins:
            net = pins.get(pin)
            if net is None and pin not in OUTPUT_PINS:
                raise NetlistError(f"input {pin} of {name} ({kind}) is unconnected")
            if net is not None:
                terminals[net] += 1
        kept.append((kind, name, pins))

    used = set(node_of.values()) | set(POWER_PINS.values())
    for net in sorted(terminals):
        if net in node_of:
            continue
        node = spice_name(net)
        if node in used or node.upper() in used:
            raise NetlistError(f"net {net} and another net share the SPICE name {node}")
        used.add(node)
        node_of[net] = node

    lines = []
    for kind, name, pins in kept:
        instance = spice_name(name)
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin) is None:
                nodes.append(f"{instance}_{pin}_open")
            else:
                nodes.append(node_of[pins[pin]])
        lines.append(f"X{instance} {' '.join(nodes)} {kind}")

    # Wiring
    unknown = sorted(set(caps) - set(terminals))
    if unknown:
        raise NetlistError(f"SPEF net {unknown[0]} is not in the netlist")
    bare = sorted(net for net, count in terminals.items() if count > 1 and net not in caps)
    if bare:
        raise NetlistError(f"net {bare[0]} joins {terminals[bare[0]]} terminals but has no extracted capacitance")
    wires = [f"Cw_{node_of[net]} {node_of[net]} VGND {caps[net]:.6g}"
             for net in sorted(caps, key=lambda net: node_of[net]) if caps[net] > 0]

    kinds = sorted({kind for kind, _, _ in kept})
    header = [
        f"* Generated by syn/netlist_to_spice.py from {source}, do not edit",
        f"* {len(kept)} cells; left out without devices: "
        + (", ".join(f"{count} {kind}" for kind, count in sorted(dropped.items())) or "none"),
        f".subckt {top} {' '.join(PORT_ORDER)} VPWR VGND",
    ]
    wiring = ["", "* wiring: each net's extracted capacitance, ground and coupling, as one capacitor to VGND"]
    kit = ["", "* kit standard cells used above, copied from the kit at build time"]
    return "\n".join(header + lines + wiring + wires + [f".ends {top}"] + kit
                     + [bodies[kind] for kind in kinds] + [""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's final netlist with every instance")
    parser.add_argument("spef", help="the flow's extracted parasitics of that netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="ciera_seq")
    arguments = parser.parse_args()

    try:
        text = convert(Path(arguments.verilog).read_text(), Path(arguments.spef).read_text(),
                       Path(arguments.kit_spice).read_text(), arguments.top,
                       "the OpenROAD flow's routed netlist and OpenRCX parasitics (flow/run_flow.sh)")
    except (NetlistError, OSError) as error:
        sys.exit(f"netlist_to_spice: {error}")
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()

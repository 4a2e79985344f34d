#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of sky130_fd_sc_hd instances."""

import argparse
import os
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
PIN = r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^(),]*?)\s*\)"
PIN_LIST = re.compile(rf"\s*{PIN}(?:\s*,\s*{PIN})*\s*\Z")


class NetlistError(Exception):
    pass


def kit_pin_orders(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}") from None

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].startswith(CELL_PREFIX):
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"no {CELL_PREFIX}* subcircuits in {path}")
    return orders


def identifier(text, what):
    if not IDENTIFIER.match(text):
        raise NetlistError(f"{what} {text!r} is not a plain identifier")
    return text


def parse_instance(statement):
    match = re.match(r"([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\Z", statement, re.S)
    if not match:
        raise NetlistError(f"cannot parse {statement!r}")
    cell, name, body = match.groups()

    if not PIN_LIST.match(body):
        raise NetlistError(f"instance {name}: cannot parse the connections {' '.join(body.split())!r}")
    pins = {}
    for pin, net in re.findall(PIN, body):
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        if not net:
            raise NetlistError(f"instance {name}: pin {pin} left open")
        pins[pin] = identifier(net, f"instance {name}: net")
    return cell, name, pins


def parse_verilog(text):
    """Return the module name, its ports in order and its instances."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", " ", text, flags=re.S)
    if rest.strip():
        raise NetlistError(f"text outside the module: {rest.strip()[:60]!r}")

    body = modules[0].strip()
    if not body.endswith(";"):
        raise NetlistError("module body does not end with a semicolon")
    statements = [statement.strip() for statement in body[:-1].split(";")]

    header = re.match(r"([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\Z", statements[0], re.S)
    if not header:
        raise NetlistError(f"cannot parse the module header {statements[0]!r}")
    module = header.group(1)
    ports = [identifier(port.strip(), "port") for port in header.group(2).split(",")]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"module {module}: a port is listed twice")

    directions = {}
    wires = set()
    instances = []
    for statement in statements[1:]:
        if not statement:
            raise NetlistError("empty statement")
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            names = statement[len(keyword):].strip()
            if "[" in names:
                raise NetlistError(f"buses are not supported: {statement!r}")
            for net in names.split(","):
                net = identifier(net.strip(), f"{keyword} name")
                if keyword == "wire":
                    wires.add(net)
                elif net in directions:
                    raise NetlistError(f"{net} declared twice")
                else:
                    directions[net] = keyword
        elif keyword in ("assign", "reg", "always", "initial", "parameter", "localparam", "supply0", "supply1"):
            raise NetlistError(f"{keyword} statements are not supported: {statement!r}")
        else:
            instances.append(parse_instance(statement))

    if set(directions) != set(ports):
        raise NetlistError(f"module {module}: port list and port declarations differ")
    undeclared = sorted({net for _, _, pins in instances for net in pins.values()} - wires - set(ports))
    if undeclared:
        raise NetlistError(f"undeclared nets: {', '.join(undeclared)}")
    return module, ports, instances


def to_spice(verilog_text, orders):
    module, ports, instances = parse_verilog(verilog_text)
    if not instances:
        raise NetlistError(f"module {module} has no cell instances")

    # ngspice folds case, so names that differ only in case would be merged
    nets = set(ports) | {net for _, _, pins in instances for net in pins.values()}
    folded = {net.lower() for net in nets}
    if len(folded) != len(nets):
        raise NetlistError("two net names differ only in case")
    if {"vdd", "vss"} & folded:
        raise NetlistError("vdd and vss are the supplies and cannot be signal nets")
    if len({name.lower() for _, name, _ in instances}) != len(instances):
        raise NetlistError("two instance names are equal or differ only in case")

    lines = [
        f"* Generated by logic/to_spice.py from rtl/{module}.sv. Do not edit.",
        f".subckt {module} vdd vss {' '.join(ports)}",
    ]
    used = set()
    for cell, name, pins in instances:
        if cell not in orders:
            raise NetlistError(f"instance {name}: unknown cell {cell}")
        order = orders[cell]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(extra)}")
        nets = []
        for pin in order:
            if pin in pins and pin in SUPPLY_PINS:
                raise NetlistError(f"instance {name}: supply pin {pin} is connected in the Verilog")
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nets.append(pins[pin])
                used.add(pins[pin])
            else:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is missing")
        lines.append(f"X{name} {' '.join(nets)} {cell}")

    # An output must reach a cell pin to be driven at all.
    floating = [port for port in ports if port not in used]
    if floating:
        raise NetlistError(f"ports not connected to any cell: {', '.join(floating)}")

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog written by Yosys")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--library", help="kit SPICE netlist of sky130_fd_sc_hd "
                        "(default: under $PDK_ROOT/sky130A)")
    arguments = parser.parse_args()

    try:
        library = arguments.library
        if library is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and --library was not given")
            library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                                   "spice", "sky130_fd_sc_hd.spice")
        try:
            with open(arguments.verilog) as handle:
                verilog_text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {arguments.verilog}: {error}") from None
        spice = to_spice(verilog_text, kit_pin_orders(library))
    except NetlistError as error:
        # A stale netlist must not outlive a failed run.
        if os.path.exists(arguments.output):
            os.remove(arguments.output)
        print(f"to_spice.py: {arguments.verilog}: {error}", file=sys.stderr)
        return 1

    partial = arguments.output + ".partial"
    with open(partial, "w") as handle:
        handle.write(spice)
    os.replace(partial, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

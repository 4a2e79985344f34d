#!/usr/bin/env python3
"""Wire resistance of the drawn RF cells, by hand: gain and noise figure with Magic's
resistive extraction beside the capacitance-only figures, and the resistance of each
RF path of lna_core from its resistor network."""

import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from gpslna.tables import MeasurementError, spice_number

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
CONFIG = "signoff/gps_l1_lna.toml"
FOLDER = "build/rc"
RESISTIVE = ("lna_core", "esd_rf")
BENCHES = ("gain", "noise")
ROWS = {"gain": "gain", "nf": "nf"}
POINTS = (("tt", {"temp": 27, "vdd": 1.8}), ("ff_hot", {"temp": -20, "vdd": 1.62}))
AIMS = {"gain": 0.3, "nf": 0.2}


# Scratch configuration

def resistive_config(text, cells):
    """Copy of a models configuration whose [[cell]] entries named in cells carry parasitics = "rc"."""
    blocks = re.split(r"(?m)^(?=\[)", text)
    found = []
    for index, block in enumerate(blocks):
        if not block.startswith("[[cell]]"):
            continue
        name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', block)
        if not name or name.group(1) not in cells:
            continue
        if re.search(r"(?m)^parasitics\s*=", block):
            raise MeasurementError(f"{name.group(1)} already sets parasitics")
        if not re.search(r"(?m)^layout\s*=", block):
            continue
        blocks[index] = block[:name.end()] + '\nparasitics = "rc"' + block[name.end():]
        found.append(name.group(1))
    if "lna_core" not in found:
        raise MeasurementError("the configuration has no drawn lna_core")
    return "".join(blocks), found


# Netlist reading

def net_of(node):
    """Magic names the pieces of a net NET__piece; the net is the part before the first __."""
    return node.split("__", 1)[0]


def read_netlist(text, cell):
    """Return the ports, wire resistors (node, node, ohms) and devices (name, model, nodes, params)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, resistors, devices, inside = None, [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("r"):
            if len(words) < 4:
                raise MeasurementError(f"resistor line is short: {line}")
            ohms = spice_number(words[3])
            if ohms < 0:
                raise MeasurementError(f"{words[0]} is negative")
            resistors.append((words[1], words[2], ohms))
        elif inside and keyword.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasurementError(f"device line is short: {line}")
            devices.append((words[0], plain[-1], plain[:-1], params))
    if ports is None:
        raise MeasurementError(f"no subcircuit {cell}")
    if not devices:
        raise MeasurementError(f"subcircuit {cell} holds no device")
    return ports, resistors, devices


# Resistance between two groups of nodes

def resistance(resistors, first, second):
    """Resistance between the nodes of first, shorted together, and those of second.

    A zero-ohm resistor joins its nodes. Fails when the groups are not joined by the network.
    """
    first, second = set(first), set(second)
    if not first or not second:
        raise MeasurementError("a group of terminals is empty")

    # each group merged into one node, and zero-ohm resistors too
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(a, b):
        a, b = find(a), find(b)
        if a != b:
            parent[a] = b

    for group in (first, second):
        anchor = next(iter(group))
        for node in group:
            join(node, anchor)
    for a, b, ohms in resistors:
        if ohms == 0:
            join(a, b)
    start, end = find(next(iter(first))), find(next(iter(second)))
    if start == end:
        return 0.0

    index = {start: 0, end: 1}
    rows, cols, values = [], [], []
    for a, b, ohms in resistors:
        if ohms == 0:
            continue
        i = index.setdefault(find(a), len(index))
        j = index.setdefault(find(b), len(index))
        if i == j:
            continue
        g = 1.0 / ohms
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    count = len(index)
    conductance = coo_matrix((values, (rows, cols)), shape=(count, count)).tocsr()

    # the piece of the network that holds both groups, with the second grounded
    _, labels = connected_components(conductance, directed=False)
    if labels[0] != labels[1]:
        raise MeasurementError("the two groups of terminals are not joined by the wires")
    keep = np.flatnonzero((labels == labels[0]) & (np.arange(count) != 1))
    reduced = conductance[keep][:, keep].tocsc()
    current = np.zeros(len(keep))
    current[0] = 1.0
    return float(spsolve(reduced, current)[0])


# Terminals of the lna_core devices

def terminal_groups(ports, devices):
    """The two ends of each RF path in the extracted lna_core, as (net, path, nodes, nodes)."""
    def nets(device):
        return {net_of(node) for node in device[2]}

    def pick(model, test):
        return [device for device in devices if model in device[1] and test(device)]

    m1 = pick("nfet_01v8", lambda device: net_of(device[2][1]) == "gate")
    m2 = pick("nfet_01v8", lambda device: net_of(device[2][1]) == "vcas")
    md = pick("nfet_01v8", lambda device: net_of(device[2][1]) == "vdd")
    cb = pick("cap_mim", lambda device: "rf_in" in nets(device))
    cc = pick("cap_mim", lambda device: "vcas" in nets(device))
    ct = pick("cap_mim", lambda device: "tank" in nets(device))
    rgs = pick("res_generic_po", lambda device: nets(device) == {"gin", "gate"})
    riso = pick("res_generic_po", lambda device: nets(device) == {"tank", "rf_out"})
    rl = pick("res_high_po", lambda device: {"tank", "vdd"} <= nets(device))
    for name, found in (("M1", m1), ("M2", m2), ("CB", cb), ("CC", cc), ("CT", ct),
                        ("RGS", rgs), ("RISO", riso), ("RL", rl)):
        if not found:
            raise MeasurementError(f"{name} is not in the netlist")
    missing = {"rf_in", "src", "tank", "rf_out", "vdd", "vss", "vcas"} - set(ports)
    if missing:
        raise MeasurementError(f"ports {' '.join(sorted(missing))} are missing")

    def ends(group, net, positions=None):
        nodes = [node for device in group for position, node in enumerate(device[2])
                 if net_of(node) == net and (positions is None or position in positions)]
        if not nodes:
            raise MeasurementError(f"{group[0][0]} has no terminal on {net}")
        return nodes

    # drain, gate, source of a MOS; top plate first on a MIM
    ct_return = "vdd" if "vdd" in nets(ct[0]) else "vss"
    paths = [
        ("rf_in", "rf_in pin to CB's bottom plate", ["rf_in"], ends(cb, "rf_in", {1})),
        ("gin", "CB's top plate to RGS", ends(cb, "gin", {0}), ends(rgs, "gin")),
        ("gate", "RGS to M1's gates", ends(rgs, "gate"), ends(m1, "gate", {1})),
        ("src", "src pin to M1's sources", ["src"], ends(m1, "src", {0, 2})),
        ("mid", "M1's drains to M2's sources", ends(m1, "mid", {0, 2}), ends(m2, "mid", {0, 2})),
        ("vcas", "vcas pin to CC's top plates", ["vcas"], ends(cc, "vcas", {0})),
        ("vcas", "CC's top plates to M2's gates", ends(cc, "vcas", {0}), ends(m2, "vcas", {1})),
        ("vss", "vss pin to CC's bottom plates", ["vss"], ends(cc, "vss", {1})),
        ("tank", "tank pin to CT's top plate", ["tank"], ends(ct, "tank", {0})),
        ("tank", "tank pin to RL", ["tank"], ends(rl, "tank", {0, 1})),
        ("tank", "tank pin to RISO", ["tank"], ends(riso, "tank")),
        ("tank", "tank pin to M2's drains", ["tank"], ends(m2, "tank", {0, 2})),
        ("rf_out", "rf_out pin to RISO", ["rf_out"], ends(riso, "rf_out")),
        (ct_return, f"{ct_return} pin to CT's bottom plate", [ct_return], ends(ct, ct_return, {1})),
        ("vdd", "vdd pin to RL", ["vdd"], ends(rl, "vdd", {0, 1})),
    ]
    if md:
        paths += [
            ("vdd", "vdd pin to MD's gates", ["vdd"], ends(md, "vdd", {1})),
            ("vss", "vss pin to MD's sources and drains", ["vss"], ends(md, "vss", {0, 2})),
        ]
    return paths


def resistance_table(text, cell="lna_core"):
    ports, resistors, devices = read_netlist(text, cell)
    if not resistors:
        raise MeasurementError("the netlist has no wire resistance: extract it with parasitics rc")
    return [(net, about, resistance(resistors, first, second))
            for net, about, first, second in terminal_groups(ports, devices)]


def print_resistances(table):
    print(f"{'net':<8} {'path':<40} {'ohm':>8}")
    for net, about, ohms in table:
        print(f"{net:<8} {about:<40} {ohms:8.3f}")


# Simulations

def read_values(path):
    """Figures of the rows in ROWS from a signoff values.csv, one value per row."""
    try:
        with open(path, newline="", encoding="ascii") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing") from None
    figures = {}
    for row in rows:
        for figure, name in ROWS.items():
            if row.get("row") == name:
                if figure in figures:
                    raise MeasurementError(f"{path} holds {name} twice")
                figures[figure] = spice_number(row.get("value", ""))
    missing = set(ROWS) - set(figures)
    if missing:
        raise MeasurementError(f"{path} has no {' or '.join(sorted(missing))}")
    return figures


def compare(resistive, capacitive):
    """Rows of point, figure, rc, capacitance only, difference, and whether it meets its aim."""
    rows = []
    for point, _ in POINTS:
        for figure, aim in AIMS.items():
            rc, c = resistive[point][figure], capacitive[point][figure]
            rows.append((point, figure, rc, c, rc - c, abs(rc - c) <= aim))
    return rows


def print_comparison(rows):
    units = {"gain": "dB", "nf": "dB"}
    print(f"{'point':<8} {'figure':<6} {'rc':>8} {'c only':>8} {'rc - c':>8}  aim")
    for point, figure, rc, c, difference, met in rows:
        aim = f"within {AIMS[figure]} {units[figure]}"
        print(f"{point:<8} {figure:<6} {rc:8.3f} {c:8.3f} {difference:+8.3f}  {aim}, {'met' if met else 'missed'}")


def run(command, check=True):
    print("+ " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT, check=check).returncode


def simulate(config, label, cores):
    figures = {}
    for point, at in POINTS:
        out = os.path.join(FOLDER, "sim", f"{label}_{point}")
        command = ["signoff", "sim", config, *BENCHES, "--corner", point, "--samples", "0",
                   "-j", str(cores), "--out", out]
        for name, value in at.items():
            command += ["--at", f"{name}={value}"]

        # signoff sim also exits with 1 when a row is missed, which is a figure here
        # and not a failure: only figures missing from values.csv stop the check
        run(command, check=False)
        figures[point] = read_values(os.path.join(ROOT, out, "spec", "values.csv"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("resistance", help="resistance of each RF path of a resistive lna_core netlist")
    table.add_argument("netlist")
    every = commands.add_parser("run", help="scratch configurations, extraction, the table and both simulations")
    every.add_argument("-j", "--cores", type=int, default=2)
    every.add_argument("--cell", action="append", choices=RESISTIVE,
                       help="drawn cell to extract with wire resistance (default: every one listed)")
    every.add_argument("--no-sim", action="store_true", help="stop after the resistance table")
    arguments = parser.parse_args(argv)

    if arguments.command == "resistance":
        with open(arguments.netlist, encoding="ascii") as handle:
            print_resistances(resistance_table(handle.read()))
        return 0

    # Both runs read copies taken now, so that an edit of the shared configuration
    # while they run cannot make them differ
    os.makedirs(os.path.join(ROOT, FOLDER), exist_ok=True)
    with open(os.path.join(ROOT, CONFIG), encoding="ascii") as handle:
        original = handle.read()
    text, cells = resistive_config(original, arguments.cell or RESISTIVE)
    config = os.path.join(FOLDER, os.path.basename(CONFIG))
    capacitance = config.replace(".toml", "_c.toml")
    for path, content in ((config, text), (capacitance, original)):
        with open(os.path.join(ROOT, path), "w", encoding="ascii") as handle:
            handle.write(content)
    print(f"{config}: wire resistance in {', '.join(cells)}")
    if os.path.exists(os.path.join(ROOT, "build/layout/esd_rf.gds")) and "esd_rf" not in cells:
        print("note: build/layout/esd_rf.gds exists, but esd_rf is simulated with capacitance only")

    # our own extraction folder, so that build/extracted stays capacitance only
    run(["signoff", "extract", config, "lna_core", "--out", os.path.join(FOLDER, "extract"),
         "--to", os.path.join(FOLDER, "extracted")])
    with open(os.path.join(ROOT, FOLDER, "extracted", "lna_core.spice"), encoding="ascii") as handle:
        resistances = resistance_table(handle.read())
    print_resistances(resistances)
    if arguments.no_sim:
        return 0

    resistive = simulate(config, "rc", arguments.cores)
    capacitive = simulate(capacitance, "c", arguments.cores)
    print()
    print_resistances(resistances)
    print()
    print(f"wire resistance in {', '.join(cells)}")
    rows = compare(resistive, capacitive)
    print_comparison(rows)
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
CONFIG = "design/crossings.toml"
OUT = "build/crossings"
DOCUMENT = "doc/crossings.rst"
WORKERS = 2

# rows that judge each bench, and the slow ramp's own row
BENCH_ROWS = {"gain": ("gain", "gain_high"), "package_gain": ("package_gain", "package_ripple"),
              "detector": ("detector",), "startup": ("startup",)}
SLOW_RAMP_ROW = "startup_slow_ramp"


@dataclasses.dataclass
class Run:
    crossing: str
    bench: str
    corner: str
    at: dict
    rows: tuple

    @property
    def key(self):
        return "_".join([self.corner, *(f"{name}{value}" for name, value in self.at.items())]).replace("-", "m")

    @property
    def folder(self):
        return os.path.join(OUT, self.crossing, f"{self.bench}_{self.key}")

    @property
    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0", "-j", "1"]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words + ["--out", self.folder]


def runs():
    """Every simulation of the crossings, in the order of the table."""
    listed = []

    # supply and temperature at the specification's corners
    points = [("slow_cold_1v62", "ss_cold", 1.62, -20), ("slow_cold_1v98", "ss_cold", 1.98, -20),
              ("fast_hot_1v62", "ff_hot", 1.62, 85), ("fast_cold_1v62", "ff_hot", 1.62, -20)]
    for crossing, corner, vdd, temp in points:
        for bench, rows in BENCH_ROWS.items():
            listed.append(Run(crossing, bench, corner, {"vdd": vdd, "temp": temp}, rows))

    # transistors against passives; the gain row reaches both ends of supply and temperature there
    for crossing in ("ss_low_passives", "ff_high_passives"):
        for vdd in (1.62, 1.98):
            for temp in (-20, 85):
                listed.append(Run(crossing, "gain", crossing, {"vdd": vdd, "temp": temp}, BENCH_ROWS["gain"]))
        for bench in ("detector", "startup"):
            listed.append(Run(crossing, bench, crossing, {}, BENCH_ROWS[bench]))

    # fast and slow supply ramps
    # The peak row sets ramps of its own, so it is judged at the ramp crossings alone.
    for ramp, rows in (("100n", ("startup", "startup_peak")), ("1m", (SLOW_RAMP_ROW, "startup_peak"))):
        for corner in ("tt", "ss_cold", "ff_hot"):
            listed.append(Run(f"ramp_{ramp}", "startup", corner, {"ramp": ramp}, rows))
    return listed


# running

def simulate(run):
    os.makedirs(os.path.dirname(run.folder), exist_ok=True)
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, run.folder + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    return result.returncode


def run_all():
    shutil.rmtree(os.path.join(ROOT, OUT), ignore_errors=True)
    os.makedirs(os.path.join(ROOT, OUT))
    started = datetime.datetime.now().astimezone()
    listed = runs()

    # A missed row makes signoff exit non-zero, so the table reads each row's verdict, not the code.
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        codes = list(pool.map(simulate, listed))
    for run, code in zip(listed, codes):
        note = ""
        if code and run.crossing == "ramp_1m":
            note = " (expected: the 20 us startup row counts from the ramp's start, the table judges its own 1010 us row)"
        elif code:
            note = (" (some row of the bench missed or was not measured here; the table judges the rows it lists,"
                    " and the slow ramp's 1010 us row reads a fast ramp's settling as a wrong unit)")
        print(f"{run.crossing:18} {run.bench:9} {run.key:32} exit {code}{note}")

    record = {"date": started.date().isoformat(), "commit": _commit(),
              "runs": [{"command": run.command, "code": code} for run, code in zip(listed, codes)]}
    with open(os.path.join(ROOT, OUT, "run.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def _commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


# reading signoff's output

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<rest>.*)$")
VERDICT = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of (?P<cells>[^;]+); ")
JUDGED = re.compile(r"^(?P<value>\S+) ?(?P<unit>\S*) \((?P<limit>at (?:least|most) [^)]+)\) at (?P<where>[^;]+)")


def read_log(path, bench):
    """Figures of each point, the verdict of each row and the cells named as schematic, as
    signoff sim printed them."""
    points, verdicts = {}, {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        return points, verdicts, "no log", []

    for line in lines:
        verdict = VERDICT.match(line)
        if verdict:
            verdicts[verdict["row"]] = (verdict["status"], verdict["detail"])
            continue
        figures = FIGURES.match(line)
        if figures and figures["bench"] == bench:
            pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", figures["rest"])
            if pairs and ", ".join(f"{name}={value}" for name, value in pairs) == figures["rest"]:
                points[figures["where"]] = pairs
            else:
                points[figures["where"]] = figures["rest"]
    problem = next((line for line in lines if line.startswith("SIGNOFF ")), None)
    schematic = [match["cells"] for match in map(SCHEMATIC.match, lines) if match]
    return points, verdicts, problem, schematic


def load_rows(path):
    """The [[spec]] rows and [[corner]] entries of a configuration and everything it includes."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    rows, corners = {}, {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = load_rows(name)
        rows |= more_rows
        corners |= more_corners
    rows |= {row["name"]: row for row in data.get("spec", [])}
    corners |= {corner["name"]: corner for corner in data.get("corner", [])}
    return rows, corners


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}{unit}")
    return " and ".join(bounds) + (" (stretch)" if row.get("stretch") else "")


def describe(run, corners):
    corner = corners[run.corner] | run.at
    passives = f"passives {corner['res']}" if "res" in corner else "passives typical"
    ramp = ""
    if "ramp" in run.at:
        number, prefix = re.fullmatch(r"([\d.]+)([num]?)", run.at["ramp"]).groups()
        ramp = f", {number} {prefix}s ramp"
    return f"{corner['process']}, {passives}, {float(corner['vdd']):g} V, {float(corner['temp']):g} C{ramp}"


def same_point(where, run):
    corner, *settings = where.split()
    given = dict(setting.split("=", 1) for setting in settings)
    if corner != run.corner or set(given) != set(run.at):
        return False
    for name, value in run.at.items():
        if isinstance(value, str) and given[name] != value:
            return False
        if not isinstance(value, str) and abs(float(given[name]) - value) > 1e-9:
            return False
    return True


# writing

def table_rows(listed, logs, rows, corners):
    table = []
    for run in listed:
        points, verdicts, problem, _ = logs[run.folder]
        shown = [", ".join(f"{name} {value}" for name, value in figures) if isinstance(figures, list) else figures
                 for figures in points.values()]
        figures = "; ".join(shown) or problem or "none printed"

        for name in run.rows:
            status, detail = verdicts.get(name, ("not judged", problem or "no verdict in the log"))
            judged = JUDGED.match(detail)
            if status.startswith("met"):
                outcome = "met"
            elif status.startswith("missed"):
                outcome = "missed"
            else:
                outcome = f"{status}: {detail}"
            if judged and not same_point(judged["where"], run):
                outcome = f"judged at {judged['where'].strip()}, not at this crossing"
            table.append({"crossing": describe(run, corners), "bench": run.bench, "figures": figures,
                          "row": name, "limit": limit_text(rows[name]), "outcome": outcome})
    return table


def write_figures(listed, logs):
    with open(os.path.join(ROOT, OUT, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "where", "figure", "value"])
        for run in listed:
            points, _, problem, _ = logs[run.folder]
            for where, figures in points.items():
                for name, value in figures if isinstance(figures, list) else [("failure", figures)]:
                    writer.writerow([run.crossing, run.bench, where, name, value])
            if not points:
                writer.writerow([run.crossing, run.bench, "", "failure", problem or "no figures printed"])


def schematic_cells(listed, logs):
    """The cells that every run simulated from its schematic, as signoff sim's last line names them."""
    named = set()
    for run in listed:
        _, _, problem, cells = logs[run.folder]
        if problem == "no log":
            sys.exit(f"{run.folder}.log is missing: run the crossings again")
        if len(cells) != 1:
            sys.exit(f"{run.folder}.log does not name its schematic cells once")
        named.add(cells[0])
    if len(named) != 1:
        sys.exit("the crossings ran on different netlists: " + " | ".join(sorted(named)))
    words = named.pop().replace(" and ", ", ").split(", ")
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def write_document():
    try:
        with open(os.path.join(ROOT, OUT, "run.json")) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        sys.exit(f"{OUT}/run.json is missing: run '{sys.argv[0]} run' first")
    listed = runs()
    if [entry["command"] for entry in record["runs"]] != [run.command for run in listed]:
        sys.exit(f"{OUT}/run.json holds other runs than this script lists: run it again")

    rows, corners = load_rows(CONFIG)
    logs = {run.folder: read_log(os.path.join(ROOT, run.folder + ".log"), run.bench) for run in listed}
    table = table_rows(listed, logs, rows, corners)
    write_figures(listed, logs)
    failed = [entry for entry in table if entry["outcome"] != "met"]
    netlists = schematic_cells(listed, logs)

    lines = [
        "Crossings",
        "=========",
        "",
        "The corners of the specification pair slow transistors with the cold end and fast ones with the hot end.",
        "Before the corners count as closed, the shortest bench of each block is run once where the specification's",
        "ranges cross them: gain (lna_core, esd_rf, cgm_bias, bias_mirror), package_gain (the same behind the",
        "package's bond wires, with the supply ripple), detector (env_detector, test_mux, mode_logic) and startup",
        "(start-up of cgm_bias and bias_mirror). Each bench is judged by its own rows, with their limits unchanged.",
        "",
        "The crossings are slow and cold at 1.62 and 1.98 V, fast and hot at 1.62 V, fast and cold at 1.62 V,",
        "slow transistors with low passives, fast transistors with high passives, and 100 ns and 1 ms supply ramps",
        "at tt, ss_cold and ff_hot. The passive crossings are corners of design/crossings.toml, at the slow and fast",
        "corners' own supply and temperature, and the gain row is run there at both ends of supply and temperature,",
        "as it is at every corner. Fast and cold keeps the low passives of ff_hot.",
        "",
        "The startup row counts from the start of a 10 us ramp, so a 1 ms ramp can never meet its 20 us. That ramp",
        "is judged by the row startup_slow_ramp of design/crossings.toml, which allows the same 10 us past the",
        "ramp's end. A start-up current outside its expected band reads the end of the record, so a dead or stuck",
        "bias misses either row. M1's peak current over its final value (startup_peak) is judged at both ramps.",
        "",
        "Results",
        "-------",
        "",
        f"This page is generated by ``make crossings`` (doc/crossings.py), from the run of {record['date']}",
        f"at commit {record['commit']}, with {netlists} simulated from their schematics and every drawn",
        "cell from its extracted layout. Each simulation was run as",
        "",
        ".. code-block:: none",
        "",
        f"   signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1 [--at NAME=VALUE ...] --out {OUT}/...",
        "",
        f"{len(table) - len(failed)} of {len(table)} rows were met.",
        *(f"Not met: {entry['row']} at {entry['crossing']} ({entry['outcome']})." for entry in failed),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures",
        "     - Row and limit",
        "     - Status",
    ]
    for entry in table:
        lines += [
            f"   * - {entry['crossing']}",
            f"     - {entry['bench']}",
            f"     - {entry['figures']}",
            f"     - {entry['row']}, {entry['limit']}",
            f"     - {entry['outcome']}",
        ]
    with open(os.path.join(ROOT, DOCUMENT), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{DOCUMENT}: {len(table) - len(failed)} of {len(table)} rows met")
    for entry in failed:
        print(f"  {entry['crossing']}, {entry['bench']}, {entry['row']}: {entry['outcome']}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "write"])
    arguments = parser.parse_args()
    if arguments.step == "run":
        run_all()
        return 0
    return write_document()


if __name__ == "__main__":
    sys.exit(main())

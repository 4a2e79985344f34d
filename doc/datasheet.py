#!/usr/bin/env python3
"""Datasheet figures, electrical characteristics and Touchstone files of the GPS L1 LNA macro."""

import argparse
import concurrent.futures
import csv
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

from gpslna.constants import BAND_HZ, CARRIER_HZ  # noqa: E402
from gpslna.noise import gain_and_noise_figure, noise_figure_db, read_noise  # noqa: E402
from gpslna.sparam import edwards_sinsky_mu, read_reflection, read_touchstone  # noqa: E402
from gpslna.startup import parse_bands  # noqa: E402
from gpslna.tables import MeasurementError, read_table, spice_number  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))
CONFIG = "signoff/gps_l1_lna.toml"
WHOLE_RUN = "build/signoff/gps_l1_lna"
MODEL = "build/model"
SWEEPS = "build/datasheet"
FIGURES = "doc/figures"
TABLE = "doc/datasheet_table.rst"
TOUCHSTONE = "build/touchstone"
WORKERS = 2

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = ("tt", 27.0, 1.8)
DETECTOR_LEVELS_DBM = (-40, -35, -30, -25, -20, -15, -10)
DETECTOR_ROW_DBM = -25
DETECTOR_SWEEP_SLACK = 0.01
MODEL_BENCH = "model"

# rows of the mode logic: benches with no process corner, so each names its own conditions and source
LOGIC_BENCHES = {
    "logic_bench": ("every input pair in Icarus, RTL and gate-level netlist", "RTL and gates"),
    "logic_reset": ("gate-level netlist in Icarus, inputs unknown, then test_mode low", "gates"),
    "flow": ("routed on sky130hd, ss 1.60 V -40 C and ff 1.95 V -40 C Liberty, 10 ns virtual clock",
             "routed layout"),
}

EXTRACTED = "extracted"
SOURCE_TEXT = {
    EXTRACTED: "extracted {drawn} (capacitance only), the rest on schematics",
    "schematic": "every cell on its schematic",
    "model": "Verilog-A model",
}


class DatasheetError(Exception):
    """Input that is missing, garbled or inconsistent."""


# configuration

def load_config(path=CONFIG):
    """Rows, corners and goals of a configuration and everything it includes, locked file first."""
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    rows, corners, goals, cells = [], {}, [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(name)
        rows += more["rows"]
        corners |= more["corners"]
        goals += more["goals"]
        cells += more["cells"]
    for row in data.get("spec", []):
        rows.append(dict(row, locked=path.endswith(".limits.toml")))
    corners |= {corner["name"]: corner for corner in data.get("corner", [])}
    goals += data.get("goal", [])
    cells += data.get("cell", [])
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return {"rows": rows, "corners": corners, "goals": goals, "cells": cells, "benches": benches}


def startup_bands(config):
    """The expected final currents that the startup bench's post script is given, in amperes."""
    post = config["benches"].get("startup", {}).get("post", "")
    texts = re.findall(r"--band (\S+)", post)
    try:
        bands = parse_bands(texts)
    except MeasurementError as error:
        raise DatasheetError(f"the startup bench's bands: {error}") from None
    if set(bands) != {"i_lna", "i_copy"}:
        raise DatasheetError("the startup bench does not give bands for i_lna and i_copy")
    return bands


def drawn_cells(config):
    return sorted({cell["name"] for cell in config["cells"] if "layout" in cell})


# points and values of a run

@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float
    settings: tuple = ()
    sample: int | None = None
    statistic: str | None = None

    @property
    def typical(self):
        return (self.corner, self.temp, self.vdd) == TYPICAL and self.sample is None

    @property
    def own(self):
        """At its corner's own supply and temperature, with no sample drawn."""
        return self.sample is None and not self.settings


WHERE = re.compile(r"(?P<corner>\w+?)(?P<settings>(?: [a-z_][a-z0-9_]*=-?\d+(?:\.\d+)?(?:[a-z]+)?)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?")


def parse_where(text, corners):
    match = WHERE.fullmatch(text)
    if not match or match["corner"] not in corners:
        raise DatasheetError(f"point '{text}' names no corner of the configuration")
    corner = corners[match["corner"]]
    settings = tuple((name, spice_number(value)) for name, value in
                     (pair.split("=") for pair in match["settings"].split()))
    given = dict(settings)
    return Point(match["corner"], float(given.get("temp", corner["temp"])), float(given.get("vdd", corner["vdd"])),
                 settings, int(match["sample"]) if match["sample"] else None, match["statistic"])


def read_values(path, corners, hint="run the sign-off first"):
    """Every row's points, values and unit from signoff's values.csv."""
    label = os.path.relpath(path, ROOT)
    try:
        with open(path, newline="", encoding="ascii") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{label} is missing: {hint}") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{label} cannot be read: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{label} does not start with the header row,where,value,unit,netlist")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise DatasheetError(f"{label} line {number} has {len(fields)} fields, expected 5")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{label} line {number} has a value that does not parse: {text}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{label} line {number} holds a value that is not finite")
        point = parse_where(where, corners)
        entry = values.setdefault(name, {"unit": unit, "points": {}})
        if entry["unit"] != unit:
            raise DatasheetError(f"{label} line {number} gives row {name} a second unit ({unit})")
        if point in entry["points"]:
            raise DatasheetError(f"{label} line {number} repeats row {name} at {where}")
        entry["points"][point] = value
    if not values:
        raise DatasheetError(f"{label} holds no values")
    return values


def schematic_cells(report, label):
    """Cells that the run simulated from their schematics, as the spec check's note names them."""
    notes = report.get("checks", {}).get("spec", {}).get("notes")
    if not isinstance(notes, list):
        raise DatasheetError(f"{label} has no notes of the spec check")
    for note in notes:
        match = re.fullmatch(r"(.+): simulated from the SPICE netlist, with no layout extracted", str(note))
        if match:
            return sorted(match[1].split(", "))
    return []


def source_of(schematic, config):
    drawn = drawn_cells(config)
    on_schematic = [cell for cell in drawn if cell in schematic]
    if not on_schematic:
        return EXTRACTED
    if len(on_schematic) == len(drawn):
        return "schematic"
    raise DatasheetError(f"the run mixes extracted and schematic drawn cells ({', '.join(on_schematic)} on schematic)")


# run folders

HEADER = re.compile(r"\* run at (?P<process>\w+), (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C\b")


def folder_conditions(folder):
    """Process, supply and temperature from the title line signoff gives a run's deck."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            title = handle.readline()
    except OSError:
        raise DatasheetError(f"{os.path.relpath(path, ROOT)} is missing") from None
    match = HEADER.match(title)
    if not match:
        raise DatasheetError(f"{os.path.relpath(path, ROOT)} has no '* run at' title line")
    return match["process"], float(match["vdd"]), float(match["temp"])


def bench_folders(run, bench, corners):
    """Run folders of a bench with no sample drawn, as {Point: folder}."""
    top = os.path.join(run, "spec", bench)
    if not os.path.isdir(top):
        raise DatasheetError(f"{os.path.relpath(top, ROOT)} is missing: the run has no {bench} bench")
    found = {}
    for name in sorted(os.listdir(top)):
        folder = os.path.join(top, name)
        corner = max((corner for corner in corners if name == corner or name.startswith(corner + "_")),
                     key=len, default=None)
        if corner is None or "_sample_" in name or not os.path.isdir(folder):
            continue
        process, vdd, temp = folder_conditions(folder)
        if process != corners[corner]["process"]:
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)} ran at {process}, not at {corner}'s process")
        settings = tuple((setting, value) for setting, value, own in
                         (("temp", temp, corners[corner]["temp"]), ("vdd", vdd, corners[corner]["vdd"]))
                         if not math.isclose(value, own))
        found.setdefault(Point(corner, temp, vdd, settings), folder)
    return found


def bench_runs(run, bench, corners):
    """Run folders of a bench at their corner's own supply, as {(corner, temp): folder}."""
    return {(point.corner, point.temp): folder for point, folder in bench_folders(run, bench, corners).items()
            if math.isclose(point.vdd, corners[point.corner]["vdd"])}


def printed_figure(folder, name):
    """A figure that the deck or its post script printed as 'name = number'."""
    found = []
    for log in ("run.log", "post.log"):
        try:
            with open(os.path.join(folder, log)) as handle:
                found += re.findall(rf"^{name} = (\S+)$", handle.read(), flags=re.MULTILINE)
        except FileNotFoundError:
            continue
    try:
        values = [float(value) for value in found]
    except ValueError:
        values = []
    if len(values) != 1 or not math.isfinite(values[0]):
        raise DatasheetError(f"{os.path.relpath(folder, ROOT)} does not print {name} once as a number")
    return values[0]


def own_run(runs, corners, corner, bench):
    temp = float(corners[corner]["temp"])
    if (corner, temp) not in runs:
        raise DatasheetError(f"the {bench} bench has no run at {corner}'s own {temp:g} C")
    return runs[(corner, temp)]


# whole run

def load_whole_run(run, config):
    corners = config["corners"]
    label = os.path.relpath(run, ROOT)
    try:
        with open(os.path.join(run, "report.json")) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{label}/report.json is missing: run the sign-off first") from None
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{label}/report.json cannot be read: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{label}/report.json has no verdict or figures")

    values = read_values(os.path.join(run, "spec", "values.csv"), corners)
    data = {"report": report, "values": values,
            "source": source_of(schematic_cells(report, f"{label}/report.json"), config)}
    data["noise"] = load_noise(run, corners, values)
    data["sparam"] = load_sparam(run, corners)
    data["startup"] = load_startup(run, corners)
    data["startup_bands"] = startup_bands(config)
    limits = [row["max"] for row in config["rows"] if row["name"] == "startup"]
    if len(limits) != 1:
        raise DatasheetError("the configuration has no single startup row")
    data["startup_limit_us"] = float(limits[0])
    data["gain"] = gain_points(values, corners)
    data["mismatch"] = mismatch_gains(values)
    data["printed"] = {}
    for bench, name, _, _ in PRINTED:
        folders = bench_folders(run, bench, corners)
        data["printed"][(bench, name)] = {point: printed_figure(folder, name) for point, folder in folders.items()}
    return data


def load_noise(run, corners, values):
    runs = bench_runs(run, "noise", corners)
    sweeps = {}
    for corner in CORNERS:
        folder = own_run(runs, corners, corner, "noise")
        try:
            frequency, inoise, onoise = read_noise(folder)
            gain, figure = gain_and_noise_figure(frequency, inoise, onoise)
            at_carrier = noise_figure_db(frequency, inoise)
        except MeasurementError as error:
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)}: {error}") from None

        # the sweep's carrier point must be the figure that the run judged
        own = (corner, corners[corner]["temp"], corners[corner]["vdd"])
        points = [item for name in ("nf", "nf_typical") for item in values.get(name, {}).get("points", {}).items()]
        judged = [value for point, value in points if (point.corner, point.temp, point.vdd) == own]
        if not judged or any(abs(value - at_carrier) > 1e-6 for value in judged):
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)}/noise.dat does not give the run's noise figure "
                                 f"at {corner}")
        sweeps[corner] = (frequency, gain, figure)
    return sweeps


def load_sparam(run, corners):
    runs = bench_runs(run, "sparam", corners)
    data = {}
    for (corner, temp), folder in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        try:
            data[(corner, temp)] = (read_reflection(os.path.join(folder, "s11.dat")),
                                    read_touchstone(os.path.join(folder, "core.s2p")))
        except MeasurementError as error:
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)}: {error}") from None
    missing = [corner for corner in CORNERS if not any(key[0] == corner for key in data)]
    if missing:
        raise DatasheetError(f"the sparam bench has no run at {', '.join(missing)}")
    return data


def load_startup(run, corners):
    runs = bench_runs(run, "startup", corners)
    records = {}
    for corner in CORNERS:
        folder = own_run(runs, corners, corner, "startup")
        try:
            names, data = read_table(os.path.join(folder, "startup.dat"))
        except MeasurementError as error:
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)}: {error}") from None
        if names != ["time", "i_lna", "i_copy"]:
            raise DatasheetError(f"{os.path.relpath(folder, ROOT)}/startup.dat has columns {' '.join(names)}, "
                                 "expected time i_lna i_copy")
        records[corner] = data
    return records


def gain_points(values, corners):
    """Gain at each corner, supply and temperature end, as {(corner, vdd): {temp: gain}}."""
    if "gain" not in values:
        raise DatasheetError("values.csv has no gain row")
    table = {}
    for point, value in values["gain"]["points"].items():
        table.setdefault((point.corner, point.vdd), {})[point.temp] = value
    for corner in CORNERS:
        lines = [key for key in table if key[0] == corner]
        if len(lines) < 2 or any(len(table[key]) < 2 for key in lines):
            raise DatasheetError(f"the gain row lacks both supply or temperature ends at {corner}")
    return table


def mismatch_gains(values):
    if "gain_mismatch" not in values:
        raise DatasheetError("values.csv has no gain_mismatch row")
    points = values["gain_mismatch"]["points"]
    if len(points) < 20 or any(point.sample is None for point in points):
        raise DatasheetError(f"the gain_mismatch row holds {len(points)} values, not a mismatch run")
    return {corner: np.array([value for point, value in points.items() if point.corner == corner])
            for corner in CORNERS}


# model sweep

MODEL_COLUMNS = ["pin_dbm", "pout_dbm", "pim3_dbm"]


def load_model(folder):
    label = os.path.relpath(folder, ROOT)
    table = os.path.join(folder, "sweep_tt.csv")
    summary = os.path.join(folder, "sweep_tt.json")
    for path in (table, summary):
        if not os.path.isfile(path):
            raise DatasheetError(f"{os.path.relpath(path, ROOT)} is missing: run make model-sweeps first")

    try:
        with open(table, newline="", encoding="ascii") as handle:
            lines = [fields for fields in csv.reader(handle) if fields]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{label}/sweep_tt.csv cannot be read: {error}") from None
    if not lines or [field.strip() for field in lines[0]] != MODEL_COLUMNS:
        raise DatasheetError(f"{label}/sweep_tt.csv does not start with the header {','.join(MODEL_COLUMNS)}")
    try:
        sweep = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{label}/sweep_tt.csv holds a value that does not parse") from None
    if sweep.ndim != 2 or sweep.shape[0] < 3 or sweep.shape[1] != 3:
        raise DatasheetError(f"{label}/sweep_tt.csv needs at least three rows of three values")
    if not np.all(np.isfinite(sweep)) or np.any(np.diff(sweep[:, 0]) <= 0):
        raise DatasheetError(f"{label}/sweep_tt.csv holds a value that is not finite or an input that does not rise")

    try:
        with open(summary) as handle:
            figures = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{label}/sweep_tt.json cannot be read: {error}") from None
    if not isinstance(figures, dict) or figures.get("source") != "model":
        raise DatasheetError(f"{label}/sweep_tt.json does not say its source is the model")
    for name in ("p1db_in_dbm", "iip3_dbm"):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{label}/sweep_tt.json has no finite {name}")
    if figures.get("corner") not in CORNERS:
        raise DatasheetError(f"{label}/sweep_tt.json names no corner of the configuration")
    return {"sweep": sweep, "p1db_in_dbm": float(figures["p1db_in_dbm"]), "iip3_dbm": float(figures["iip3_dbm"]),
            "corner": figures["corner"]}


# detector sweep

def detector_command(folder):
    levels = ",".join(str(level) for level in DETECTOR_LEVELS_DBM)
    return ["signoff", "sim", CONFIG, "detector", "--corner", "tt", "--samples", "0", "-j", str(WORKERS),
            "--at", f"tone_dbm={levels}", "--out", folder]


def run_detector_sweep(folder):
    # Levels below about -30 dBm miss the detector row, so signoff's exit code says nothing here.
    # load_detector_sweep checks that every level gave its figure instead.
    result = subprocess.run(detector_command(folder), cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, folder + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    note = " (expected: the levels below about -30 dBm miss the 15 mV row)" if result.returncode else ""
    print(f"signoff sim detector at {len(DETECTOR_LEVELS_DBM)} levels: exit {result.returncode}{note}")


def sim_source(log_path, config):
    """Source of a signoff sim run, from the schematic cells its last line names."""
    label = os.path.relpath(log_path, ROOT)
    try:
        with open(log_path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise DatasheetError(f"{label} is missing: run the sweep first") from None
    named = [match[1] for match in (re.match(r"Not a sign-off\. Schematic of ([^;]+);", line) for line in lines)
             if match]
    if len(named) != 1:
        raise DatasheetError(f"{label} does not name its schematic cells once")
    return source_of(named[0].replace(" and ", ", ").split(", "), config)


def load_detector_sweep(folder, config):
    values = read_values(os.path.join(ROOT, folder, "spec", "values.csv"), config["corners"],
                         "run the datasheet's sweep first")
    points = values.get("detector", {}).get("points", {})
    rises = {}
    for point, value in points.items():
        given = dict(point.settings)
        if point.corner == "tt" and "tone_dbm" in given:
            rises[given["tone_dbm"]] = value
    missing = [level for level in DETECTOR_LEVELS_DBM if level not in rises]
    if missing:
        raise DatasheetError(f"the detector sweep has no figure at {', '.join(f'{level} dBm' for level in missing)}")
    levels = np.array(DETECTOR_LEVELS_DBM, dtype=float)
    return {"levels": levels, "rise_mv": np.array([rises[level] for level in levels]),
            "source": sim_source(os.path.join(ROOT, folder + ".log"), config)}


# run name

def run_name(given):
    if given.strip():
        return given.strip()
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError("git describe failed: name the run with RUN=...")
    return f"commit {result.stdout.strip()}"


# figures

COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c0392b"}
LIMIT_STYLE = {"color": "#888888", "linestyle": ":", "linewidth": 1.2}


def sentence(text):
    return text[0].upper() + text[1:]


def temperature_style(temp):
    return "--" if temp < 27 else "-"


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, path, title, source, run):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, f"{sentence(SOURCE_TEXT[source])}. Run: {run}.", ha="center", va="bottom", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    for axes in figure.axes:
        axes.grid(True, color="#dddddd", linewidth=0.6)
        axes.tick_params(labelsize=8)
    figure.axes[0].legend(fontsize=7, frameon=False)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def draw_gain_noise(data, path, run):
    figure, (top, bottom) = new_figure(2)
    for corner, (frequency, gain, noise) in data["noise"].items():
        top.plot(frequency / 1e6, gain, color=COLOURS[corner], label=corner)
        bottom.plot(frequency / 1e6, noise, color=COLOURS[corner], label=corner)
    for axes in (top, bottom):
        axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="#eeeeee")
        axes.axvline(CARRIER_HZ / 1e6, **LIMIT_STYLE)
    top.set_ylabel("Gain (dB)", fontsize=8)
    bottom.set_ylabel("NF (dB)", fontsize=8)
    bottom.set_xlabel("Frequency (MHz)", fontsize=8)
    finish(figure, path, "Gain from the source EMF and noise figure at each corner",
           data["source"], run)


def draw_s11(data, path, run):
    figure, (axes,) = new_figure()
    for (corner, temp), ((frequency, s11), _) in data["sparam"].items():
        axes.plot(frequency / 1e6, 20 * np.log10(np.abs(s11)), color=COLOURS[corner], linestyle=temperature_style(temp),
                  label=f"{corner}, {temp:g} C")
    axes.axhline(-8, **LIMIT_STYLE, label="limit -8 dB")
    axes.set_xlabel("Frequency (MHz)", fontsize=8)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    finish(figure, path, "Input match with the board's Lg, rf_out into its load, 1555 to 1595 MHz", data["source"], run)


def draw_mu(data, path, run):
    figure, (axes,) = new_figure()
    for (corner, temp), (_, core) in data["sparam"].items():
        axes.semilogx(core.f / 1e9, edwards_sinsky_mu(core.s), color=COLOURS[corner],
                      linestyle=temperature_style(temp), label=f"{corner}, {temp:g} C")
    axes.axhline(1, **LIMIT_STYLE, label="limit 1")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("mu", fontsize=8)
    finish(figure, path, "Stability factor mu of the macro with its pad, Lg excluded", data["source"], run)


def draw_gain_temperature(data, path, run):
    figure, (axes,) = new_figure()
    for (corner, vdd), gains in sorted(data["gain"].items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        temps = sorted(gains)
        axes.plot(temps, [gains[temp] for temp in temps], marker="o", color=COLOURS[corner],
                  linestyle="--" if vdd < 1.8 else "-", label=f"{corner}, {vdd:g} V")
    axes.axhline(14, **LIMIT_STYLE, label="limit 14 dB")
    axes.set_xlabel("Temperature (C)", fontsize=8)
    axes.set_ylabel("Gain at 1575.42 MHz (dB)", fontsize=8)
    finish(figure, path, "Gain against temperature at both supply ends", data["source"], run)


def draw_gain_histogram(data, path, run):
    figure, (axes,) = new_figure()
    gains = data["mismatch"]
    every = np.concatenate(list(gains.values()))
    bins = np.linspace(min(every.min(), 14) - 0.05, every.max() + 0.05, 25)
    axes.hist([gains[corner] for corner in CORNERS], bins=bins, stacked=True,
              color=[COLOURS[corner] for corner in CORNERS], label=list(CORNERS))
    axes.axvline(14, **LIMIT_STYLE, label="limit 14 dB")
    axes.set_xlabel("Gain at 1575.42 MHz (dB)", fontsize=8)
    axes.set_ylabel("Samples", fontsize=8)
    finish(figure, path, f"Gain over the mismatch run, {every.size} samples at both ends of temperature and supply",
           data["source"], run)


def draw_startup(data, path, run):
    figure, (top, bottom) = new_figure(2)
    bands = data["startup_bands"]
    top.axhspan(1e3 * bands["i_lna"][0], 1e3 * bands["i_lna"][1], color="#eeeeee", label="expected final band")
    bottom.axhspan(1e6 * bands["i_copy"][0], 1e6 * bands["i_copy"][1], color="#eeeeee")
    limit = data["startup_limit_us"]
    for axes in (top, bottom):
        axes.axvline(limit, color="#888888", linestyle="--", linewidth=0.9,
                     label=f"limit {limit:g} us" if axes is top else None)
    for corner, record in data["startup"].items():
        time = 1e6 * record[:, 0]
        top.plot(time, 1e3 * record[:, 1], color=COLOURS[corner], label=corner)
        bottom.plot(time, 1e6 * record[:, 2], color=COLOURS[corner], label=corner)
    top.set_ylabel("M1 (mA)", fontsize=8)
    bottom.set_ylabel("test copy (uA)", fontsize=8)
    bottom.set_xlabel("Time from the start of the 10 us supply ramp (us)", fontsize=8)
    finish(figure, path, "Bias start-up currents, each corner at its own supply and temperature", data["source"], run)


def draw_detector(detector, path, run):
    figure, (axes,) = new_figure()
    axes.semilogy(detector["levels"], detector["rise_mv"], marker="o", color=COLOURS["tt"], label="tt")
    axes.plot([DETECTOR_ROW_DBM], [15], marker="^", color="#888888", linestyle="none", label="limit 15 mV at -25 dBm")
    axes.set_xlabel("Tone available from 50 ohm at 1575.42 MHz (dBm)", fontsize=8)
    axes.set_ylabel("Test pin rise after 300 ns (mV)", fontsize=8)
    finish(figure, path, "Test pin rise against input level, test mode, detector selected", detector["source"], run)


def draw_output_power(model, path, run):
    figure, (axes,) = new_figure()
    pin, pout, pim3 = model["sweep"].T
    gain = pout[0] - pin[0]
    p1db, iip3 = model["p1db_in_dbm"], model["iip3_dbm"]
    span = np.linspace(pin[0], max(pin[-1], iip3 + 3), 50)
    axes.plot(pin, pout, color=COLOURS["tt"], label="fundamental")
    axes.plot(pin, pim3, color=COLOURS["ff_hot"], label="third-order product")
    axes.plot(span, span + gain, color=COLOURS["tt"], linestyle=":", linewidth=0.9)
    axes.plot(span, 3 * span - 2 * iip3 + gain, color=COLOURS["ff_hot"], linestyle=":", linewidth=0.9)
    axes.axvline(p1db, color=COLOURS["ss_cold"], linestyle="--", linewidth=0.9,
                 label=f"single-tone input P1dB {p1db:.1f} dBm")
    axes.plot([iip3], [iip3 + gain], marker="s", color=COLOURS["ss_cold"], linestyle="none",
              label=f"IIP3 {iip3:.1f} dBm")
    # a product far below the fundamental would squash the plot, so the view stops 60 dB under it
    bottom = min(pout.min(), max(pim3.min(), pout.min() - 60))
    axes.set_ylim(bottom - 5, max(pout.max(), iip3 + gain) + 5)
    axes.set_xlabel("Input power per tone (dBm)", fontsize=8)
    axes.set_ylabel("Output per tone as power into 50 ohm (dBm)", fontsize=8)
    finish(figure, path, f"Output power against input power, two tones, {model['corner']}", "model", run)


# electrical characteristics

LABELS = {
    "gain": "Gain at 1575.42 MHz, source EMF to rf_out",
    "gain_mismatch": "Gain at 1575.42 MHz, mismatch run",
    "nf": "Noise figure at 1575.42 MHz",
    "nf_typical": "Noise figure at 1575.42 MHz, typical corner",
    "s11": "Worst S11, 1555 to 1595 MHz, with Lg",
    "mu": "Least stability factor mu, 0.1 to 10 GHz",
    "power": "Supply power, worst of the three modes",
    "detector": "Test pin rise 300 ns after a -25 dBm tone",
    "startup": "Bias settling from the start of a 10 us supply ramp",
    "function_typical": "Whole circuit from power-up, transient gain, typical corner",
    "function": "Whole circuit from power-up, transient gain",
    "lna_current_spread": "M1 current, mismatch sigma over mean",
    "copy_current_spread": "Test copy current, mismatch sigma over mean",
    "vcas_window": "Cascode gate voltage vcas",
    "iip3": "Input third-order intercept",
}
DIGITS = {"dB": 2, "dBm": 1, "mV": 1, "mW": 2, "us": 2, "V": 3, "%": 1, "": 2, "mA": 2, "uA": 1}

# figures that benches print beside their rows' own
PRINTED = [
    ("bias", "i_lna_ma", "M1 drain current", "mA"),
    ("bias", "i_copy_ua", "Bias copy out of test_pin, pin held at half of vdd", "uA"),
    ("detector", "quiet_mv", "Test pin level with no tone, detector selected", "mV"),
]


def number(value, unit):
    return f"{value:.{DIGITS.get(unit, 3)}f}"


def limit_text(rows, unit, shown_unit=False):
    bounds = []
    scale = 100 if unit == "%" else 1
    suffix = f" {unit}" if shown_unit and unit else ""
    for row in rows:
        stretch = " (stretch)" if row.get("stretch") else ""
        if "min" in row:
            bounds.append(f"at least {row['min'] * scale:g}{suffix}{stretch}")
        if "max" in row:
            bounds.append(f"at most {row['max'] * scale:g}{suffix}{stretch}")
    return ", ".join(bounds)


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def conditions_text(points, corners):
    names = [corner for corner in corners if any(point.corner == corner for point in points)]
    if all(point.own for point in points):
        text = join_words(names) + (" at its own supply and temperature" if len(names) == 1
                                    else " at their own supply and temperature")
    else:
        parts = [join_words(names)]
        settings = {name for point in points for name, _ in point.settings}
        if "temp" in settings:
            parts.append(join_words(f"{temp:g}" for temp in sorted({point.temp for point in points})) + " C")
        if "vdd" in settings:
            parts.append(join_words(f"{vdd:g}" for vdd in sorted({point.vdd for point in points})) + " V")
        if "ramp" in settings:
            ramps = sorted({value for point in points for name, value in point.settings if name == "ramp"})
            parts.append(join_words(f"{value * 1e9:g} ns" if value < 1e-6 else f"{value * 1e6:g} us"
                                    for value in ramps) + " supply ramps")
        text = ", ".join(parts)
    samples = {point.sample for point in points if point.sample is not None}
    if samples:
        text += f", {len(samples)} mismatch samples each"
    statistics = {point.statistic for point in points if point.statistic}
    if statistics:
        text += f" ({join_words(sorted(statistics))})"
    return text


def characteristics(config, whole, model):
    """Rows of the electrical characteristics table, locked rows first, and the rows the run did not measure."""
    corners = config["corners"]
    values = whole["values"]
    groups = []
    for row in sorted(config["rows"], key=lambda row: not row["locked"]):
        entry = values.get(row["name"])
        key = (row["figure"], tuple(sorted(entry["points"].items(), key=repr)) if entry else row["name"])
        for group in groups:
            if group["key"] == key:
                group["rows"].append(row)
                break
        else:
            groups.append({"key": key, "rows": [row], "entry": entry})

    table, missing = [], []
    for group in groups:
        first = group["rows"][0]
        names = ", ".join(row["name"] for row in group["rows"])
        label = LABELS.get(first["name"], first.get("about", first["name"]))
        entry = group["entry"]
        if entry is None and first["figure"] == "model.iip3_dbm":
            table.append({"label": label, "names": names, "conditions": f"{model['corner']}, two tones",
                          "min": "", "typ": number(model["iip3_dbm"], "dBm"), "max": "", "unit": "dBm",
                          "limit": limit_text(group["rows"], "dBm"), "source": "model"})
            continue
        if entry is None:
            missing.append({"label": first.get("about", first["name"]), "names": names,
                            "limit": limit_text(group["rows"], first.get("unit", ""), shown_unit=True)})
            continue

        unit, scale = entry["unit"], 1
        if first.get("statistic") == "sigma/mean":
            unit, scale = "%", 100
        points = entry["points"]
        numbers = [value * scale for value in points.values()]
        typical = [value * scale for point, value in points.items() if point.typical]
        spread = len(numbers) > 1 or not typical
        bench = first["figure"].split(".")[0]
        if bench in LOGIC_BENCHES:
            conditions, source = LOGIC_BENCHES[bench]
            value = f"{numbers[0]:g}" if unit == "" else number(numbers[0], unit)
            table.append({"label": label, "names": names, "conditions": conditions, "min": "", "typ": value,
                          "max": "", "unit": unit, "limit": limit_text(group["rows"], unit), "source": source})
            continue
        source = "model" if bench == MODEL_BENCH else whole["source"]
        table.append({"label": label, "names": names, "conditions": conditions_text(points, corners),
                      "min": number(min(numbers), unit) if spread else "",
                      "typ": number(typical[0], unit) if typical else "",
                      "max": number(max(numbers), unit) if spread else "", "unit": unit,
                      "limit": limit_text(group["rows"], unit), "source": source})

    # printed figures, model and goals
    for bench, name, label, unit in PRINTED:
        points = whole["printed"][(bench, name)]
        if not points:
            raise DatasheetError(f"the {bench} bench has no run without a sample to give {name}")
        numbers = list(points.values())
        typical = [value for point, value in points.items() if point.typical]
        table.append({"label": label, "names": f"{bench} bench, {name}", "conditions": conditions_text(points, corners),
                      "min": number(min(numbers), unit), "typ": number(typical[0], unit) if typical else "",
                      "max": number(max(numbers), unit), "unit": unit, "limit": "", "source": whole["source"]})
    table.append({"label": "Input 1 dB compression point", "names": "", "conditions": f"{model['corner']}, one tone",
                  "min": "", "typ": number(model["p1db_in_dbm"], "dBm"), "max": "", "unit": "dBm", "limit": "",
                  "source": "model"})
    for goal in config["goals"]:
        value = whole["report"]["figures"].get(goal["figure"])
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"report.json has no figure for the goal {goal['figure']}")
        table.append({"label": "Gain spread over corners, supply, temperature and mismatch"
                      if goal["figure"] == "gain_spread_db" else goal["figure"],
                      "names": f"goal {goal['figure']}", "conditions": "highest less lowest of the gain rows",
                      "min": "", "typ": "", "max": number(value, "dB"), "unit": "dB",
                      "limit": limit_text([goal], "dB"), "source": whole["source"]})
    return table, missing


def table_lines(config, whole, model, detector, run):
    corners = config["corners"]
    table, missing = characteristics(config, whole, model)
    lines = [
        ".. Generated by make datasheet (doc/datasheet.py); edit the generator, not this file.",
        "",
        f"Run: {run}. The whole sign-off run ended SIGNOFF {whole['report']['verdict']}. Rows marked "
        f"{EXTRACTED} were simulated with {SOURCE_TEXT[EXTRACTED]}. Rows marked model come from the "
        f"Verilog-A model, and P1dB (with IIP3, where the run has not measured it) from the model's sweep at "
        f"{model['corner']}. The mode logic's rows come from Icarus on its RTL and gate-level netlist and from "
        "the stock OpenROAD flow's routed layout, and have no process corner. Typical is tt at 27 C and 1.8 V where the run has that point, and min and max span "
        "every point of the row.",
        "",
        ".. list-table:: Corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Transistors",
        "     - Passives",
        "     - Supply",
        "     - Temperature",
    ]
    for name in CORNERS:
        corner = corners[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner.get('res', 'typical')}",
                  f"     - {corner['vdd']:g} V", f"     - {corner['temp']:g} C"]
    lines += [
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 26 26 7 7 7 5 14 8",
        "",
        "   * - Characteristic",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
    ]
    for entry in table:
        names = f" ({entry['names']})" if entry["names"] else ""
        lines += [f"   * - {entry['label']}{names}", f"     - {entry['conditions']}", f"     - {entry['min']}",
                  f"     - {entry['typ']}", f"     - {entry['max']}", f"     - {entry['unit']}",
                  f"     - {entry['limit']}", f"     - {entry['source']}"]
    rise = dict(zip(detector["levels"], detector["rise_mv"]))
    lines += [
        "",
        f"The test pin's rise at tt runs from {rise[min(rise)]:.1f} mV at {min(rise):g} dBm to "
        f"{rise[max(rise)]:.0f} mV at {max(rise):g} dBm ({detector['source']}, signoff sim of the detector "
        "bench at each level).",
    ]
    if missing:
        lines += [
            "",
            ".. list-table:: Rows not measured in this run",
            "   :header-rows: 1",
            "   :widths: 60 25 15",
            "",
            "   * - Row",
            "     - Name",
            "     - Limit",
        ]
        for entry in missing:
            lines += [f"   * - {entry['label']}", f"     - {entry['names']}", f"     - {entry['limit']}"]
    return lines


# steps

def load_inputs(arguments, config):
    model = load_model(os.path.join(ROOT, arguments.model))
    whole = load_whole_run(os.path.join(ROOT, arguments.signoff), config)
    return whole, model


def check_detector_against_run(detector, whole):
    judged = [value for point, value in whole["values"].get("detector", {}).get("points", {}).items()
              if point.typical]
    swept = detector["rise_mv"][list(detector["levels"]).index(DETECTOR_ROW_DBM)]
    if len(judged) != 1:
        raise DatasheetError("the run has no detector figure at tt to check the sweep against")
    if abs(swept - judged[0]) > DETECTOR_SWEEP_SLACK * judged[0]:
        raise DatasheetError(f"the detector sweep gives {swept:.2f} mV at {DETECTOR_ROW_DBM} dBm and tt, the run "
                             f"{judged[0]:.2f} mV: sweep and run are of different circuits")


def write(arguments, config):
    run = run_name(arguments.run)
    whole, model = load_inputs(arguments, config)
    detector = load_detector_sweep(arguments.sweeps + "/detector", config)
    check_detector_against_run(detector, whole)
    lines = table_lines(config, whole, model, detector, run)

    figures = os.path.join(ROOT, arguments.figures)
    os.makedirs(figures, exist_ok=True)
    drawings = [
        ("gain_noise.png", draw_gain_noise, whole),
        ("s11.png", draw_s11, whole),
        ("mu.png", draw_mu, whole),
        ("gain_temperature.png", draw_gain_temperature, whole),
        ("gain_mismatch.png", draw_gain_histogram, whole),
        ("startup.png", draw_startup, whole),
        ("detector_levels.png", draw_detector, detector),
        ("output_power.png", draw_output_power, model),
    ]
    for name, draw, data in drawings:
        draw(data, os.path.join(figures, name), run)
        print(f"{os.path.join(arguments.figures, name)}: {os.path.getsize(os.path.join(figures, name)) // 1024} kB")
    with open(os.path.join(ROOT, arguments.table), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{arguments.table}: from {run}")


def sweep(arguments, config):
    load_inputs(arguments, config)
    os.makedirs(os.path.join(ROOT, arguments.sweeps), exist_ok=True)
    run_detector_sweep(arguments.sweeps + "/detector")


# Touchstone export

def touchstone_command(corner, temp, folder):
    return ["signoff", "sim", CONFIG, "sparam", "--corner", corner, "--at", f"temp={temp:g}", "-j", "1",
            "--out", folder]


def export_touchstone(corner, config, run, source):
    conditions = config["corners"][corner]
    runs = bench_runs(os.path.join(ROOT, TOUCHSTONE, "sim", corner), "sparam", config["corners"])
    path = os.path.join(own_run(runs, config["corners"], corner, "sparam"), "core.s2p")
    try:
        network = read_touchstone(path)
    except MeasurementError as error:
        raise DatasheetError(f"{corner}: {error}") from None

    with open(path) as handle:
        data = [line for line in handle.read().splitlines() if line.strip() and not line.lstrip().startswith("!")]
    passives = conditions.get("res", "typical")
    header = [
        "! gps_l1_lna on sky130A, two-port S-parameters in normal mode (test_mode and test_sel low)",
        "! Port 1 is rf_in with its 200 fF pad and no Lg, DC-coupled as the antenna's source is. Port 2 is",
        "! rf_out with the mixer input's 150 fF across it, fed through a 10 nF DC block. Both ports are 50 ohm,",
        "! so S21 here is the 50 ohm transfer of the bare macro. The specification's gain is a different figure:",
        "! rf_out over the source EMF with Lg on the board and rf_out loaded by 150 fF and the detector only.",
        "! gnd_rf returns through its 0.5 nH down-bond, and vdd and vss are ideal.",
        f"! Corner {corner}: {conditions['process']} transistors, passives {passives}, "
        f"{float(conditions['vdd']):g} V, {float(conditions['temp']):g} C",
        f"! {sentence(SOURCE_TEXT[source])}",
        f"! Generated by make touchstone (doc/datasheet.py) from benches/sparam.sp, run {run}",
    ]
    target = os.path.join(ROOT, TOUCHSTONE, f"gps_l1_lna_{corner}.s2p")
    with open(target, "w") as handle:
        handle.write("\n".join(header + data) + "\n")

    written = read_touchstone(target)
    if written.f.size != network.f.size or not np.allclose(written.s, network.s, rtol=1e-6, atol=1e-9):
        raise DatasheetError(f"{os.path.relpath(target, ROOT)} does not read back as the bench's core.s2p")
    return target


def touchstone(arguments, config):
    run = run_name(arguments.run)
    shutil.rmtree(os.path.join(ROOT, TOUCHSTONE), ignore_errors=True)
    os.makedirs(os.path.join(ROOT, TOUCHSTONE, "sim"))

    def simulate(corner):
        folder = os.path.join(TOUCHSTONE, "sim", corner)
        temp = float(config["corners"][corner]["temp"])
        result = subprocess.run(touchstone_command(corner, temp, folder), cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(ROOT, folder + ".log"), "w") as log:
            log.write(result.stdout + result.stderr)
        return result.returncode

    # A missed s11 or mu row makes signoff exit non-zero, and the file is still the macro's.
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        codes = dict(zip(CORNERS, pool.map(simulate, CORNERS)))
    for corner in CORNERS:
        log = os.path.join(ROOT, TOUCHSTONE, "sim", corner + ".log")
        source = sim_source(log, config)
        target = export_touchstone(corner, config, run, source)
        note = " (a missed s11 or mu row, the file is written all the same)" if codes[corner] else ""
        print(f"{os.path.relpath(target, ROOT)}: {corner}, {source}, signoff sim exit {codes[corner]}{note}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["sweep", "write", "touchstone"])
    parser.add_argument("--run", default="", help="name of the run in every caption (default: git describe)")
    parser.add_argument("--signoff", default=WHOLE_RUN, help="folder of the whole sign-off run")
    parser.add_argument("--model", default=MODEL, help="folder of the model's sweep_tt.csv and sweep_tt.json")
    parser.add_argument("--sweeps", default=SWEEPS, help="folder of the datasheet's own sweeps")
    parser.add_argument("--figures", default=FIGURES)
    parser.add_argument("--table", default=TABLE)
    arguments = parser.parse_args()

    try:
        config = load_config()
        SOURCE_TEXT[EXTRACTED] = SOURCE_TEXT[EXTRACTED].format(drawn=join_words(drawn_cells(config)))
        {"sweep": sweep, "write": write, "touchstone": touchstone}[arguments.step](arguments, config)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

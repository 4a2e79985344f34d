#!/usr/bin/env python3
"""Runs the mode_logic benches in Icarus and prints their figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir))
BENCH = os.path.join(ROOT, "logic", "tb", "mode_logic_tb.sv")
RESET_BENCH = os.path.join(ROOT, "logic", "tb", "mode_logic_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "mode_logic.sv")
NETLIST = os.path.join(ROOT, "build", "logic", "mode_logic.synth.v")

# functional cell models, no timing and no power pins
MODEL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.path.isfile(path):
            raise BenchError(f"cell model {path} is missing")
    return [argument for path in models for argument in ("-l", path)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(work, label, sources, extra=()):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{label}: {path} is missing")

    image = os.path.join(work, f"{label}.vvp")
    log = os.path.join(work, f"{label}.log")
    if os.path.exists(image):
        os.remove(image)
    compile_command = [tool("iverilog"), "-g2012", "-o", image, *sources, *extra]
    result = subprocess.run(compile_command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(work, f"{label}.compile.log"), "w") as handle:
        handle.write(" ".join(compile_command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(image):
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{label}: iverilog failed with exit code {result.returncode}")

    result = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=work)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{label}: vvp failed with exit code {result.returncode}")
    return result.stdout


def read_line(output, label, pattern):
    matches = re.findall(pattern, output, re.M)
    if len(matches) != 1:
        raise BenchError(f"{label}: expected one line matching {pattern!r}, found {len(matches)}")
    return matches[0]


def run_bench(work, netlist):
    runs = {
        "rtl": [BENCH, RTL],
        "gates": [BENCH, netlist],
    }
    total = 0
    for label, sources in runs.items():
        extra = cell_models() + MODEL_DEFINES if label == "gates" else []
        output = simulate(work, label, sources, extra)
        read_line(output, label, r"^mode_logic_tb: (end)$")
        checks, failures = read_line(output, label, r"^mode_logic_tb: checks (\d+) failures (\d+)$")
        if int(checks) == 0:
            raise BenchError(f"{label}: the bench made no check")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                sys.stderr.write(f"{label}: {line}\n")
        total += int(failures)
    return {"failures": total}


def run_reset(work, netlist):
    label = "reset"
    output = simulate(work, label, [RESET_BENCH, netlist], cell_models() + MODEL_DEFINES)
    read_line(output, label, r"^mode_logic_reset_tb: (end)$")
    before = int(read_line(output, label, r"^mode_logic_reset_tb: before reset unknown (\d+)$"))
    after = int(read_line(output, label, r"^mode_logic_reset_tb: after reset unknown (\d+)$"))

    # With every input unknown the outputs must be too, or the models hide X and
    # the count after reset would prove nothing.
    if before == 0:
        raise BenchError(f"{label}: no output is unknown with unknown inputs, the models do not carry X")
    if after:
        sys.stderr.write(f"{label}: " + read_line(output, label, r"^mode_logic_reset_tb: (after reset en_.*)$") + "\n")
    return {"unknown_outputs": after}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bench", "reset"])
    parser.add_argument("--netlist", default=NETLIST, help="gate-level Verilog of mode_logic")
    parser.add_argument("--work", help="folder for the images and logs (default: $SIGNOFF_DIR, "
                        "else build/logic/tb)")
    arguments = parser.parse_args()

    work = arguments.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "tb")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    try:
        if arguments.bench == "bench":
            figures = run_bench(work, os.path.abspath(arguments.netlist))
        else:
            figures = run_reset(work, os.path.abspath(arguments.netlist))
    except (BenchError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Decks around the transistor circuit and around the compiled model, and the ngspice runs of them."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

from ..constants import CARRIER_HZ
from ..tables import MeasurementError

CIRCUIT = ("spice/lumped.spice", "spice/gps_l1_lna.spice", "benches/fixture.spice")
BOARD = ("spice/lumped.spice", "benches/fixture.spice")
MODULE = "gps_l1_lna"
OSDI = "build/model/gps_l1_lna.osdi"
SOURCE = "model/gps_l1_lna.va"

# mixer input on rf_out, as in the gain bench
LOAD_FARADS = 150e-15

SWEEP_POINTS = 41
SWEEP_SPAN_HZ = 100e6
NOISE_SPAN_HZ = 10e6

# third-order products need these in a transient, with steps of at most 5 ps
TOLERANCES = "reltol=1e-6 vntol=1e-8"
STEP_S = 5e-12

# The model runs in about a second, so it takes tighter settings: at 1e-6 and 5 ps its products
# 75 dB under the tones read 0.1 dB low, at these within 0.01 dB.
MODEL_TOLERANCES = "reltol=1e-7 vntol=1e-10"
MODEL_STEP_S = 2e-12

# three ngspice runs at once, each on one thread
WORKERS = 3

FAILURE = re.compile(r"transient op|aborted|\berror\b|timestep too small|no such vector", re.IGNORECASE)


class SimulationError(MeasurementError):
    """An ngspice run that failed or left no trustworthy result."""


def _includes(root, paths):
    return "".join(f".include {os.path.join(root, path)}\n" for path in paths)


def _sweep():
    low, high = CARRIER_HZ - SWEEP_SPAN_HZ, CARRIER_HZ + SWEEP_SPAN_HZ
    return f"lin {SWEEP_POINTS} {low:.6e} {high:.6e}"


def _noise_sweep():
    return f"lin 3 {CARRIER_HZ - NOISE_SPAN_HZ:.6e} {CARRIER_HZ + NOISE_SPAN_HZ:.6e}"


def _complex_columns(names):
    lines = []
    for name, expression in names:
        lines.append(f"let {name}_re = real({expression})")
        lines.append(f"let {name}_im = imag({expression})")
    return "\n".join(lines) + "\n", " ".join(f"{name}_re {name}_im" for name, _ in names)


def _macro(suffix, output):
    """One copy of the macro in normal mode, its rf_in at node rf_in{suffix} and rf_out at output."""
    return (f"xdut{suffix} vdd 0 gnd_rf{suffix} rf_in{suffix} {output} mode{suffix} select{suffix} test_pin{suffix} gps_l1_lna\n"
            f"xreturn{suffix} gnd_rf{suffix} rf_return\n"
            f"ctester{suffix} test_pin{suffix} 0 10p\n"
            f"xmode{suffix} low mode{suffix} pin_driver\n"
            f"xselect{suffix} low select{suffix} pin_driver\n")


SMALL_COLUMNS = (
    ("gain", "v(rf_out)"),
    ("input_voltage", "v(rf_in)"),
    ("input_current", "i(vinput)"),
    ("short_input", "i(vinput_short)"),
    ("short_current", "i(vshort)"),
    ("output_impedance", "v(rf_out_open)"),
    ("board_ratio", "v(board_open)"),
    ("board_impedance", "v(board_driven)"),
)


def small_signal_deck(root, header, netlist):
    """Gain, input, short-circuit and output runs of the transistors, the board alone, and the noise."""
    lets, columns = _complex_columns(SMALL_COLUMNS)
    return (
        "GPS L1 LNA transistors: gain, input and output impedance, short-circuit current and noise\n"
        f".include {header}\n.include {netlist}\n" + _includes(root, CIRCUIT) +
        "\nvsupply vdd 0 {vdd}\nvlow low 0 0\n"
        "\n* gain and input impedance, as in the gain bench, with a noiseless source for the noise run\n"
        "vemf emf 0 dc 0 ac 1\nrsource emf board 50 noisy=0\nxboard board pad board_input\n"
        "vinput pad rf_in 0\n" + _macro("", "rf_out") + "cmixer rf_out 0 150f\n"
        "\n* rf_out shorted for RF through 1 uF, which leaves its bias alone\n"
        "vemf_short emf_short 0 dc 0 ac 1\nrsource_short emf_short board_short 50 noisy=0\n"
        "xboard_short board_short pad_short board_input\nvinput_short pad_short rf_in_short 0\n"
        + _macro("_short", "rf_out_short") + "vshort rf_out_short shorted 0\ncshort shorted 0 1u\n"
        "\n* output impedance with the source and board at rf_in and no mixer\n"
        "rsource_open 0 board_open_in 50 noisy=0\nxboard_open board_open_in rf_in_open board_input\n"
        + _macro("_open", "rf_out_open") + "iprobe 0 rf_out_open dc 0 ac 1\n"
        "\n* source and board alone: open-circuit voltage and impedance at the pad\n"
        "vemf_board emf_board 0 dc 0 ac 1\nrsource_board emf_board board_source 50 noisy=0\n"
        "xboard_alone board_source board_open board_input\n"
        "rsource_driven 0 board_driven_in 50 noisy=0\nxboard_driven board_driven_in board_driven board_input\n"
        "iboard 0 board_driven dc 0 ac 1\n"
        "\n.control\nop\n"
        "let i_lna_ma = 1000 * i(v.xdut.xls.vprobe)\necho \"i_lna_ma = $&i_lna_ma\"\n"
        "let board_ohms = @r.xboard.xlg.r1[resistance]\necho \"board_ohms = $&board_ohms\"\n"
        "let board_celsius = @r.xboard.xlg.r1[temp]\necho \"board_celsius = $&board_celsius\"\n"
        f"ac {_sweep()}\n" + lets +
        f"set wr_singlescale\nset wr_vecnames\nwrdata small.dat {columns}\n"
        f"noise v(rf_out) vemf {_noise_sweep()}\nsetplot noise1\n"
        "wrdata noise.dat inoise_spectrum\n.endc\n.end\n")


def _number(value):
    return repr(float(value))


def model_card(parameters):
    values = " ".join(f"{name}={_number(value)}" for name, value in parameters.items())
    return f".model lna {MODULE} {values}\n"


def model_small_signal_deck(root, header, parameters):
    """Gain and noise of the compiled model with the same source, board and load."""
    lets, columns = _complex_columns((("gain", "v(rf_out)"),))
    return (
        "GPS L1 LNA model: gain and noise\n"
        f".include {header}\n" + _includes(root, BOARD) + model_card(parameters) +
        "\nvemf emf 0 dc 0 ac 1\nrsource emf board 50 noisy=0\nxboard board rf_in board_input\n"
        "nlna rf_in rf_out 0 lna\ncmixer rf_out 0 150f\n"
        f"\n.control\nop\nac lin 3 {CARRIER_HZ - NOISE_SPAN_HZ:.6e} {CARRIER_HZ + NOISE_SPAN_HZ:.6e}\n" + lets +
        f"set wr_singlescale\nset wr_vecnames\nwrdata small.dat {columns}\n"
        f"noise v(rf_out) vemf {_noise_sweep()}\nsetplot noise1\n"
        "wrdata noise.dat inoise_spectrum\n.endc\n.end\n")


def tone_deck(root, header, tones, stop, netlist=None, parameters=None, record="tone.dat"):
    """Transient of one or two tones of (frequency, peak EMF) from the 50 ohm source.

    With netlist the transistor macro is simulated, with parameters the compiled model.
    """
    if (netlist is None) == (parameters is None):
        raise ValueError("a tone deck takes either the transistor netlist or the model's parameters")
    if netlist is not None:
        title = "GPS L1 LNA transistors: tone transient"
        around = f".include {netlist}\n" + _includes(root, CIRCUIT)
        device = "vsupply vdd 0 {vdd}\nvlow low 0 0\n" + _macro("", "rf_out")
        tolerances, step = TOLERANCES, STEP_S
    else:
        title = "GPS L1 LNA model: tone transient"
        around = _includes(root, BOARD) + model_card(parameters)
        device = "nlna rf_in rf_out 0 lna\n"
        tolerances, step = MODEL_TOLERANCES, MODEL_STEP_S

    if len(tones) == 1:
        (frequency, amplitude), = tones
        sources = f"vemf emf 0 dc 0 sin(0 {_number(amplitude)} {_number(frequency)})\n"
    elif len(tones) == 2:
        (first, low), (second, high) = tones
        sources = (f"vemf_low emf emf_mid dc 0 sin(0 {_number(low)} {_number(first)})\n"
                   f"vemf_high emf_mid 0 dc 0 sin(0 {_number(high)} {_number(second)})\n")
    else:
        raise ValueError("a tone deck takes one or two tones")

    return (
        f"{title}\n.include {header}\n" + around + f".options {tolerances}\n\n" + sources +
        "rsource emf board 50\nxboard board rf_in board_input\n" + device + "cmixer rf_out 0 150f\n"
        f"\n.control\nsave v(emf) v(rf_out)\ntran {_number(step)} {_number(stop)} 0 {_number(step)}\n"
        "let emf = v(emf)\nlet out = v(rf_out)\n"
        f"set wr_singlescale\nset wr_vecnames\nwrdata {record} emf out\n.endc\n.end\n")


def spiceinit(root, folder, osdi=None):
    """The project's ngspice settings for every deck in folder, and the compiled model copied beside them."""
    try:
        with open(os.path.join(root, ".spiceinit")) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"the project's .spiceinit cannot be read: {error}") from None
    if osdi is not None:
        shutil.copyfile(osdi, os.path.join(folder, os.path.basename(osdi)))
        # .spiceinit takes the plain osdi command, where a .control section would need pre_osdi
        lines.append(f"osdi {os.path.basename(osdi)}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compiled_model(root):
    """The compiled model from make, refused when missing or older than its source."""
    osdi, source = os.path.join(root, OSDI), os.path.join(root, SOURCE)
    if not os.path.isfile(osdi):
        raise SimulationError(f"{OSDI} is missing: build it with make")
    if os.path.isfile(source) and os.path.getmtime(source) > os.path.getmtime(osdi):
        raise SimulationError(f"{OSDI} is older than {SOURCE}: rebuild it with make")
    return osdi


def run(folder, name, text):
    """Write name.sp in folder, run it in ngspice and return its log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    failure = FAILURE.search(output)
    if failure:
        line = output[output.rfind("\n", 0, failure.start()) + 1:output.find("\n", failure.end())].strip()
        raise SimulationError(f"{name}.sp: {line}")
    return output


def run_all(folder, decks):
    """Run (name, text) decks, WORKERS at a time, and return their logs by name."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in decks}
        return {name: future.result() for name, future in futures.items()}


def echoed(log, name):
    """Value of a 'name = number' line that a deck echoed."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise SimulationError(f"the log holds {len(matches)} lines of {name}, expected one")
    try:
        return float(matches[0])
    except ValueError:
        raise SimulationError(f"{name} = {matches[0]} is not a number") from None

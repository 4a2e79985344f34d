"""Model bench: the model fitted to the transistors at one corner, and both simulated side by side."""

import json
import math
import os
import sys

import numpy as np

from ..constants import CARRIER_HZ
from ..noise import noise_figure_db
from ..tables import MeasurementError, read_table
from . import decks, fit
from .tones import last_periods, phasors

# single tones on the transistors for the third-order term, available power in dBm
LEVELS_DBM = (-32.0, -26.0, -22.0, -18.0)
SETTLE_S = 8e-9
WINDOW_PERIODS = 16

# two tones on the model, each on a bin of the 200 ns window
TWO_TONE_HZ = (1575e6, 1580e6)
TWO_TONE_SETTLE_S = 20e-9
TWO_TONE_WINDOW_S = 200e-9
MODEL_TWO_TONE_DBM = -30.0

# the transient's small-signal gain must agree with the AC gain to trust its compression
SMALL_SIGNAL_SLACK_DB = 0.05
# the compiled model must agree with its own equations
EQUATION_SLACK_DB = 0.01

# the input is fitted over the band and a margin, the output over the whole sweep
INPUT_SPAN_HZ = 40e6

RECORD = "model.json"
FREQUENCY_SLACK_HZ = 1.0


def carrier_index(frequency):
    index = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if abs(frequency[index] - CARRIER_HZ) > FREQUENCY_SLACK_HZ:
        raise MeasurementError(f"the sweep has no point at {CARRIER_HZ / 1e6:.2f} MHz")
    return index


def read_complex(path, names):
    """Frequency and complex columns NAME_re, NAME_im of a wrdata table."""
    columns = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    _, data = read_table(path, columns)
    values = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return data[:, 0], values


def read_inoise(path):
    _, data = read_table(path, ("frequency", "inoise_spectrum"))
    frequency, inoise = data[:, 0], data[:, 1]
    return frequency, inoise, float(np.interp(CARRIER_HZ, frequency, inoise))


def tone_stop():
    return SETTLE_S + WINDOW_PERIODS / CARRIER_HZ


def tone_gain(path):
    """Gain from the EMF to rf_out at the carrier over the record's last periods, and the EMF."""
    _, data = read_table(path, ("time", "emf", "out"))
    start, stop = last_periods(data[:, 0], CARRIER_HZ, WINDOW_PERIODS)
    emf, = phasors(data[:, 0], data[:, 1], [CARRIER_HZ], start, stop)
    out, = phasors(data[:, 0], data[:, 2], [CARRIER_HZ], start, stop)
    if abs(emf) == 0:
        raise MeasurementError(f"{os.path.basename(path)} has no tone at the source")
    return abs(out) / abs(emf), abs(emf)


def two_tone_stop():
    return TWO_TONE_SETTLE_S + TWO_TONE_WINDOW_S


def two_tone_products(path):
    """Output amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1 over the window after settling."""
    _, data = read_table(path, ("time", "emf", "out"))
    low, high = TWO_TONE_HZ
    frequencies = [low, high, 2 * low - high, 2 * high - low]
    return np.abs(phasors(data[:, 0], data[:, 2], frequencies, TWO_TONE_SETTLE_S, two_tone_stop()))


def two_tone_deck(root, header, level_dbm, netlist=None, parameters=None, record="two_tone.dat"):
    amplitude = fit.emf_peak(level_dbm)
    tones = [(frequency, amplitude) for frequency in TWO_TONE_HZ]
    return decks.tone_deck(root, header, tones, two_tone_stop(), netlist=netlist, parameters=parameters,
                           record=record)


def load_impedance(frequency):
    return 1 / (1j * 2 * math.pi * frequency * decks.LOAD_FARADS)


# transistors

def transistor_decks(root, header, netlist):
    runs = [("small", decks.small_signal_deck(root, header, netlist))]
    for index, level in enumerate(LEVELS_DBM):
        tones = [(CARRIER_HZ, fit.emf_peak(level))]
        runs.append((f"tone_{index}", decks.tone_deck(root, header, tones, tone_stop(), netlist=netlist,
                                                      record=f"tone_{index}.dat")))
    return runs


def fit_transistors(folder, logs):
    """Model parameters and the transistors' own figures from the runs in folder."""
    frequency, small = read_complex(os.path.join(folder, "small.dat"), [name for name, _ in decks.SMALL_COLUMNS])
    carrier = carrier_index(frequency)
    gain_db = fit.check_gain_db(20 * math.log10(abs(small["gain"][carrier])))

    # input, output and transconductance
    near = np.abs(frequency - CARRIER_HZ) <= INPUT_SPAN_HZ + FREQUENCY_SLACK_HZ
    parameters = fit.fit_input(frequency[near], small["input_voltage"][near] / small["input_current"][near])
    parameters.update(fit.fit_output(frequency, small["output_impedance"]))
    parameters["gm"] = fit.transconductance(frequency[carrier], parameters, small["short_input"][carrier],
                                            small["short_current"][carrier])

    # noise
    noise_frequency, inoise, inoise_carrier = read_inoise(os.path.join(folder, "noise.dat"))
    nf_db = noise_figure_db(noise_frequency, inoise)
    log = logs["small"]
    parameters["noise_voltage"] = fit.noise_voltage(inoise_carrier, small["board_ratio"][carrier],
                                                    decks.echoed(log, "board_ohms"), decks.echoed(log, "board_celsius"))

    # third-order term from the compression of single tones
    gains, emfs = zip(*(tone_gain(os.path.join(folder, f"tone_{index}.dat")) for index in range(len(LEVELS_DBM))))
    small_gain, coefficient, fifth = fit.compression(emfs, gains)
    if abs(20 * math.log10(small_gain) - gain_db) > SMALL_SIGNAL_SLACK_DB:
        raise MeasurementError(
            f"single tones extrapolate to {20 * math.log10(small_gain):.4f} dB, the AC gain is {gain_db:.4f} dB")
    gate, _ = fit.model_response(CARRIER_HZ, {**parameters, "gm3": 0.0}, small["board_ratio"][carrier],
                                 small["board_impedance"][carrier], load_impedance(CARRIER_HZ))
    parameters["gm3"] = fit.third_order_transconductance(parameters["gm"], coefficient, gate)

    board = {"ratio": small["board_ratio"][carrier], "impedance": small["board_impedance"][carrier]}
    transistors = {
        "gain_db": gain_db,
        "nf_db": nf_db,
        "i_lna_ma": decks.echoed(log, "i_lna_ma"),
        "tone_gains": list(gains),
        "tone_emfs": list(emfs),
        "compression": coefficient,
        "fifth_order": fifth,
    }
    ordered = {name: float(parameters[name]) for name in fit.PARAMETER_NAMES}
    return ordered, transistors, board


# model

def model_decks(root, header, parameters, emfs):
    runs = [("small", decks.model_small_signal_deck(root, header, parameters))]
    for index, emf in enumerate(emfs):
        runs.append((f"tone_{index}", decks.tone_deck(root, header, [(CARRIER_HZ, emf)], tone_stop(),
                                                      parameters=parameters, record=f"tone_{index}.dat")))
    runs.append(("two_tone", two_tone_deck(root, header, MODEL_TWO_TONE_DBM, parameters=parameters)))
    return runs


def model_figures(folder, parameters, transistors, board):
    frequency, small = read_complex(os.path.join(folder, "small.dat"), ["gain"])
    carrier = carrier_index(frequency)
    model_gain_db = 20 * math.log10(abs(small["gain"][carrier])) if abs(small["gain"][carrier]) > 0 else -math.inf
    if not math.isfinite(model_gain_db):
        raise MeasurementError(f"model gain is {model_gain_db} dB")

    _, expected = fit.model_response(CARRIER_HZ, parameters, board["ratio"], board["impedance"],
                                     load_impedance(CARRIER_HZ))
    if abs(20 * math.log10(abs(expected)) - model_gain_db) > EQUATION_SLACK_DB:
        raise MeasurementError(
            f"compiled model gives {model_gain_db:.4f} dB where its equations give {20 * math.log10(abs(expected)):.4f} dB")

    noise_frequency, inoise, _ = read_inoise(os.path.join(folder, "noise.dat"))
    model_nf_db = noise_figure_db(noise_frequency, inoise)

    # every comparison at the carrier: small signal, then each single tone
    model_db = [model_gain_db]
    transistor_db = [transistors["gain_db"]]
    for index, gain in enumerate(transistors["tone_gains"]):
        model_db.append(20 * math.log10(tone_gain(os.path.join(folder, f"tone_{index}.dat"))[0]))
        transistor_db.append(20 * math.log10(gain))

    products = two_tone_products(os.path.join(folder, "two_tone.dat"))
    return {
        "gain_error_db": fit.worst_gain_error(model_db, transistor_db),
        "iip3_dbm": fit.two_tone_iip3(MODEL_TWO_TONE_DBM, products[:2], products[2:]),
        "iip3_formula_dbm": fit.iip3_from_compression(transistors["compression"]),
        "model_gain_db": model_gain_db,
        "model_nf_db": model_nf_db,
        "gain_db": transistors["gain_db"],
        "nf_db": transistors["nf_db"],
        "i_lna_ma": transistors["i_lna_ma"],
    }


def run_bench(folder, root, header, netlist, corner):
    osdi = decks.compiled_model(root)
    decks.spiceinit(root, folder)
    logs = decks.run_all(folder, transistor_decks(root, header, netlist))
    parameters, transistors, board = fit_transistors(folder, logs)
    for name, value in parameters.items():
        print(f"model {name} = {value:.6g}", file=sys.stderr)

    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    decks.spiceinit(root, model_folder, osdi)
    decks.run_all(model_folder, model_decks(root, header, parameters, transistors["tone_emfs"]))
    figures = model_figures(model_folder, parameters, transistors, board)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}, not a finite number")

    record = {
        "generated_by": "python3 -m gpslna.model bench",
        "corner": corner,
        "header": os.path.relpath(header, folder),
        "netlist": os.path.relpath(netlist, folder),
        "parameters": parameters,
        "figures": figures,
        "levels_dbm": list(LEVELS_DBM),
        "transistor_tone_gains_db": [20 * math.log10(gain) for gain in transistors["tone_gains"]],
        "compression_per_square_volt": transistors["compression"],
        "fifth_order_per_volt_to_the_fourth": transistors["fifth_order"],
    }
    with open(os.path.join(folder, RECORD), "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    return figures

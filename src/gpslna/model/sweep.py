"""Level sweeps of the fitted model for the datasheet, and a two-tone check on the transistors."""

import csv
import json
import math
import os

import numpy as np

from ..constants import CARRIER_HZ, SOURCE_OHMS
from ..tables import MeasurementError
from . import decks, fit
from .bench import TWO_TONE_HZ, tone_gain, tone_stop, two_tone_deck, two_tone_products

# A cubic transconductance folds back past its peak output, which the transistors do not.
# At tt a single tone peaks near -7 dBm and each of two tones near -12 dBm, so the sweeps stop there.
SINGLE_TONE_DBM = tuple(np.arange(-40.0, -7.75, 0.5))
TWO_TONE_DBM = tuple(np.arange(-40.0, -11.5, 1.0))
TRANSISTOR_TWO_TONE_DBM = (-25.0, -20.0)

# the products of the lowest two levels must rise 3 dB per dB, or they sit in the numerical floor
SLOPE_SLACK = 0.05

COLUMNS = ("pin_dbm", "pout_dbm", "pim3_dbm")
POUT_DEFINITION = ("pin_dbm is the available power of each tone from the 50 ohm source. pout_dbm is the mean "
                   "peak voltage of the two tones on rf_out and pim3_dbm that of the larger third-order product, "
                   "each as the power it would deliver into 50 ohm (V^2 / 100 ohm).")


def load_record(path):
    """Parameters and corner that the model bench left in its run folder."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{path} is missing: run the model bench first") from None
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    parameters = record.get("parameters") if isinstance(record, dict) else None
    if not isinstance(parameters, dict) or sorted(parameters) != sorted(fit.PARAMETER_NAMES):
        raise MeasurementError(f"{path} does not hold the model's parameters")
    for name, value in parameters.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path} gives {name} as {value!r}, not a finite number")
    if not isinstance(record.get("corner"), str):
        raise MeasurementError(f"{path} names no corner")
    return record


def power_dbm(amplitude):
    """Power of a peak voltage amplitude into 50 ohm, in dBm."""
    if not amplitude > 0:
        raise MeasurementError(f"an amplitude of {amplitude!r} V has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def compression_point(levels_dbm, gains):
    """Input level in dBm where the gain has fallen 1 dB below that of the lowest level."""
    levels = np.asarray(levels_dbm, dtype=float)
    drop = 20 * np.log10(np.asarray(gains, dtype=float) / gains[0])
    below = np.flatnonzero(drop <= -1)
    if below.size == 0:
        raise MeasurementError(f"the gain falls by {-drop.min():.3g} dB at most, never by 1 dB within the sweep")
    index = int(below[0])
    share = (-1 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def intercept(levels_dbm, products):
    """IIP3 at the lowest level, after checking the 3 to 1 slope of the products."""
    rows = np.asarray(products, dtype=float)
    pout = 20 * np.log10(rows[:, :2])
    pim3 = 20 * np.log10(rows[:, 2:])
    slope = (pim3[1] - pim3[0]) / (levels_dbm[1] - levels_dbm[0])
    if np.any(np.abs(slope - 3) > SLOPE_SLACK):
        raise MeasurementError(f"third-order products rise {slope.min():.3f} to {slope.max():.3f} dB per dB, not 3")
    return fit.two_tone_iip3(levels_dbm[0], rows[0, :2], rows[0, 2:])


def model_sweep(record_path, out_folder):
    """Single-tone compression and two-tone sweeps of the model that the record holds."""
    record = load_record(record_path)
    corner, parameters = record["corner"], record["parameters"]
    root = os.getcwd()
    osdi = decks.compiled_model(root)
    folder = os.path.join(out_folder, f"sweep_{corner}")
    os.makedirs(folder, exist_ok=True)
    decks.spiceinit(root, folder, osdi)
    header = os.path.join(os.path.dirname(os.path.abspath(record_path)), record["header"])

    runs = []
    for index, level in enumerate(SINGLE_TONE_DBM):
        tones = [(CARRIER_HZ, fit.emf_peak(level))]
        runs.append((f"single_{index}", decks.tone_deck(root, header, tones, tone_stop(), parameters=parameters,
                                                        record=f"single_{index}.dat")))
    for index, level in enumerate(TWO_TONE_DBM):
        runs.append((f"two_{index}", two_tone_deck(root, header, level, parameters=parameters,
                                                   record=f"two_{index}.dat")))
    decks.run_all(folder, runs)

    gains = [tone_gain(os.path.join(folder, f"single_{index}.dat"))[0] for index in range(len(SINGLE_TONE_DBM))]
    p1db = compression_point(SINGLE_TONE_DBM, gains)
    products = [two_tone_products(os.path.join(folder, f"two_{index}.dat")) for index in range(len(TWO_TONE_DBM))]
    iip3 = intercept(TWO_TONE_DBM, products)

    table = os.path.join(out_folder, f"sweep_{corner}.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for level, row in zip(TWO_TONE_DBM, products):
            writer.writerow([f"{level:.2f}", f"{power_dbm(row[:2].mean()):.4f}", f"{power_dbm(row[2:].max()):.4f}"])
    summary = {
        "generated_by": "python3 -m gpslna.model sweep",
        "source": "model",
        "corner": corner,
        "p1db_in_dbm": p1db,
        "iip3_dbm": iip3,
        "tones_hz": list(TWO_TONE_HZ),
        "single_tone_hz": CARRIER_HZ,
        "definition": POUT_DEFINITION,
        "parameters": parameters,
    }
    with open(os.path.join(out_folder, f"sweep_{corner}.json"), "w") as handle:
        json.dump(summary, handle, indent=2)
        handle.write("\n")
    return summary


def transistor_two_tone(record_path, out_folder, levels=TRANSISTOR_TWO_TONE_DBM):
    """Two tones on the transistors and on the model at the same levels, with their IIP3 side by side."""
    record = load_record(record_path)
    corner, parameters = record["corner"], record["parameters"]
    run_folder = os.path.dirname(os.path.abspath(record_path))
    header = os.path.join(run_folder, record["header"])
    netlist = os.path.join(run_folder, record["netlist"])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing: run the model bench at {corner} first")
    root = os.getcwd()
    osdi = decks.compiled_model(root)

    folder = os.path.join(out_folder, f"two_tone_{corner}")
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    decks.spiceinit(root, folder)
    decks.spiceinit(root, model_folder, osdi)
    decks.run_all(model_folder, [(f"two_{index}", two_tone_deck(root, header, level, parameters=parameters,
                                                                record=f"two_{index}.dat"))
                                 for index, level in enumerate(levels)])
    decks.run_all(folder, [(f"two_{index}", two_tone_deck(root, header, level, netlist=netlist,
                                                          record=f"two_{index}.dat"))
                           for index, level in enumerate(levels)])

    rows = []
    for index, level in enumerate(levels):
        transistor = two_tone_products(os.path.join(folder, f"two_{index}.dat"))
        model = two_tone_products(os.path.join(model_folder, f"two_{index}.dat"))
        rows.append({
            "pin_dbm": level,
            "transistor_iip3_dbm": fit.two_tone_iip3(level, transistor[:2], transistor[2:]),
            "model_iip3_dbm": fit.two_tone_iip3(level, model[:2], model[2:]),
            "transistor_gain_db": 20 * math.log10(transistor[:2].mean() / fit.emf_peak(level)),
            "model_gain_db": 20 * math.log10(model[:2].mean() / fit.emf_peak(level)),
        })
        rows[-1]["difference_db"] = rows[-1]["model_iip3_dbm"] - rows[-1]["transistor_iip3_dbm"]
    summary = {
        "generated_by": "python3 -m gpslna.model two-tone",
        "corner": corner,
        "tones_hz": list(TWO_TONE_HZ),
        "transistor_settings": {"options": decks.TOLERANCES, "step_s": decks.STEP_S},
        "model_settings": {"options": decks.MODEL_TOLERANCES, "step_s": decks.MODEL_STEP_S},
        "levels": rows,
    }
    with open(os.path.join(out_folder, f"two_tone_{corner}.json"), "w") as handle:
        json.dump(summary, handle, indent=2)
        handle.write("\n")
    return summary

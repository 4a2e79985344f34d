import math

import numpy as np
import pytest

from gpslna.tables import MeasurementError, check_scale, read_table, spice_number


def wrdata_text(names, columns):
    """Text laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


GOOD = wrdata_text(["time", "emf", "out"], [[0.0, 1e-12, 2e-12, 3e-12], [0.0, 0.1, 0.2, -0.1], [0.5, 0.4, 0.3, 0.2]])


# a good table

def test_reads_names_and_rows(tmp_path):
    path = tmp_path / "top.dat"
    path.write_text(GOOD)
    names, data = read_table(str(path), ("time", "emf", "out"))
    assert names == ["time", "emf", "out"]
    assert data.shape == (4, 3)
    assert data[3, 1] == -0.1
    assert data[1, 0] == 1e-12


def test_blank_trailing_lines_are_fine(tmp_path):
    path = tmp_path / "top.dat"
    path.write_text(GOOD + "\n\n")
    assert read_table(str(path))[1].shape == (4, 3)


# garbled tables

def garble(kind):
    lines = GOOD.splitlines()
    if kind == "word":
        lines[2] = lines[2].replace("1.00000000e-01", "1.0000O000e-01")
    elif kind == "short row":
        lines[3] = " ".join(lines[3].split()[:2])
    elif kind == "long row":
        lines[3] += " 1.0"
    elif kind == "nan":
        lines[2] = lines[2].replace("1.00000000e-01", "nan")
    elif kind == "infinite":
        lines[4] = lines[4].replace("2.00000000e-01", "-inf")
    elif kind == "repeated time":
        lines[3] = lines[3].replace("2.00000000e-12", "1.00000000e-12")
    elif kind == "falling time":
        lines[2], lines[3] = lines[3], lines[2]
    elif kind == "complex columns":
        lines[0] = " time            out             out"
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "one row":
        lines = lines[:2]
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["word", "short row", "long row", "nan", "infinite", "repeated time",
                                  "falling time", "complex columns", "header only", "one row", "empty"])
def test_garbled_table_fails(tmp_path, kind):
    path = tmp_path / "top.dat"
    path.write_text(garble(kind))
    assert path.read_text() != GOOD
    with pytest.raises(MeasurementError):
        read_table(str(path))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "top.dat"
    path.write_text(GOOD.replace("emf ", "v(emf)", 1))
    with pytest.raises(MeasurementError, match="expected time emf out"):
        read_table(str(path), ("time", "emf", "out"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="noise.dat is missing"):
        read_table(str(tmp_path / "noise.dat"))


def test_scale_must_increase():
    assert check_scale([1, 2, 3], "scale")[2] == 3
    for values in ([1, 1, 2], [3, 2, 1], [1, math.nan, 3], [1]):
        with pytest.raises(MeasurementError):
            check_scale(np.array(values, dtype=float), "scale")


@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("10u", 10e-6), ("1.4268k", 1426.8), ("2.2meg", 2.2e6),
                                         ("-20", -20.0), ("1.62", 1.62), ("3e-3", 3e-3), ("0.5p", 0.5e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "10x", "1.2.3", "1e", "ten"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(MeasurementError):
        spice_number(text)

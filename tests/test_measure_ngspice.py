import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from gpslna.noise import gain_and_noise_figure, read_noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_deck(deck, folder, temperature=None):
    """Run a deck from tests/cases in folder, optionally at another .temp."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with open(os.path.join(CASES, deck)) as handle:
        text = handle.read()
    if temperature is not None:
        text, count = re.subn(r"^\.temp .*$", f".temp {temperature}", text, flags=re.MULTILINE)
        assert count == 1
    path = folder / deck
    path.write_text(text)
    shutil.copyfile(os.path.join(ROOT, ".spiceinit"), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def post(kind, folder):
    """Figures of the post script, run as the testbench runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "gpslna.post", kind], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# A matched pad of loss L at temperature T gives F = 1 + (L - 1) T / 290 K, with the source and load noiseless.
@pytest.mark.parametrize("celsius, expected", [(27, 3.09), (85, 3.49)])
def test_noise_figure_of_a_3db_pad(tmp_path, celsius, expected):
    run_deck("tpad_noise.sp", tmp_path, celsius)
    figure = post("noise", tmp_path)["nf_db"]
    exact = 10 * math.log10(1 + (2 - 1) * (celsius + 273.15) / 290)
    assert exact == pytest.approx(expected, abs=0.005)
    assert figure == pytest.approx(exact, abs=0.02)


# half the EMF reaches the pad's matched input, and the pad passes 1/sqrt(2) of it
def test_gain_over_the_noise_sweep_of_a_3db_pad(tmp_path):
    run_deck("tpad_noise.sp", tmp_path)
    gain, _ = gain_and_noise_figure(*read_noise(str(tmp_path)))
    assert gain == pytest.approx(20 * math.log10(0.5 / math.sqrt(2)), abs=1e-3)


def test_sparameters_of_a_unilateral_twoport(tmp_path):
    run_deck("unilateral_sparam.sp", tmp_path)
    figures = post("sparam", tmp_path)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)
    assert figures["mu_min"] == pytest.approx(7 / 3, abs=1e-5)


def test_gain_of_a_divider_transient(tmp_path):
    run_deck("divider_tone.sp", tmp_path)
    figures = post("top", tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert figures["emf_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(50, rel=1e-3)

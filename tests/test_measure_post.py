import math

import numpy as np
import pytest

from gpslna import post
from gpslna.constants import BOLTZMANN


def write_noise(folder, density):
    frequency = np.geomspace(1e9, 2e9, 11)
    lines = [" frequency       inoise_spectrum  onoise_spectrum"]
    lines += [f" {f:.8e}  {density:.8e}  {10 * density:.8e} " for f in frequency]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")


def test_figures_are_printed_as_name_equals_number(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, math.sqrt(4 * BOLTZMANN * 290 * 50))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    output = capsys.readouterr()
    name, value = output.out.strip().split(" = ")
    assert name == "nf_db"
    assert float(value) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert output.err == ""


@pytest.mark.parametrize("kind, missing", [("noise", "noise.dat"), ("sparam", "s11.dat"),
                                           ("startup", "startup.dat"), ("top", "top.dat")])
def test_missing_input_fails(tmp_path, monkeypatch, capsys, kind, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([kind]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert missing in output.err


def test_garbled_input_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, 1e-9)
    path = tmp_path / "noise.dat"
    path.write_text(path.read_text().replace("1.00000000e-09", "nan", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "not finite" in output.err


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_kind_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(SystemExit) as stop:
        post.main(["gain"])
    assert stop.value.code != 0


# start-up bands

def write_startup(folder, lna_final, copy_final):
    time = np.linspace(0, 30e-6, 1501)
    rise = -np.expm1(-time / 1e-6)
    lines = [" time              i_lna             i_copy"]
    lines += [f" {t:.8e}  {lna_final * r:.8e}  {copy_final * r:.8e}" for t, r in zip(time, rise)]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


BAND_ARGUMENTS = ["--band", "i_lna=2.3e-3:8e-3", "--band", "i_copy=8e-6:24e-6"]


def printed(text):
    return {name: value for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def test_startup_in_band_prints_its_settle_time(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 4.2e-3, 13.7e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", *BAND_ARGUMENTS]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["settle_us"]) == pytest.approx(math.log(20), abs=0.02)
    assert figures["in_band_i_lna"] == "1"
    assert figures["in_band_i_copy"] == "1"


def test_startup_dead_copy_prints_the_record_end(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 4.2e-3, 0.75e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", *BAND_ARGUMENTS]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["settle_us"]) == pytest.approx(30.0)
    assert figures["in_band_i_copy"] == "0"
    assert figures["in_band_i_lna"] == "1"


def test_startup_without_bands_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 4.2e-3, 13.7e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "--band", "i_lna=2.3e-3:8e-3"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "i_copy has no expected band" in output.err


@pytest.mark.parametrize("band", ["i_copy=24e-6:8e-6", "i_copy=8u:24u", "i_copy"])
def test_startup_bad_band_fails(tmp_path, monkeypatch, capsys, band):
    write_startup(tmp_path, 4.2e-3, 13.7e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "--band", "i_lna=2.3e-3:8e-3", "--band", band]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "band" in output.err


def test_band_on_another_bench_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, 1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise", "--band", "i_lna=2.3e-3:8e-3"]) != 0
    assert "startup bench only" in capsys.readouterr().err

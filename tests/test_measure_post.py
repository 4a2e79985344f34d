import math

import numpy as np
import pytest

from gpslna import post
from gpslna.constants import BOLTZMANN


def write_noise(folder, density):
    frequency = np.geomspace(1e9, 2e9, 11)
    lines = [" frequency       inoise_spectrum"] + [f" {f:.8e}  {density:.8e} " for f in frequency]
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


@pytest.mark.parametrize("kind, missing", [("noise", "noise.dat"), ("sparam", "band.s2p"),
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

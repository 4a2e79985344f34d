import os
import sys

import pytest

from gpslna.tables import MeasurementError

DESIGN = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "design")
sys.path.insert(0, DESIGN)

import rc_check  # noqa: E402

# lna_core reduced to one device of each kind, with a few wires on each RF net
CORE = """\
* lna_core, extracted by Magic
.subckt lna_core vdd vss rf_in rf_out tank src vgate vcas
X0 mid__t0 gate__t1 src__t0 vss__t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 src__t1 gate__t2 mid__t1 vss__t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 tank__t0 vcas__t0 mid__t2 vss__t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 vss__t1 vdd__t0 vss__t2 vss__t9 sky130_fd_pr__nfet_01v8 w=10 l=4
X4 gin rf_in__t0 sky130_fd_pr__cap_mim_m3_1 l=38 w=38
X5 gin__t0 gate__t0 sky130_fd_pr__res_generic_po w=4 l=3.3
X6 vcas__t1 vss__t3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 tank__t1 vdd__t1 sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X8 vdd__t2 tank__t2 vss__t9 sky130_fd_pr__res_high_po_1p41 l=4
X9 rf_out__t0 tank__t3 sky130_fd_pr__res_generic_po w=5 l=2.1
Rw0 rf_in rf_in__t0 0.25
Rw1 gin gin__t0 1.5
Rw2 gate__t0 gate__n0 0.5
Rw3 gate__n0 gate__t1 1
Rw4 gate__n0 gate__t2 1
Rw5 src src__t0 2
Rw6 src src__t1 2
Rw7 mid__t0 mid__n0 1
Rw8 mid__t1 mid__n0 1
Rw9 mid__n0 mid__t2 0.5
Rw10 vcas vcas__t1 0.1
Rw11 vcas__t1 vcas__t0 3
Rw12 vss vss__t3 0.2
Rw13 vss vss__t1 0.4
Rw14 vss__t1 vss__t2 0
Rw15 tank tank__t1 0.05
Rw16 tank tank__t2 1.5k
Rw17 tank tank__t3 5
Rw18 tank tank__t0 2.5
Rw19 rf_out rf_out__t0 5
Rw20 vdd vdd__t1 0.04
Rw21 vdd vdd__t2 3
Rw22 vdd vdd__t0 0.6
C0 tank vss 1e-15
.ends lna_core
"""


def table():
    return {about: ohms for _, about, ohms in rc_check.resistance_table(CORE)}


def test_series_and_parallel_paths():
    figures = table()
    assert figures["RGS to M1's gates"] == pytest.approx(1.0)
    assert figures["src pin to M1's sources"] == pytest.approx(1.0)
    assert figures["M1's drains to M2's sources"] == pytest.approx(1.0)
    assert figures["CB's top plate to RGS"] == pytest.approx(1.5)
    assert figures["rf_in pin to CB's bottom plate"] == pytest.approx(0.25)


def test_terminal_roles_and_returns():
    figures = table()
    assert figures["CC's top plates to M2's gates"] == pytest.approx(3.0)
    assert figures["vcas pin to CC's top plates"] == pytest.approx(0.1)
    assert figures["vdd pin to CT's bottom plate"] == pytest.approx(0.04)
    assert figures["tank pin to CT's top plate"] == pytest.approx(0.05)
    assert figures["tank pin to RL"] == pytest.approx(1500)
    assert figures["vdd pin to RL"] == pytest.approx(3.0)
    assert figures["vss pin to MD's sources and drains"] == pytest.approx(0.4)
    assert figures["vdd pin to MD's gates"] == pytest.approx(0.6)


def test_mesh_with_shorted_group():
    # two 1 ohm arms joined by a 2 ohm cross piece, which carries current only while c floats
    resistors = [("a", "n", 1.0), ("n", "b", 1.0), ("a", "m", 1.0), ("m", "c", 1.0), ("n", "m", 2.0)]
    assert rc_check.resistance(resistors, ["a"], ["b", "c"]) == pytest.approx(1.0)
    assert rc_check.resistance(resistors, ["a"], ["b"]) == pytest.approx(1.75)
    assert rc_check.resistance(resistors, ["a", "b"], ["b"]) == 0.0


def test_groups_apart_fail():
    with pytest.raises(MeasurementError):
        rc_check.resistance([("a", "b", 1.0), ("c", "d", 1.0)], ["a"], ["d"])
    with pytest.raises(MeasurementError):
        rc_check.resistance([("a", "b", 1.0)], [], ["b"])


def test_netlist_without_resistance_fails():
    plain = "\n".join(line for line in CORE.splitlines() if not line.startswith("Rw"))
    with pytest.raises(MeasurementError, match="parasitics rc"):
        rc_check.resistance_table(plain)


def test_garbled_netlists_fail():
    with pytest.raises(MeasurementError):
        rc_check.resistance_table(CORE.replace("Rw5 src src__t0 2", "Rw5 src src__t0 two"))
    with pytest.raises(MeasurementError):
        rc_check.resistance_table(CORE.replace(".subckt lna_core", ".subckt other"))
    with pytest.raises(MeasurementError, match="RGS"):
        rc_check.resistance_table(CORE.replace("X5 gin__t0 gate__t0", "X5 gin__t0 gin__t1"))


def test_config_marks_drawn_cells():
    text = ('include = "x.toml"\n\n[[cell]]\nname = "lna_core"\nlayout = "a.gds"\nschematic = "a.spice"\n\n'
            '[[cell]]\nname = "esd_rf"\nschematic = "b.spice"\n\n[[bench]]\nname = "gain"\n')
    written, cells = rc_check.resistive_config(text, ("lna_core", "esd_rf"))
    assert cells == ["lna_core"]
    assert written.count('parasitics = "rc"') == 1
    assert 'name = "lna_core"\nparasitics = "rc"\nlayout' in written
    with pytest.raises(MeasurementError):
        rc_check.resistive_config(text.replace('layout = "a.gds"\n', ""), ("lna_core",))


def test_values_and_differences(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,15.25,dB,layout\ngain_high,tt,15.25,dB,layout\n"
                    "nf,tt,2.5,dB,layout\n")
    assert rc_check.read_values(str(path)) == {"gain": 15.25, "nf": 2.5}
    resistive = {"tt": {"gain": 14.9, "nf": 2.7}, "ff_hot": {"gain": 14.5, "nf": 2.45}}
    capacitive = {"tt": {"gain": 15.0, "nf": 2.4}, "ff_hot": {"gain": 14.6, "nf": 2.4}}
    rows = {(point, figure): (difference, met)
            for point, figure, _, _, difference, met in rc_check.compare(resistive, capacitive)}
    assert rows[("tt", "gain")][0] == pytest.approx(-0.1)
    assert rows[("tt", "nf")] == (pytest.approx(0.3), False)
    assert rows[("ff_hot", "nf")] == (pytest.approx(0.05), True)


def test_values_missing_fail(tmp_path):
    with pytest.raises(MeasurementError):
        rc_check.read_values(str(tmp_path / "values.csv"))
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,15.25,dB,layout\n")
    with pytest.raises(MeasurementError, match="nf"):
        rc_check.read_values(str(path))

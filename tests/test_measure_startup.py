import math

import numpy as np
import pytest

from gpslna.startup import final_value, measure_startup, parse_bands, peak_ratio, settle_time
from gpslna.tables import MeasurementError

TIME = np.linspace(0, 40e-6, 4001)
TAU = 1e-6
END_US = 40.0

BANDS = {"i_lna": (1e-3, 8e-3), "i_copy": (-100e-6, -10e-6), "i_det": (1e-3, 8e-3)}


def bands(*names):
    return {name: BANDS[name] for name in names}


def charging(tau=TAU, delay=0.0, final=4e-3):
    """Current rising as 1 - exp(-t / tau) after a delay, within 5% of final at delay + tau ln 20."""
    return final * np.where(TIME > delay, -np.expm1(-(TIME - delay) / tau), 0.0)


def write_startup(folder, columns, time=TIME):
    names = ["time", *columns]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(time, *columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


# known settling

def test_exponential_settles_at_tau_ln20():
    assert settle_time(TIME, charging()) == pytest.approx(TAU * math.log(20), abs=2e-9)


def test_delayed_exponential():
    assert settle_time(TIME, charging(delay=5e-6)) == pytest.approx(5e-6 + TAU * math.log(20), abs=2e-9)


def test_negative_current_falling_from_above():
    # -2 mA (1 + 0.5 exp(-t / tau)) is within 5% once 0.5 exp(-t / tau) = 0.05
    current = -2e-3 * (1 + 0.5 * np.exp(-TIME / TAU))
    assert settle_time(TIME, current) == pytest.approx(TAU * math.log(10), abs=2e-9)


def test_ringing_settles_at_its_last_excursion():
    # the envelope 0.3 exp(-t / tau) reaches 5% at tau ln 6, the last peak outside comes before that
    current = 1e-3 * (1 + 0.3 * np.exp(-TIME / TAU) * np.cos(2 * math.pi * TIME / 0.4e-6))
    settled = settle_time(TIME, current)
    assert 1.4e-6 < settled < TAU * math.log(6)
    assert np.all(abs(current[TIME >= settled] / 1e-3 - 1) <= 0.05 + 1e-12)


def test_settled_from_the_start():
    assert settle_time(TIME, np.full(TIME.size, 1e-3)) == 0.0


def test_final_value_is_the_mean_of_the_last_percent():
    # the last 1% holds 41 samples
    assert final_value(TIME, np.where(TIME > 39.595e-6, 2.0, 1.0)) == pytest.approx(2.0)
    assert final_value(TIME, np.where(TIME > 39.795e-6, 2.0, 1.0)) == pytest.approx((20 + 2 * 21) / 41)


def test_final_value_takes_at_least_five_samples():
    # samples every 0.2 us, so the last 1% holds only three
    time = np.linspace(0, 40e-6, 201)
    assert final_value(time, np.where(time > 38.9e-6, 2.0, 1.0)) == pytest.approx(2.0)
    assert final_value(time, np.where(time > 39.3e-6, 2.0, 1.0)) == pytest.approx((1 + 2 * 4) / 5)


# later column wins

@pytest.mark.parametrize("slow_first", [True, False])
def test_later_settling_column_sets_the_figure(tmp_path, slow_first):
    bands = {"i_lna": (1e-3, 8e-3), "i_copy": (1e-3, 8e-3)}
    slow, fast = charging(tau=2 * TAU), charging(tau=TAU)
    columns = {"i_lna": slow, "i_copy": fast} if slow_first else {"i_lna": fast, "i_copy": slow}
    write_startup(tmp_path, columns)
    figures = measure_startup(str(tmp_path), bands)
    slow_us, fast_us = 2 * math.log(20), math.log(20)
    assert figures["settle_us"] == pytest.approx(slow_us, abs=1e-3)
    assert figures["settle_i_lna_us"] == pytest.approx(slow_us if slow_first else fast_us, abs=1e-3)
    assert figures["settle_i_copy_us"] == pytest.approx(fast_us if slow_first else slow_us, abs=1e-3)
    assert list(figures) == ["settle_us", "settle_i_lna_us", "in_band_i_lna", "final_i_lna_ua", "peak_ratio_i_lna",
                             "settle_i_copy_us", "in_band_i_copy", "final_i_copy_ua", "peak_ratio_i_copy"]


def test_third_column_is_measured_alike(tmp_path):
    write_startup(tmp_path, {"i_lna": charging(), "i_copy": charging(final=-50e-6), "i_det": charging(delay=10e-6)})
    figures = measure_startup(str(tmp_path), bands("i_lna", "i_copy", "i_det"))
    assert figures["settle_i_det_us"] == pytest.approx(10 + math.log(20), abs=1e-3)
    assert figures["settle_us"] == figures["settle_i_det_us"]


# expected bands

def test_settled_record_inside_its_bands_keeps_its_settle_times(tmp_path):
    write_startup(tmp_path, {"i_lna": charging(delay=5e-6), "i_copy": charging(final=-50e-6)})
    figures = measure_startup(str(tmp_path), bands("i_lna", "i_copy"))
    assert figures["settle_us"] == pytest.approx(5 + math.log(20), abs=1e-3)
    assert figures["settle_i_copy_us"] == pytest.approx(math.log(20), abs=1e-3)
    assert figures["in_band_i_lna"] == 1 and figures["in_band_i_copy"] == 1
    assert figures["final_i_lna_ua"] == pytest.approx(4000, rel=1e-6)
    assert figures["final_i_copy_ua"] == pytest.approx(-50, rel=1e-6)


def one_bad_column(bad, live, bad_first):
    """Columns i_lna and i_det in that order, with the bad record in the first or the second."""
    bad_name, live_name = ("i_lna", "i_det") if bad_first else ("i_det", "i_lna")
    columns = {"i_lna": None, "i_det": None}
    columns[bad_name], columns[live_name] = bad, live
    return columns, bad_name, live_name


@pytest.mark.parametrize("dead_first", [True, False])
def test_dead_bias_reads_the_record_end(tmp_path, dead_first):
    # settled, but at 1 nA: the figure must miss the row, not read the time it went flat
    columns, dead_name, live_name = one_bad_column(charging(final=1e-9), charging(final=4e-3), dead_first)
    write_startup(tmp_path, columns)
    figures = measure_startup(str(tmp_path), bands("i_lna", "i_det"))
    assert figures["settle_us"] == pytest.approx(END_US)
    assert figures[f"settle_{dead_name}_us"] == pytest.approx(END_US)
    assert figures[f"in_band_{dead_name}"] == 0
    assert figures[f"final_{dead_name}_ua"] == pytest.approx(1e-3, rel=1e-6)
    assert figures[f"settle_{live_name}_us"] == pytest.approx(math.log(20), abs=1e-3)
    assert figures[f"in_band_{live_name}"] == 1

    # a dead column has no peak ratio, so a row on it fails for want of a figure
    assert f"peak_ratio_{dead_name}" not in figures
    assert figures[f"peak_ratio_{live_name}"] == pytest.approx(1.0, abs=1e-9)


def test_dead_bias_at_zero_reads_the_record_end(tmp_path):
    write_startup(tmp_path, {"i_lna": np.zeros(TIME.size)})
    figures = measure_startup(str(tmp_path), {"i_lna": (1e-3, 8e-3)})
    assert figures["settle_us"] == pytest.approx(END_US)
    assert figures["in_band_i_lna"] == 0


@pytest.mark.parametrize("stuck_first", [True, False])
def test_stuck_bias_reads_the_record_end(tmp_path, stuck_first):
    # ten times the top of its band, settled early
    columns, stuck_name, live_name = one_bad_column(charging(final=80e-3), charging(final=4e-3, delay=5e-6),
                                                    stuck_first)
    write_startup(tmp_path, columns)
    figures = measure_startup(str(tmp_path), bands("i_lna", "i_det"))
    assert figures["settle_us"] == pytest.approx(END_US)
    assert figures[f"settle_{stuck_name}_us"] == pytest.approx(END_US)
    assert figures[f"in_band_{stuck_name}"] == 0
    assert figures[f"settle_{live_name}_us"] == pytest.approx(5 + math.log(20), abs=1e-3)
    assert figures[f"in_band_{live_name}"] == 1
    assert f"peak_ratio_{stuck_name}" not in figures


@pytest.mark.parametrize("final, inside", [
    (4e-3, True), (3.01e-3, True), (4.99e-3, True),
    (2.99e-3, False), (5.01e-3, False),
    (2e-3, False), (8e-3, False), (-4e-3, False),
])
def test_band_edges(tmp_path, final, inside):
    write_startup(tmp_path, {"i_lna": charging(final=final)})
    figures = measure_startup(str(tmp_path), {"i_lna": (3e-3, 5e-3)})
    assert figures["in_band_i_lna"] == int(inside)
    expected = math.log(20) if inside else END_US
    assert figures["settle_us"] == pytest.approx(expected, abs=1e-3)


def test_negative_band_takes_a_negative_current(tmp_path):
    write_startup(tmp_path, {"i_copy": charging(final=-20e-6)})
    assert measure_startup(str(tmp_path), {"i_copy": (-30e-6, -10e-6)})["in_band_i_copy"] == 1
    assert measure_startup(str(tmp_path), {"i_copy": (10e-6, 30e-6)})["in_band_i_copy"] == 0


def test_column_without_a_band_fails(tmp_path):
    write_startup(tmp_path, {"i_lna": charging(), "i_copy": charging()})
    with pytest.raises(MeasurementError, match="i_copy has no expected band"):
        measure_startup(str(tmp_path), {"i_lna": (1e-3, 8e-3)})


def test_no_bands_fail(tmp_path):
    write_startup(tmp_path, {"i_lna": charging()})
    with pytest.raises(MeasurementError, match="no expected band"):
        measure_startup(str(tmp_path), {})


def test_band_without_a_column_fails(tmp_path):
    write_startup(tmp_path, {"i_lna": charging()})
    with pytest.raises(MeasurementError, match="i_copy names no column"):
        measure_startup(str(tmp_path), {"i_lna": (1e-3, 8e-3), "i_copy": (1e-6, 8e-6)})


# band text

def test_bands_parse():
    assert parse_bands(["i_lna=2.3e-3:8e-3", "i_copy=-24e-6:-8e-6"]) == {
        "i_lna": (2.3e-3, 8e-3), "i_copy": (-24e-6, -8e-6)}
    assert parse_bands([]) == {}


@pytest.mark.parametrize("text", [
    "i_lna", "i_lna=", "i_lna=3e-3", "i_lna=3e-3:", "=3e-3:5e-3", "i-lna=3e-3:5e-3", "i_lna=3m:5m",
    "i_lna=3e-3:5e-3:7e-3", "i_lna=5e-3:3e-3", "i_lna=3e-3:3e-3", "i_lna=0:5e-3", "i_lna=-3e-3:5e-3",
    "i_lna=nan:5e-3", "i_lna=3e-3:inf",
])
def test_bad_band_text_fails(text):
    with pytest.raises(MeasurementError):
        parse_bands([text])


def test_band_given_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        parse_bands(["i_lna=3e-3:5e-3", "i_lna=2e-3:6e-3"])


# currents that never settle

def test_steady_ramp_fails():
    with pytest.raises(MeasurementError):
        settle_time(TIME, 1e-3 * TIME / TIME[-1])


def test_undamped_ringing_fails():
    with pytest.raises(MeasurementError):
        settle_time(TIME, 1e-3 * (1 + 0.2 * np.sin(2 * math.pi * TIME / 0.7e-6)))


def test_record_ending_while_still_charging_fails():
    # cut at 2 tau the exponential looks settled at 1.72 tau, in the last third of the record
    short = TIME <= 2e-6
    with pytest.raises(MeasurementError, match="too short"):
        settle_time(TIME[short], charging()[short])


def test_step_inside_the_final_window_fails():
    with pytest.raises(MeasurementError):
        settle_time(TIME, np.where(TIME >= 39.95e-6, 2e-3, 1e-3))


def test_current_ending_at_zero_fails():
    with pytest.raises(MeasurementError, match="zero"):
        settle_time(TIME, 1e-3 * np.exp(-TIME / TAU) * (TIME < 30e-6))


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="too short"):
        settle_time(TIME[:5], charging()[:5])


def test_one_unsettled_column_fails_the_file(tmp_path):
    write_startup(tmp_path, {"i_lna": charging(), "i_copy": -50e-6 * TIME / TIME[-1]})
    with pytest.raises(MeasurementError, match="i_copy"):
        measure_startup(str(tmp_path), bands("i_lna", "i_copy"))


# bad files

def test_missing_startup_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="startup.dat is missing"):
        measure_startup(str(tmp_path), bands("i_lna", "i_copy"))


@pytest.mark.parametrize("names", [["time", "vlna#branch"], ["frequency", "i_lna"]])
def test_unusable_column_names_fail(tmp_path, names):
    write_startup(tmp_path, {"i_lna": charging()})
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[0] = " " + "".join(f"{name:<16}" for name in names)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure_startup(str(tmp_path), bands("i_lna", "i_copy"))


def test_garbled_startup_file_fails(tmp_path):
    write_startup(tmp_path, {"i_lna": charging(), "i_copy": charging()})
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 101"):
        measure_startup(str(tmp_path), bands("i_lna", "i_copy"))


# overshoot during the ramp

def overshoot(height, final=2e-3):
    """A pulse of height times the final value at 2 us, then the settled current."""
    current = charging(final=final)
    current[(TIME > 2e-6) & (TIME < 2.5e-6)] = height * final
    return current


@pytest.mark.parametrize("height", [3.4, 1.7])
def test_peak_ratio_of_an_overshoot(height):
    assert peak_ratio(TIME, overshoot(height)) == pytest.approx(height, rel=1e-6)


def test_peak_ratio_without_overshoot_is_one():
    assert peak_ratio(TIME, charging()) == pytest.approx(1.0, abs=1e-9)


def test_peak_ratio_of_a_negative_current():
    # a copy that flows out of the pin overshoots as a larger negative current
    assert peak_ratio(TIME, -overshoot(2.5, final=10e-6)) == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("first_height", [3.0, 1.5])
def test_peak_ratio_of_each_column(tmp_path, first_height):
    second_height = 4.5 - first_height
    write_startup(tmp_path, {"i_lna": overshoot(first_height), "i_det": overshoot(second_height)})
    figures = measure_startup(str(tmp_path), bands("i_lna", "i_det"))
    assert figures["peak_ratio_i_lna"] == pytest.approx(first_height, rel=1e-6)
    assert figures["peak_ratio_i_det"] == pytest.approx(second_height, rel=1e-6)


def test_peak_ratio_of_a_current_ending_at_zero_fails():
    with pytest.raises(MeasurementError):
        peak_ratio(TIME, np.zeros(TIME.size))

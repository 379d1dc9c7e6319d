# ----------------------------------------------------------------------------
# test_measure.py    crossings, slews and integrals on synthetic waveforms
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms, crossing, integral, settled, slew

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
NAMES = ["in", "out", "vdd_current", "in_current"]

# rise 0 to 1 from t = 2 to 4, hold, fall back from t = 6 to 8
TIME = np.arange(0.0, 11.0)
RISE_FALL = np.interp(TIME, [0, 2, 4, 6, 8, 10], [0, 0, 1, 1, 0, 0])
FALL_RISE = 1.0 - RISE_FALL


def ramp(rising=True):
    values = TIME / 10.0
    return values if rising else 1.0 - values


# crossing

def test_crossing_of_a_rising_ramp():
    assert crossing(TIME, ramp(), 0.55, 1, 0.0, 10.0) == pytest.approx(5.5)


def test_crossing_of_a_falling_ramp():
    assert crossing(TIME, ramp(False), 0.55, -1, 0.0, 10.0) == pytest.approx(4.5)


def test_crossing_in_the_wrong_sense_is_not_found():
    with pytest.raises(ScarpadError, match="fall"):
        crossing(TIME, ramp(), 0.55, -1, 0.0, 10.0)


def test_crossing_just_inside_the_window():
    assert crossing(TIME, ramp(), 0.55, 1, 5.49, 5.51) == pytest.approx(5.5)


@pytest.mark.parametrize("start, stop", [(5.51, 9.0), (1.0, 5.49)])
def test_crossing_just_outside_the_window_raises(start, stop):
    with pytest.raises(ScarpadError, match="does not rise"):
        crossing(TIME, ramp(), 0.55, 1, start, stop)


def test_waveform_that_never_crosses_raises():
    flat = np.full_like(TIME, 0.3)
    with pytest.raises(ScarpadError, match="does not rise"):
        crossing(TIME, flat, 0.5, 1, 0.0, 10.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (5.0, 11.0), (6.0, 6.0), (7.0, 3.0)])
def test_window_outside_the_run_raises(start, stop):
    with pytest.raises(ScarpadError, match="outside the run"):
        crossing(TIME, ramp(), 0.55, 1, start, stop)


@pytest.mark.parametrize("direction", [0, 2, -2])
def test_direction_must_be_rise_or_fall(direction):
    with pytest.raises(ScarpadError, match="neither rising nor falling"):
        crossing(TIME, ramp(), 0.55, direction, 0.0, 10.0)


def test_first_of_two_crossings_is_returned():
    twice = np.interp(TIME, [0, 2, 4, 6, 8], [0, 1, 0, 1, 0])
    assert crossing(TIME, twice, 0.5, 1, 0.0, 10.0) == pytest.approx(1.0)
    assert crossing(TIME, twice, 0.5, 1, 2.0, 10.0) == pytest.approx(5.0)


# slew

def test_slew_of_a_rising_edge():
    assert slew(TIME, ramp(), 0.2, 0.8, 1, 0.0, 10.0) == pytest.approx(6.0)


def test_slew_of_a_falling_edge():
    assert slew(TIME, ramp(False), 0.2, 0.8, -1, 0.0, 10.0) == pytest.approx(6.0)


@pytest.mark.parametrize("values, first, second", [(RISE_FALL, 1, -1), (FALL_RISE, -1, 1)])
def test_slew_of_both_edges_in_one_waveform(values, first, second):
    # 2 time units per full swing, so 1.2 from 20 % to 80 %
    assert slew(TIME, values, 0.2, 0.8, first, 0.0, 5.0) == pytest.approx(1.2)
    assert slew(TIME, values, 0.2, 0.8, second, 5.0, 10.0) == pytest.approx(1.2)
    assert slew(TIME, values, 0.2, 0.8, second, 0.0, 10.0) == pytest.approx(1.2)


def test_slew_of_an_edge_outside_its_window_raises():
    with pytest.raises(ScarpadError):
        slew(TIME, RISE_FALL, 0.2, 0.8, -1, 0.0, 5.0)


def test_window_that_cuts_an_edge_raises():
    time = np.arange(0.0, 21.0)
    two_rises = np.interp(time, [0, 2, 4, 6, 8, 12, 14, 20], [0, 0, 1, 1, 0, 0, 1, 1])
    with pytest.raises(ScarpadError):
        slew(time, two_rises, 0.2, 0.8, 1, 3.0, 20.0)


# integral

def test_integral_of_a_constant_between_samples():
    assert integral(TIME, np.full_like(TIME, 2.0), 2.5, 7.25) == pytest.approx(9.5)


def test_integral_of_a_ramp_between_samples():
    assert integral(TIME, TIME.copy(), 2.5, 7.25) == pytest.approx((7.25 ** 2 - 2.5 ** 2) / 2)


def test_integral_on_an_uneven_grid():
    time = np.array([0.0, 0.1, 0.5, 2.0, 2.2, 4.0])
    assert integral(time, 3.0 * time, 0.05, 3.0) == pytest.approx(1.5 * (3.0 ** 2 - 0.05 ** 2))


@pytest.mark.parametrize("start, stop", [(-0.5, 3.0), (3.0, 10.5), (4.0, 4.0)])
def test_integral_outside_the_run_raises(start, stop):
    with pytest.raises(ScarpadError, match="outside the run"):
        integral(TIME, TIME.copy(), start, stop)


# settled

def test_settled_within_tolerance():
    assert settled(TIME, ramp(), 1.0, 0.01, 10.0)
    assert settled(TIME, ramp(), 0.95, 0.01, 9.5)
    assert not settled(TIME, ramp(), 1.0, 0.01, 9.5)


# waveform file

def test_waveforms_read_an_ngspice_file():
    wave = Waveforms(CASES / "wave_head.txt", NAMES)
    assert wave.time[0] == 0.0 and wave.time[1] == pytest.approx(3e-14)
    assert wave["out"][0] == pytest.approx(3.3, abs=1e-6)
    assert wave["vdd_current"][0] == pytest.approx(-2.4384791061e-13)
    assert len(wave["in_current"]) == len(wave.time)


@pytest.mark.parametrize("text, names", [
    ("0 1\n1 abc\n", ["a"]),
    ("0 1 2\n1 1 2\n", ["a"]),
    ("0 1\n1 1 2\n", ["a"]),
    ("0 1\n", ["a"]),
    ("0 1\n2 1\n1 1\n", ["a"]),
    ("0 1\n1 nan\n", ["a"]),
    ("0 1\n1 inf\n", ["a"]),
], ids=["garbled", "columns", "ragged", "single_row", "backwards", "nan", "infinite"])
def test_bad_waveform_file_raises(tmp_path, text, names):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ScarpadError) as error:
        Waveforms(path, names)
    message = str(error.value)
    assert "\n" not in message and str(path) in message


def test_empty_waveform_file_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.warns(UserWarning), pytest.raises(ScarpadError, match="0 rows"):
        Waveforms(path, NAMES)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(ScarpadError, match="was not written"):
        Waveforms(tmp_path / "wave.txt", NAMES)


# ----------------------------------------------------------------------------
# test_combinational.py    one inverter edge measured on a synthetic run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise.combinational import Label, edge_times, measure_edge, ramp_ns, time_step_ps
from scarpad.characterise.measure import Waveforms

VDD = 3.3
NAMES = ["in", "out", "vdd_current", "in_current"]
INVERTER = Label("inv A->Y", inverting=True)

# edge windows, ps
RISE_WINDOW = (1000, 12000)
FALL_WINDOW = (12000, 23000)

# breakpoints in ps, so that every corner lies on a sample
IN_POINTS = ([0, 1000, 1400, 12000, 12400, 24000], [0, 0, VDD, VDD, 0, 0])
OUT_POINTS = ([0, 1300, 1800, 12300, 13100, 24000], [VDD, VDD, 0, 0, VDD, VDD])

# supply pulses, negative while the source delivers
SUPPLY_POINTS = ([0, 1300, 1350, 1450, 1500, 12300, 12400, 12700, 12800, 24000],
                 [0, 0, -0.2e-3, -0.2e-3, 0, 0, -1e-3, -1e-3, 0, 0])
SUPPLY_RISE_CHARGE = 0.2e-3 * 150e-12
SUPPLY_FALL_CHARGE = 1e-3 * 400e-12

# input source delivers on the rising edge and takes back on the falling one
INPUT_POINTS = ([0, 1000, 1100, 1300, 1400, 12000, 12100, 12300, 12400, 24000],
                [0, 0, -0.1e-3, -0.1e-3, 0, 0, 0.12e-3, 0.12e-3, 0, 0])
INPUT_RISE_CHARGE = 0.1e-3 * 300e-12
INPUT_FALL_CHARGE = 0.12e-3 * 300e-12


def write_wave(path, out_points=OUT_POINTS, supply_sign=1.0):
    picoseconds = np.arange(0, 24001)
    columns = [picoseconds * 1e-12]
    for points in (IN_POINTS, out_points, SUPPLY_POINTS, INPUT_POINTS):
        columns.append(np.interp(picoseconds, *points))
    columns[3] = columns[3] * supply_sign
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return Waveforms(path, NAMES)


def window(picoseconds):
    return picoseconds[0] * 1e-12, picoseconds[1] * 1e-12


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    return write_wave(tmp_path_factory.mktemp("inverter") / "wave.txt")


# both edges

def test_input_rise(wave):
    edge = measure_edge(wave, VDD, 1, *window(RISE_WINDOW), INVERTER)
    assert edge["output_direction"] == -1
    assert edge["delay"] == pytest.approx(350e-12, rel=1e-6)
    assert edge["slew"] == pytest.approx(500e-12, rel=1e-6)
    assert edge["window"] == pytest.approx(11e-9)


def test_input_fall(wave):
    edge = measure_edge(wave, VDD, -1, *window(FALL_WINDOW), INVERTER)
    assert edge["output_direction"] == 1
    assert edge["delay"] == pytest.approx(500e-12, rel=1e-6)
    assert edge["slew"] == pytest.approx(800e-12, rel=1e-6)


@pytest.mark.parametrize("direction, picoseconds, charge", [
    (1, RISE_WINDOW, SUPPLY_RISE_CHARGE),
    (-1, FALL_WINDOW, SUPPLY_FALL_CHARGE),
])
def test_supply_energy_is_positive_while_the_source_delivers(wave, direction, picoseconds, charge):
    edge = measure_edge(wave, VDD, direction, *window(picoseconds), INVERTER)
    assert edge["energy"] > 0
    assert edge["energy"] == pytest.approx(VDD * charge, rel=1e-6)


@pytest.mark.parametrize("direction, picoseconds, charge", [
    (1, RISE_WINDOW, INPUT_RISE_CHARGE),
    (-1, FALL_WINDOW, INPUT_FALL_CHARGE),
])
def test_input_charge_is_positive_for_both_edges(wave, direction, picoseconds, charge):
    edge = measure_edge(wave, VDD, direction, *window(picoseconds), INVERTER)
    assert edge["charge"] > 0
    assert edge["charge"] == pytest.approx(charge, rel=1e-6)


def test_absorbing_supply_gives_negative_energy(tmp_path):
    flipped = write_wave(tmp_path / "wave.txt", supply_sign=-1.0)
    edge = measure_edge(flipped, VDD, -1, *window(FALL_WINDOW), INVERTER)
    assert edge["energy"] == pytest.approx(-VDD * SUPPLY_FALL_CHARGE, rel=1e-6)


# refusals

def test_output_that_has_not_settled_raises(tmp_path):
    stuck = ([0, 1300, 1800, 24000], [VDD, VDD, 0.1 * VDD, 0.1 * VDD])
    wave = write_wave(tmp_path / "wave.txt", out_points=stuck)
    with pytest.raises(ScarpadError, match="inv A->Y: output has not settled"):
        measure_edge(wave, VDD, 1, *window(RISE_WINDOW), INVERTER)


def test_wrong_output_sense_raises_with_the_label(wave):
    buffer = Label("buf A->Y", inverting=False)
    with pytest.raises(ScarpadError, match="^buf A->Y: does not rise"):
        measure_edge(wave, VDD, 1, *window(RISE_WINDOW), buffer)


def test_edge_outside_its_window_raises(wave):
    with pytest.raises(ScarpadError, match="inv A->Y"):
        measure_edge(wave, VDD, 1, *window(FALL_WINDOW), INVERTER)


# ramp and step

@pytest.mark.parametrize("slew_ns", [0.05, 0.4, 2.5])
def test_ramp_has_the_derated_slew(slew_ns):
    ramp = ramp_ns(slew_ns)
    assert (0.8 - 0.2) * ramp / 0.6 == pytest.approx(slew_ns)


@pytest.mark.parametrize("slew_ns, step", [(0.01, 1.0), (0.1, 2.0), (0.15, 3.0), (2.5, 5.0)])
def test_time_step_is_a_fiftieth_of_the_ramp_within_limits(slew_ns, step):
    assert time_step_ps(slew_ns) == pytest.approx(step)


def test_edge_times_leave_ten_nanoseconds_to_settle():
    ramp, first, second, stop = edge_times(0.4)
    assert (ramp, first) == pytest.approx((0.4, 1.0))
    assert second - (first + ramp) == pytest.approx(10.0)
    assert stop - (second + ramp) == pytest.approx(10.0)

# ----------------------------------------------------------------------------
# test_run_lengths.py    settling windows and steps of the timing runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise.combinational import (Label, OneInputCell, edge_times, measure_edge, settle_ns,
                                                transient_deck)
from scarpad.characterise import sequential as seq
from scarpad.characterise import three_state as tri
from scarpad.characterise.corners import Corner
from scarpad.characterise.measure import Waveforms

VDD = 3.3
INVERTER = Label("inv A->Y", inverting=True)


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    # A rises from 1000 to 1400 ps, Y falls straight from 1300 to 1800 ps
    picoseconds = np.arange(0, 3001)
    columns = [picoseconds * 1e-12,
               np.interp(picoseconds, [0, 1000, 1400, 3000], [0, 0, VDD, VDD]),
               np.interp(picoseconds, [0, 1300, 1800, 3000], [VDD, VDD, 0, 0]),
               np.zeros(len(picoseconds)), np.zeros(len(picoseconds))]
    path = tmp_path_factory.mktemp("grid") / "wave.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return Waveforms(path, ["in", "out", "vdd_current", "in_current"])


# settling time of a grid point

@pytest.mark.parametrize("load_pf, settle", [(0.002, 1.05), (0.03, 1.75), (0.3, 8.5)])
def test_settling_time_grows_with_the_load(load_pf, settle):
    assert settle_ns(load_pf) == pytest.approx(settle)


def test_grid_deck_runs_both_windows_of_its_load():
    deck = transient_deck(OneInputCell("inv", "A", "Y", "!A", inverting=True), ["A", "Y", "VDD", "VSS"],
                          "inv.spice", Corner("tt", "tt", 3.3, 25, "typ", "typ"), 0.4, 0.3)
    ramp, first, second, stop = edge_times(0.4, settle_ns(0.3))
    assert second - (first + ramp) == pytest.approx(8.5)
    assert f"tran 5p {stop + 0.5:g}n" in deck.splitlines()


@pytest.mark.parametrize("end_ps, settles", [(1796, True), (1794, False)])
def test_window_that_ends_just_before_the_output_settles_raises(wave, end_ps, settles):
    # Y falls straight from 1300 to 1800 ps, so it is within 1 % of 0 V from 1795 ps
    if settles:
        assert measure_edge(wave, VDD, 1, 1e-9, end_ps * 1e-12, INVERTER)["delay"] == pytest.approx(350e-12)
    else:
        with pytest.raises(ScarpadError, match="inv A->Y: output has not settled by 1.794 ns"):
            measure_edge(wave, VDD, 1, 1e-9, end_ps * 1e-12, INVERTER)


# flip-flop clock-to-Q runs

@pytest.mark.parametrize("load_pf, settle", [(0.002, 2.24), (0.3, 38.0)])
def test_clock_to_q_settling_grows_with_the_load(load_pf, settle):
    assert seq.settle_ns(load_pf) == pytest.approx(settle)


@pytest.mark.parametrize("slew_ns, load_pf, step_ps", [
    (2.5, 0.002, 5.0),          # the clock ramp's step is the larger
    (0.05, 0.3, 25.5),          # the load's step is the larger
    (2.5, 0.0266, 5.0),         # the load's 4.995 ps, just short of the ramp's 5 ps
    (2.5, 0.0268, 5.01),        # the load's, just past it
])
def test_clock_to_q_step_is_the_larger_of_ramp_and_load(slew_ns, load_pf, step_ps):
    assert seq.clock_step_ps(slew_ns, load_pf) == pytest.approx(step_ps)


# output-driver runs

@pytest.mark.parametrize("load_pf, settle", [
    (2.0, 2.5),                 # light load: its own line
    (30.0, 13.0),               # heavy load: the heavy loads' line
    (12.4, 7.7),                # just short of where the lines cross
    (12.6, 7.78),               # just past it
])
def test_driver_settling_is_the_shorter_line(load_pf, settle):
    assert tri.settle_ns(load_pf) == pytest.approx(settle)

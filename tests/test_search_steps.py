# ----------------------------------------------------------------------------
# test_search_steps.py    timing of the flip-flop search steps
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms
from scarpad.characterise.runner import Session
from scarpad.characterise.sequential import (SEARCH_STEP_PS, START_NS, Step, edges_step, settling_time,
                                             step_commands)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

LARGEST = SEARCH_STEP_PS / 1000
VDD = 3.3


# window end

@pytest.mark.parametrize("last_edge, tail, end", [
    (5.0, 2.0, 7.0),            # tail ends first
    (5.0, 4.0, 8.0),            # stop comes first
    (5.0, 3.001, 8.0),          # just past stop
    (5.0, 2.999, 7.999),        # just short of it
])
def test_window_ends_at_the_earlier_of_tail_and_stop(last_edge, tail, end):
    assert Step((), 1.0, last_edge, 8.0).end(tail) == pytest.approx(end)


# edges moved by whole steps

@pytest.mark.parametrize("clock, data", [(6.0, 3.37), (3.37, 6.0)])
def test_first_edge_moves_to_within_one_step_of_the_start(clock, data):
    step = edges_step(clock, data, 0.4, 0.1, 12.0)
    moved_clock, moved_data = (value for _, value in step.parameters)
    shift = clock - moved_clock
    assert START_NS <= min(moved_clock, moved_data) < START_NS + LARGEST
    assert shift / LARGEST == pytest.approx(round(shift / LARGEST), abs=1e-9)
    assert moved_data - moved_clock == pytest.approx(data - clock, abs=1e-12)
    assert (step.launch, step.stop) == pytest.approx((moved_clock, 12.0 - shift))


@pytest.mark.parametrize("first, shift", [
    (START_NS + LARGEST, LARGEST),                  # a whole step after the start: moved by it
    (START_NS + LARGEST - 1e-6, 0.0),               # just short of it: not moved
])
def test_edge_one_step_after_the_start_moves_by_that_step(first, shift):
    step = edges_step(first, first + 2.0, 0.4, 0.1, 12.0)
    assert step.launch == pytest.approx(first - shift, abs=1e-12)


@pytest.mark.parametrize("clock_ramp, data_ramp, last", [(0.4, 0.1, 3.4), (0.1, 2.5, 5.5)])
def test_last_edge_is_the_later_ramp_end_in_either_order(clock_ramp, data_ramp, last):
    # clock at 3.0 ns, data at 3.0 ns: the clock ramp ends at 3.4 or 3.1, the data ramp at 3.1 or 5.5
    step = edges_step(3.0, 3.0, clock_ramp, data_ramp, 12.0)
    shift = 3.0 - step.launch
    assert step.last_edge + shift == pytest.approx(last)


# settling of the reference

class Wave:
    def __init__(self, q):
        self.time = np.arange(len(q)) * 1e-9
        self.q = np.asarray(q, dtype=float)

    def __getitem__(self, name):
        return self.q


def launch_at_1ns(wave, window):
    return 1e-9


@pytest.mark.parametrize("late, settled_at", [
    (VDD * (1 - 0.0101), 6e-9),     # 5 ns sample just outside 1 %: settled from the next sample
    (VDD * (1 - 0.0099), 5e-9),     # just inside: settled from 5 ns
])
def test_settling_ends_where_q_stays_within_the_tolerance(late, settled_at):
    wave = Wave([0, 0, 1.0, 3.0, 3.2, late, VDD, VDD, VDD])
    assert settling_time(wave, VDD, (1e-9, 8e-9), 1, launch_at_1ns) == pytest.approx(settled_at - 1e-9)


def test_settling_of_a_fall_in_either_order_of_levels():
    rising_early = Wave([VDD, VDD, 0.1, 0.0, 0.0, 0.0])
    falling_late = Wave([VDD, VDD, VDD, 0.1, 0.0, 0.0])
    assert settling_time(rising_early, VDD, (1e-9, 5e-9), -1, launch_at_1ns) == pytest.approx(2e-9)
    assert settling_time(falling_late, VDD, (1e-9, 5e-9), -1, launch_at_1ns) == pytest.approx(3e-9)


def test_q_still_moving_at_the_window_end_raises():
    with pytest.raises(ScarpadError, match="does not settle"):
        settling_time(Wave([0, 0, 1.0, 2.0, 3.0]), VDD, (1e-9, 4e-9), 1, launch_at_1ns)


# ngspice: a shorter run, and a run moved by whole steps, give the same points

RC_DECK = """* rc edge
.param td=1e-9
v1 in 0 pwl(0 0 {td} 0 {td+50p} 1)
r1 in out 1k
c1 out 0 1p
.end
"""


def rc_run(session, folder, count, start_ns, stop_ns):
    session.run(["set wr_singlescale", f"alterparam td={start_ns * 1e-9:.6e}", "reset",
                 f"tran {SEARCH_STEP_PS}p {stop_ns:g}n", f"wrdata run{count}.txt v(out)"])
    wave = Waveforms(folder / f"run{count}.txt", ["out"])
    return wave.time, wave["out"]


@needs_ngspice
def test_shorter_and_moved_runs_give_the_same_points(tmp_path):
    folder = tmp_path / "run"
    with Session(folder, RC_DECK, "rc", tmp_path) as session:
        long_time, long_out = rc_run(session, folder, 0, 3.37, 12.0)
        short_time, short_out = rc_run(session, folder, 1, 3.37, 6.0)
        moved_time, moved_out = rc_run(session, folder, 2, 3.37 - 100 * LARGEST, 10.0)

    shared = len(short_time) - 1
    assert np.array_equal(short_time[:shared], long_time[:shared])
    assert np.array_equal(short_out[:shared], long_out[:shared])
    after = long_time >= 3.37e-9
    moved = moved_time >= 3.37e-9 - 100 * LARGEST * 1e-9
    count = min(after.sum(), moved.sum()) - 1
    assert np.allclose(moved_time[moved][:count] + 100 * LARGEST * 1e-9, long_time[after][:count], rtol=0, atol=1e-18)
    assert np.allclose(moved_out[moved][:count], long_out[after][:count], rtol=0, atol=1e-12)


# one assignment to each alterparam

def test_each_parameter_has_its_own_alterparam():
    commands = step_commands(Step((("tc", 4.15), ("td", 6.25)), 4.15, 6.3, 10.55), 8.0, "step3.txt")
    assert commands == ["set wr_singlescale", "alterparam tc=4.150000e-09", "alterparam td=6.250000e-09", "reset",
                        f"tran {SEARCH_STEP_PS}p 8.5n", "wrdata step3.txt v(clk) v(q)"]


TWO_PARAMETER_DECK = """* rc edge of two parameters
.param td=1e-9 r=1k
v1 in 0 pwl(0 0 {td} 0 {td+1p} 1)
r1 in out {r}
c1 out 0 1p
.end
"""


@needs_ngspice
def test_both_parameters_take_effect_in_separate_commands(tmp_path):
    # r = 2k and the edge at 3 ns: out reaches 63 % at 5 ns
    folder = tmp_path / "run"
    with Session(folder, TWO_PARAMETER_DECK, "rc", tmp_path) as session:
        session.run(["set wr_singlescale", "alterparam td=3e-9", "alterparam r=2k", "reset",
                     "tran 5p 10n", "wrdata two.txt v(out)"])
    wave = Waveforms(folder / "two.txt", ["out"])
    assert float(np.interp(3.001e-9, wave.time, wave["out"])) == pytest.approx(0.0, abs=0.01)
    assert float(np.interp(5.001e-9, wave.time, wave["out"])) == pytest.approx(1 - np.exp(-1), abs=0.01)

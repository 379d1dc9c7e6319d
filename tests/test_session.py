# ----------------------------------------------------------------------------
# test_session.py    ngspice pipe-mode session and the flip-flop follow test
# ----------------------------------------------------------------------------

import math
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms
from scarpad.characterise.runner import Session
from scarpad.characterise.sequential import follows

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# an RC low-pass with a step at 1 ns: tau = r * 1 pF
RC_DECK = """* rc step
.param r=1k
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out {r}
c1 out 0 1p
.end
"""


def rc_step(session, folder, r, step):
    session.run(["set wr_singlescale", f"alterparam r={r}", "reset",
                 "tran 5p 10n", f"wrdata step{step}.txt v(in) v(out)"])
    wave = Waveforms(folder / f"step{step}.txt", ["in", "out"])
    return float(np.interp(1.001e-9 + r * 1e-12, wave.time, wave["out"]))


# session against a hand calculation

@needs_ngspice
def test_one_time_constant_gives_63_percent_and_alterparam_takes_effect(tmp_path):
    folder = tmp_path / "run"
    with Session(folder, RC_DECK, "rc", tmp_path) as session:
        first = rc_step(session, folder, 1000, 0)
        second = rc_step(session, folder, 3000, 1)
    assert first == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert second == pytest.approx(1 - math.exp(-1), abs=0.01)
    # the same time at r = 3k must be well short of 63 %
    with Session(tmp_path / "again", RC_DECK, "rc", tmp_path) as session:
        session.run(["set wr_singlescale", "alterparam r=3000", "reset", "tran 5p 10n",
                     "wrdata late.txt v(in) v(out)"])
        wave = Waveforms(tmp_path / "again" / "late.txt", ["in", "out"])
    assert float(np.interp(2.001e-9, wave.time, wave["out"])) == pytest.approx(1 - math.exp(-1 / 3), abs=0.01)
    assert float((folder / "cpu_seconds").read_text()) >= 0


# session failures

@needs_ngspice
def test_an_ngspice_error_in_a_step_raises(tmp_path):
    with Session(tmp_path / "run", RC_DECK, "rc", tmp_path) as session:
        with pytest.raises(ScarpadError, match="^rc: ngspice failed"):
            session.run(["tran 5p 10n", "print v(nosuchnode)"])


@needs_ngspice
def test_ngspice_that_quits_inside_a_step_raises(tmp_path):
    with Session(tmp_path / "run", RC_DECK, "rc", tmp_path) as session:
        with pytest.raises(ScarpadError, match="^rc: ngspice ended before step 1"):
            session.run(["quit"])


@needs_ngspice
def test_a_garbled_deck_raises(tmp_path):
    with Session(tmp_path / "run", "* rc\nr1 in out\n.end\n", "rc", tmp_path) as session:
        with pytest.raises(ScarpadError, match="^rc: ngspice failed"):
            session.run(["tran 5p 10n"])


def test_session_refuses_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ScarpadError, match="^rc: ngspice is not on PATH$"):
        Session(tmp_path / "run", RC_DECK, "rc", tmp_path)


# follow test of the flip-flop searches

class Wave:
    def __init__(self, q):
        self.time = np.linspace(0.0, 10e-9, len(q))
        self.q = np.asarray(q, dtype=float)

    def __getitem__(self, name):
        if name != "q":
            raise KeyError(name)
        return self.q


def launch_at_2ns(wave):
    return 2e-9


def test_q_that_rises_and_settles_gives_its_delay():
    # 11 points, 1 ns apart: Q crosses 1.65 V half way between 4 and 5 ns
    wave = Wave([0, 0, 0, 0, 0, 3.3, 3.3, 3.3, 3.3, 3.3, 3.3])
    assert follows(wave, 3.3, (2e-9, 9e-9), 1, launch_at_2ns) == pytest.approx(2.5e-9)


def test_q_that_falls_is_not_taken_for_a_rise():
    wave = Wave([3.3, 3.3, 3.3, 3.3, 3.3, 0, 0, 0, 0, 0, 0])
    assert follows(wave, 3.3, (2e-9, 9e-9), 1, launch_at_2ns) is None
    assert follows(wave, 3.3, (2e-9, 9e-9), -1, launch_at_2ns) == pytest.approx(2.5e-9)


def test_q_that_crosses_but_stops_short_of_the_rail_does_not_follow():
    # ends at 3.2 V, 3 % short of 3.3 V, past the 1 % settling tolerance
    wave = Wave([0, 0, 0, 0, 0, 3.2, 3.2, 3.2, 3.2, 3.2, 3.2])
    assert follows(wave, 3.3, (2e-9, 9e-9), 1, launch_at_2ns) is None


def test_q_that_ends_just_inside_the_settling_tolerance_follows():
    wave = Wave([0, 0, 0, 0, 0, 3.27, 3.27, 3.27, 3.27, 3.27, 3.27])
    assert follows(wave, 3.3, (2e-9, 9e-9), 1, launch_at_2ns) is not None


def test_q_that_never_moves_does_not_follow():
    wave = Wave([0] * 11)
    assert follows(wave, 3.3, (2e-9, 9e-9), 1, launch_at_2ns) is None

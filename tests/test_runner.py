# ----------------------------------------------------------------------------
# test_runner.py    ngspice log reading and the missing-ngspice refusal
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.characterise.runner import FAULT, printed_value, run_ngspice

# lines of a clean leakage run, as ngspice wrote them
CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: * hinv_x2 at tt, leakage with a = 1

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
leak_power = 1.1784554053e-12
Note: Simulation executed from .control section 
"""


# printed values

def test_printed_value_is_found():
    assert printed_value(CLEAN_LOG, "leak_power", "hinv_x2 leakage") == pytest.approx(1.1784554053e-12)


def test_printed_value_needs_the_whole_name():
    text = "leak_power_total = 5\nleak_power = -2.5e-12\n"
    assert printed_value(text, "leak_power", "label") == pytest.approx(-2.5e-12)


def test_missing_printed_value_raises():
    with pytest.raises(ScarpadError, match="^hinv_x2 leakage: ngspice printed no leak_energy$"):
        printed_value(CLEAN_LOG, "leak_energy", "hinv_x2 leakage")


def test_printed_value_that_is_not_a_number_raises():
    with pytest.raises(ScarpadError, match="is not a number"):
        printed_value("leak_power = undefined\n", "leak_power", "label")


# fault pattern

def test_clean_log_is_no_fault():
    assert FAULT.search(CLEAN_LOG) is None


def test_clean_log_with_analysis_time_is_no_fault():
    assert FAULT.search(CLEAN_LOG + "Total analysis time (seconds) = 0.012\n") is None


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut in out vdd vss hinv_x2",
    "ERROR: no such vector i(vvdd)",
    "Warning: singular matrix:  check node out",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "Fatal error: cannot allocate",
    "Warning: could not find a valid modelname",
    "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector nosuchnode is not available or has zero length.",
])
def test_fault_lines_are_found(line):
    assert FAULT.search(CLEAN_LOG + line + "\n") is not None


# missing ngspice

def test_run_refuses_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "run"
    with pytest.raises(ScarpadError, match="^grid 1 1: ngspice is not on PATH$"):
        run_ngspice(folder, "* deck\n.end\n", "grid 1 1", tmp_path)
    assert not folder.exists()

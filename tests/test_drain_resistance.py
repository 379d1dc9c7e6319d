# ----------------------------------------------------------------------------
# test_drain_resistance.py    PAD to output drain resistance on small netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.studies.drain_resistance import drain_resistance

CASES = Path(__file__).resolve().parent / "cases" / "drain_resistance"


def test_ladder_by_hand():
    # PAD -1- a -2- b, drain straps a -3- d1 and b -3- d2, PMOS strap PAD -5- p
    #   d1 alone:  1 + 3 = 4 ohm
    #   d2 alone:  1 + 2 + 3 = 6 ohm
    #   tied:      1 + 3 || (2 + 3) = 1 + 15/8 = 2.875 ohm
    # XMN3 (L = 0.605 um) would tie b in as well and give 1 + 3 || 2 = 2.2 ohm.
    result = drain_resistance(CASES / "ladder.spice")
    nmos, pmos = result.stages["NMOS"], result.stages["PMOS"]
    assert nmos.fingers == pytest.approx({"XMN1": 4.0, "XMN2": 6.0})
    assert nmos.parallel == pytest.approx(2.875)
    assert nmos.worst == ("XMN2", pytest.approx(6.0))
    assert pmos.fingers == pytest.approx({"XMP1": 5.0})
    assert pmos.parallel == pytest.approx(5.0)


@pytest.mark.parametrize("case, nmos, pmos", [
    ("worst_first", "XMN1", "XMP1"),
    ("worst_second", "XMN2", "XMP2"),
])
def test_worst_finger_follows_the_longer_path(case, nmos, pmos):
    result = drain_resistance(CASES / f"{case}.spice")
    assert result.stages["NMOS"].worst == (nmos, pytest.approx(7.0))
    assert result.stages["PMOS"].worst == (pmos, pytest.approx(4.0))
    assert result.stages["NMOS"].parallel == pytest.approx(14 / 9)
    assert result.stages["PMOS"].parallel == pytest.approx(12 / 7)


def test_lines_name_variant_fingers_and_worst():
    lines = drain_resistance(CASES / "worst_second.spice").lines()
    assert len(lines) == 2
    assert lines[0].split()[:5] == ["worst_second", "NMOS", "1.556", "ohm", "over"]
    assert "2 fingers" in lines[0] and lines[0].split()[-3:] == ["XMN2", "7.000", "ohm"]


@pytest.mark.parametrize("case, message", [
    ("no_path", "no resistive path from PAD to the drain of XMN1"),
    ("no_port", "has no port PAD"),
    ("no_output", "no output NMOS"),
    ("no_subckt", "no .subckt"),
    ("garbled", "line 3: cannot read 'R1 PAD PAD__d'"),
    ("bad_value", "'2x5' is not a number"),
])
def test_refusals(case, message):
    with pytest.raises(ScarpadError, match=message) as error:
        drain_resistance(CASES / f"{case}.spice")
    assert "\n" not in str(error.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        drain_resistance(tmp_path / "odrv_dmin.spice")

# ----------------------------------------------------------------------------
# test_drain_resistance.py    PAD to output drain resistance on small netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.cli import main
from scarpad.studies.drain_resistance import drain_resistance, pin_resistance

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


# ----------------------------------------------------------------------------
# any pin to the devices of one size
# ----------------------------------------------------------------------------

LADDER = """\
* ladder: a VDD bus in two sections with a drain on each, a VSS strap
.subckt ladder VDD VSS
R1 VDD VDD__a 1
R2 VDD__a VDD__b 2
R3 VDD__a VDD__d1 3
R4 VDD__b VDD__d2 3
R5 VSS VSS__s 0.5
C1 VDD__a VSS 10f
XM1 VDD__d1 gate VSS__s VSS sg13_hv_nmos w=20u l=0.45u
XM2 VSS__s gate VDD__d2 VSS sg13_hv_nmos w=20u l=0.45u
* another size, so not counted; it would tie VDD__b in
XM3 VDD__b gate VSS VSS sg13_hv_nmos w=10u l=0.45u
XR1 VDD trig VSS rppd w=0.5u l=192.5u
XC1 trig VSS cap_cmim w=28.8u l=28.935u
.ends ladder
"""


def netlist(tmp_path, text, name="ladder"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def test_pin_ladder_by_hand(tmp_path):
    # VDD to d1 alone 1 + 3 = 4, to d2 alone 1 + 2 + 3 = 6, tied
    # 1 + 3 || 5 = 2.875 ohm; VSS to the shared source 0.5 ohm
    path = netlist(tmp_path, LADDER)
    vdd = pin_resistance(path, "VDD", 20, 0.45)
    assert vdd.devices == pytest.approx({"XM1": 4.0, "XM2": 6.0})
    assert vdd.tied == pytest.approx(2.875)
    assert vdd.worst == ("XM2", pytest.approx(6.0))
    vss = pin_resistance(path, "VSS", 20, 0.45)
    assert vss.devices == pytest.approx({"XM1": 0.5, "XM2": 0.5})
    assert vss.tied == pytest.approx(0.5)


def test_pin_size_selects_the_devices(tmp_path):
    # XM3 alone, on VDD__b: 1 + 2 = 3 ohm
    result = pin_resistance(netlist(tmp_path, LADDER), "VDD", 10, 0.45)
    assert result.devices == pytest.approx({"XM3": 3.0})


def two_paths(first, second):
    lines = {"near": ["R1 VDD VDD__n 1", "XM1 VDD__n gate VSS VSS sg13_hv_nmos w=20u l=0.45u"],
             "far": ["R2 VDD VDD__f 5", "XM2 VDD__f gate VSS VSS sg13_hv_nmos w=20u l=0.45u"]}
    body = "\n".join(lines[first] + lines[second])
    return f"* two paths\n.subckt two VDD VSS\n{body}\n.ends two\n"


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_pin_worst_follows_the_longer_path_in_either_order(tmp_path, order):
    result = pin_resistance(netlist(tmp_path, two_paths(*order), "two"), "VDD", 20, 0.45)
    assert result.worst == ("XM2", pytest.approx(5.0))
    assert result.tied == pytest.approx(5 / 6)


@pytest.mark.parametrize("change, message", [
    (("R4 VDD__b VDD__d2 3", "R4 VDD__b VDD__x 3"), "no resistive path from VDD to the terminal of XM2 \\(VDD__d2\\)"),
    (("R3 VDD__a VDD__d1 3", "R3 VDD__a VDD__d1"), "line 5: cannot read 'R3 VDD__a VDD__d1'"),
    (("XR1 VDD trig VSS rppd", "XR1 VDD trig VSS rpnd"), "line 13: cannot read 'XR1 VDD trig VSS rpnd"),
    (("R2 VDD__a VDD__b 2", "R2 VDD__a VDD__b 2x5"), "'2x5' is not a number"),
    (("XM2 VSS__s gate VDD__d2", "XM2 VDD__a gate VDD__d2"), "XM2 has both source and drain on VDD"),
    ((".ends ladder\n", ""), "has no .ends"),
])
def test_pin_refusals(tmp_path, change, message):
    old, new = change
    assert old in LADDER
    with pytest.raises(ScarpadError, match=message) as error:
        pin_resistance(netlist(tmp_path, LADDER.replace(old, new)), "VDD", 20, 0.45)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("pin, width, message", [
    ("GATE", 20, "has no port GATE"),
    ("VDD", 15, "no device of W = 15 um and L = 0.45 um has its source or drain on VDD"),
])
def test_pin_without_port_or_devices_is_refused(tmp_path, pin, width, message):
    with pytest.raises(ScarpadError, match=message):
        pin_resistance(netlist(tmp_path, LADDER), pin, width, 0.45)


def test_pin_command_reads_each_pin(tmp_path, capsys):
    path = netlist(tmp_path, LADDER)
    assert main(["pin-resistance", str(path), "VDD", "VSS", "--width", "20", "--length", "0.45"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:3] for line in lines] == [["ladder", "VDD", "2.875"], ["ladder", "VSS", "0.500"]]
    assert main(["pin-resistance", str(path), "VDD", "GATE", "--width", "20", "--length", "0.45"]) == 1
    captured = capsys.readouterr()
    assert captured.out.split()[:3] == ["ladder", "VDD", "2.875"]
    assert captured.err.strip().count("\n") == 0 and "has no port GATE" in captured.err


def test_pin_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert main(["pin-resistance", str(tmp_path / "rclamp.spice"), "VDD", "--width", "20", "--length", "0.45"]) == 1
    assert "not found" in capsys.readouterr().err

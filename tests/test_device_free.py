# ----------------------------------------------------------------------------
# test_device_free.py    ports, pins and loose metal of device-free cells
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.checks.device_free import check_cell
from scarpad.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "device_free"


def case(name):
    path = CASES / name
    assert path.is_file(), f"missing case {path}"
    return path


def test_pad_of_one_net_passes():
    finding = check_cell("pad", case("pad.spice"), case("pad_extracted.spice"), case("pad.lef"))
    assert finding.passed, finding.problems


def test_ring_with_no_net_passes():
    finding = check_cell("ring", case("ring.spice"), case("ring_extracted.spice"), case("ring.lef"))
    assert finding.passed, finding.problems


@pytest.mark.parametrize("extracted, lef, problem", [
    ("pad_with_device.spice", "pad.lef", "the extraction holds devices XD1"),
    ("pad_loose_metal.spice", "pad.lef", "metal joined to no port: m1_0_7000#"),
    ("pad_no_port.spice", "pad.lef", "extracted ports [] differ from the schematic's ['PAD']"),
])
def test_pad_faults_fail(extracted, lef, problem):
    finding = check_cell("pad", case("pad.spice"), case(extracted), case(lef))
    assert not finding.passed
    assert any(problem in line for line in finding.lines()), finding.lines()


def test_ring_with_a_pin_fails():
    finding = check_cell("ring", case("ring.spice"), case("ring_extracted.spice"), case("ring_with_pin.lef"))
    assert finding.problems == ["LEF pins ['SEAL'] differ from the schematic's ports []"]


def test_schematic_with_a_device_fails():
    finding = check_cell("pad", case("pad_with_device.spice"), case("pad_extracted.spice"), case("pad.lef"))
    assert "the schematic holds devices XD1" in finding.problems


def test_ports_in_the_other_order_fail():
    finding = check_cell("two_ports", case("two_ports.spice"), case("two_ports_swapped.spice"), case("two_ports.lef"))
    assert finding.problems == ["extracted ports ['B', 'A'] differ from the schematic's ['A', 'B']"]


@pytest.mark.parametrize("extracted, lef, message", [
    ("pad_garbled.spice", "pad.lef", "garbled line 'Cw0 PAD'"),
    ("pad_unended.spice", "pad.lef", "no complete .subckt pad"),
    ("pad_extracted.spice", "pad_other_macro.lef", "does not hold exactly the macro pad"),
    ("missing.spice", "pad.lef", "missing.spice not found"),
    ("pad_extracted.spice", "missing.lef", "missing.lef not found"),
])
def test_broken_inputs_fail(extracted, lef, message):
    with pytest.raises(ScarpadError, match=message):
        check_cell("pad", case("pad.spice"), CASES / extracted, CASES / lef)


def test_command_checks_every_cell_and_fails_on_one(tmp_path, capsys):
    for name in ("pad.spice", "pad.lef", "ring.spice", "ring.lef"):
        (tmp_path / name).write_text(case(name).read_text())
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "pad.spice").write_text(case("pad_loose_metal.spice").read_text())
    (extracted / "ring.spice").write_text(case("ring_extracted.spice").read_text())
    arguments = ["check", "device-free", "--extracted", str(extracted), "--schematics", str(tmp_path),
                 "--lef", str(tmp_path), "pad", "ring"]
    assert main(arguments) == 1
    out = capsys.readouterr().out
    assert "pad: metal joined to no port" in out and "ring: no device" in out
    (extracted / "pad.spice").unlink()
    assert main(arguments) == 1
    assert capsys.readouterr().err.count("\n") == 1

# ----------------------------------------------------------------------------
# test_igg.py    input clamp generator, views and rings
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scarpad import ScarpadError
from scarpad.blocks.description import description_path, write_description
from scarpad.blocks.igg import DEFAULTS, draw_igg, igg_parameters
from scarpad.checks.rings import check_rings, described_ring_specs
from scarpad.layers import Layers
from scarpad.lef import block_text
from scarpad.netlist import igg_fingers, igg_netlist, igg_rppd_length
from scarpad.rules import load_rules

REPO_ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def igg(rules):
    return draw_igg(rules, "igg", **DEFAULTS)


def region(cell, layer):
    return db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in cell.shapes.get(layer, [])]).merged()


# ----------------------------------------------------------------------------
# parameter limits, just inside and just outside on both sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pad, core, resistance, fingers", [
    (20.0, 10.0, 200.0, (4, 2, 5000)),
    (1000.0, 200.0, 200.0, (100, 20, 10000)),
    (300.0, 40.0, 100.0, (30, 4, 10000)),
    (300.0, 40.0, 1000.0, (30, 4, 10000)),
    (300.0, 300.0 - 100.0, 200.0, (30, 20, 10000)),
    (200.0, 200.0, 200.0, (20, 20, 10000)),
    (250.0, 30.0, 200.0, (50, 6, 5000)),
    (201.0, 20.1, 200.0, (40, 4, 5025)),
])
def test_parameters_inside_limits(rules, pad, core, resistance, fingers):
    checked = igg_parameters(rules, pad, core, resistance)
    assert (checked.pad_fingers, checked.core_fingers, checked.finger) == fingers
    assert checked.pad_fingers * checked.finger == round(pad * 1000)
    assert checked.core_fingers * checked.finger == round(core * 1000)


@pytest.mark.parametrize("pad, core, resistance, named", [
    (19.995, 10.0, 200.0, "pad width 19.995 um is outside"),
    (1000.005, 10.0, 200.0, "pad width 1000 um is outside"),
    (300.0, 9.995, 200.0, "core width 9.995 um is outside"),
    (300.0, 200.005, 200.0, "core width 200.005 um is outside"),
    (300.0, 40.0, 99.99, "resistance 99.99 ohm is outside"),
    (300.0, 40.0, 1000.01, "resistance 1000.01 ohm is outside"),
    (40.0, 40.005, 200.0, "pad width 40 um is narrower than core width 40.005 um"),
    (20.0, 100.0, 200.0, "pad width 20 um is narrower than core width 100 um"),
    (300.001, 40.0, 200.0, "pad width 300.001 um is off the 5 nm grid"),
    (300.0, 40.0025, 200.0, "core width 40.0025 um is off the 5 nm grid"),
    (300.0, 20.005, 200.0, "share no even split"),
    ("300", 40.0, 200.0, "pad width '300' is not a number"),
    (300.0, float("nan"), 200.0, "core width nan is not a number"),
    (300.0, 40.0, True, "resistance True is not a number"),
])
def test_parameters_outside_limits_are_refused(rules, pad, core, resistance, named):
    with pytest.raises(ScarpadError, match=named) as caught:
        igg_parameters(rules, pad, core, resistance)
    assert "\n" not in str(caught.value)


def test_rppd_body_follows_the_rule_table(rules):
    width = rules.um("igg_rppd_width")
    for resistance in (100.0, 200.0, 1000.0):
        body = igg_parameters(rules, 300.0, 40.0, resistance).body / 1000
        heads = 2 * rules.electrical("rppd_head_resistance") / width
        typical = rules.electrical("rppd_sheet_resistance") * body / width + heads
        assert abs(typical - resistance) <= rules.electrical("rppd_sheet_resistance") * 0.0025 / width
    assert igg_parameters(rules, 300.0, 40.0, 100.0).body == rules["rppd_body_length_min"]


# ----------------------------------------------------------------------------
# the delivered cell
# ----------------------------------------------------------------------------

def test_delivered_cell_is_wider_than_the_plan_s_minimum(rules):
    checked = igg_parameters(rules, **DEFAULTS)
    assert checked.pad_fingers * checked.finger > 200000
    assert checked.core_fingers * checked.finger > 20000
    assert DEFAULTS["resistance"] == 200.0


def test_pins_and_layers(igg):
    layers = {name: pin.layer for name, pin in igg.pins.items()}
    assert layers == {"PAD": "Metal3", "CORE": "Metal2", "VDD": "Metal3", "VSS": "Metal3"}
    assert igg.pins["CORE"].shapes[0].y1 == igg.height


def test_every_length_on_the_grid(igg):
    for rects in igg.shapes.values():
        for rect in rects:
            assert all(value % 5 == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    assert igg.width % 5 == 0 and igg.height % 5 == 0


@pytest.mark.parametrize("pin, via", [("VSS", "Via2.drawing"), ("VDD", "Via2.drawing"), ("PAD", "Via2.drawing")])
def test_every_supply_and_pad_shape_lies_over_its_vias(igg, pin, via):
    """Each pin shape holds vias down to the devices, so that the port,
    which sits at the label of the first shape, is near them."""
    vias = region(igg, via)
    for shape in igg.pins[pin].shapes:
        inside = vias & db.Region(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
        assert inside.count() >= 4, (pin, shape)


def test_first_supply_shape_is_over_the_pad_clamp(igg):
    pad_clamp = next(device for device in igg.guarded if device.name == "pad_clamp")
    first = igg.pins["VSS"].shapes[0]
    assert first.x0 <= pad_clamp.activ.x0 and first.x1 >= pad_clamp.activ.x1


def test_abstract_is_a_block(igg):
    text = block_text(igg)
    assert "CLASS BLOCK ;" in text
    for layer in ("Metal1", "Metal2", "Metal3"):
        assert f"LAYER {layer} ;" in text


def test_no_metal_needs_a_slit(igg):
    for layer in ("Metal1", "Metal2", "Metal3"):
        assert region(igg, f"{layer}.drawing").sized(-15000).is_empty()


# ----------------------------------------------------------------------------
# schematic, written apart from the layout
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pad, core", [(300.0, 40.0), (250.0, 30.0), (20.0, 10.0), (201.0, 20.1)])
def test_schematic_split_agrees_with_the_layout(rules, pad, core):
    checked = igg_parameters(rules, pad, core, 200.0)
    finger, pad_fingers, core_fingers = igg_fingers(pad, core)
    assert (round(finger * 1000), pad_fingers, core_fingers) == (checked.finger, checked.pad_fingers,
                                                                checked.core_fingers)
    assert round(igg_rppd_length(rules, 200.0) * 1000) == checked.body


def test_schematic_of_the_delivered_cell(rules):
    text = igg_netlist(rules, "igg", **DEFAULTS)
    assert ".subckt igg PAD CORE VDD VSS" in text
    assert text.count("PAD VSS VSS VSS sg13_hv_nmos w=10u l=0.45u") == 30
    assert text.count("CORE VSS VSS VSS sg13_hv_nmos w=10u l=0.45u") == 4
    assert "XR1 PAD CORE VSS rppd w=2u l=1.27u" in text


# ----------------------------------------------------------------------------
# guard rings
# ----------------------------------------------------------------------------

def test_four_rings_pass_the_ring_check(rules, igg, tmp_path):
    layers = Layers()
    path = tmp_path / "igg.gds"
    igg.write_gds(path, layers)
    write_description(igg, rules["ring_contact_pitch"], description_path(path))
    report = check_rings(path, "igg", described_ring_specs(path, "igg", layers), layers)
    assert report.passed, report.lines()
    assert [result.spec.name for result in report.results] == [
        "pad_clamp_inner", "pad_clamp_outer", "core_clamp_inner", "core_clamp_outer"]


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def scarpad(*arguments):
    return subprocess.run([sys.executable, "-m", "scarpad.cli", *arguments], cwd=REPO_ROOT,
                          capture_output=True, text=True)


def test_command_writes_the_views(tmp_path):
    result = scarpad("igg", "--pad-width", "250", "--core-width", "30", "--name", "igg_mine",
                     "--out", str(tmp_path / "mine"))
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "mine").iterdir())
    assert written == ["igg_mine.gds", "igg_mine.lef", "igg_mine.rings.json", "igg_mine.spice"]
    schematic = (tmp_path / "mine" / "igg_mine.spice").read_text()
    assert schematic.count("sg13_hv_nmos w=5u l=0.45u") == 56


@pytest.mark.parametrize("arguments, named", [
    (["--pad-width", "1000.005", "--core-width", "40"], "pad width 1000"),
    (["--pad-width", "30", "--core-width", "40"], "narrower than core width"),
    (["--pad-width", "300", "--core-width", "40", "--resistance", "99"], "resistance 99 ohm"),
])
def test_command_refuses_and_writes_nothing(tmp_path, arguments, named):
    out = tmp_path / "mine"
    result = scarpad("igg", *arguments, "--out", str(out))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [result.stderr.strip()] and named in result.stderr
    assert not out.exists()

# ----------------------------------------------------------------------------
# test_odrv.py    odrv generator parameters and command
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.blocks.odrv import VARIANTS, draw_odrv, odrv_parameters, pmos_finger_width
from scarpad.rules import load_rules

REPO_ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rules():
    return load_rules()


# ----------------------------------------------------------------------------
# parameter limits, just inside and just outside on both sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers, width, drain", [
    (2, 10.0, None), (32, 10.0, None),
    (8, 2.0, None), (8, 20.0, None),
    (8, 10.0, 0.11), (8, 10.0, 5.0),
    (8, 7.335, 0.555),
])
def test_parameters_inside_limits(rules, fingers, width, drain):
    checked_fingers, width_nm, drain_nm = odrv_parameters(rules, fingers, width, drain)
    assert checked_fingers == fingers
    assert width_nm == round(width * 1000)
    assert drain_nm == (110 if drain is None else round(drain * 1000))


@pytest.mark.parametrize("fingers, width, drain, named", [
    (1, 10.0, None, "fingers 1 is outside"),
    (33, 10.0, None, "fingers 33 is outside"),
    (8, 1.995, None, "width 1.995 um is outside"),
    (8, 20.005, None, "width 20.005 um is outside"),
    (8, 10.0, 0.105, "drain space 0.105 um is outside"),
    (8, 10.0, 5.005, "drain space 5.005 um is outside"),
    (8, 10.001, None, "width 10.001 um is off the 5 nm grid"),
    (8, 10.0, 1.0025, "drain space 1.0025 um is off the 5 nm grid"),
    (8.0, 10.0, None, "fingers 8.0 is not a whole number"),
    (True, 10.0, None, "fingers True is not a whole number"),
    (8, "10", None, "width '10' is not a number"),
    (8, float("nan"), None, "width nan is not a number"),
])
def test_parameters_outside_limits_are_refused(rules, fingers, width, drain, named):
    with pytest.raises(ScarpadError, match=named):
        odrv_parameters(rules, fingers, width, drain)


def test_pmos_finger_is_155_percent_on_grid():
    assert pmos_finger_width(10000) == 15500
    assert pmos_finger_width(2000) == 3100
    assert pmos_finger_width(2005) == 3110      # 3107.75 to the nearest grid point
    assert pmos_finger_width(2010) == 3115      # 3115.5


def test_variants_are_the_plan_s(rules):
    assert VARIANTS == {"odrv_dmin": (8, 10.0, None), "odrv_d1u": (8, 10.0, 1.0), "odrv_d5u": (8, 10.0, 5.0)}
    for name, parameters in VARIANTS.items():
        cell = draw_odrv(rules, name, *parameters)
        assert set(cell.pins) == {"A", "OE", "PAD", "VDD", "VSS"}
        assert cell.pins["A"].layer == "Metal2" and cell.pins["PAD"].layer == "Metal3"


@pytest.mark.parametrize("parameters", list(VARIANTS.values()) + [(2, 2.0, None), (32, 20.0, 5.0)])
def test_pad_reaches_topmetal2_over_its_link(rules, parameters):
    cell = draw_odrv(rules, "odrv", *parameters)
    pad = cell.pins["PAD"]
    link = pad.shapes[1]
    assert pad.layer == "Metal3" and pad.other_layers == {"TopMetal2": [link]}
    assert link.x1 - link.x0 >= 2000, "TM2.a"
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        assert cell.shapes[f"{metal}.drawing"] == [link]
    for via, enclosure in (("Via3", 50), ("Via4", 50), ("TopVia1", 420), ("TopVia2", 500)):
        vias = cell.shapes[f"{via}.drawing"]
        assert vias, via
        for rect in vias:
            assert (rect.x0 - link.x0 >= enclosure and link.x1 - rect.x1 >= enclosure
                    and rect.y0 - link.y0 >= enclosure and link.y1 - rect.y1 >= enclosure), (via, rect)


def test_a_second_pin_layer_needs_a_first(rules):
    cell = draw_odrv(rules, "odrv", 2, 2.0)
    link = cell.pins["PAD"].shapes[1]
    with pytest.raises(ScarpadError, match="pin NG has no first layer"):
        cell.add_pin_layer("NG", link, "TopMetal2")
    with pytest.raises(ScarpadError, match="pin PAD is on Metal3 already"):
        cell.add_pin_layer("PAD", link, "Metal3")


def test_gds_holds_both_pin_layers_and_one_label(rules, tmp_path):
    import gdstk
    from scarpad.layers import Layers
    layers = Layers()
    cell = draw_odrv(rules, "odrv", 2, 2.0)
    cell.write_gds(tmp_path / "odrv.gds", layers)
    drawn = gdstk.read_gds(str(tmp_path / "odrv.gds")).cells[0]
    pin_layers = {(polygon.layer, polygon.datatype) for polygon in drawn.polygons}
    assert layers["TopMetal2.pin"] in pin_layers and layers["Metal3.pin"] in pin_layers
    labels = [(label.text, (label.layer, label.texttype)) for label in drawn.labels if label.text == "PAD"]
    assert labels == [("PAD", layers["Metal3.text"])]


def test_drain_space_widens_only_the_drains(rules):
    narrow = draw_odrv(rules, "narrow", 2, 2.0, None).shapes["Activ.drawing"][0]
    wide = draw_odrv(rules, "wide", 2, 2.0, 1.0).shapes["Activ.drawing"][0]
    # the output NMOS comes first; its one drain is 0.89 um wider on each side
    assert (wide.x1 - wide.x0) - (narrow.x1 - narrow.x0) == 2 * 890
    assert (wide.y0, wide.y1) == (narrow.y0, narrow.y1)


# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

def scarpad(*arguments):
    return subprocess.run([sys.executable, "-m", "scarpad.cli", *arguments], cwd=REPO_ROOT,
                          capture_output=True, text=True)


def test_command_writes_gds_lef_and_schematic(tmp_path):
    result = scarpad("odrv", "--fingers", "4", "--width", "5", "--drain-space", "0.5",
                     "--name", "odrv_mine", "--out", str(tmp_path / "mine"))
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "mine").iterdir())
    assert written == ["odrv_mine.gds", "odrv_mine.lef", "odrv_mine.rings.json", "odrv_mine.spice"]
    schematic = (tmp_path / "mine" / "odrv_mine.spice").read_text()
    assert ".subckt odrv_mine A OE PAD VDD VSS" in schematic
    assert schematic.count("sg13_hv_nmos w=5u l=0.6u") == 4
    assert schematic.count("sg13_hv_pmos w=7.75u l=0.6u") == 8


@pytest.mark.parametrize("arguments, named", [
    (["--fingers", "33", "--width", "5"], "fingers 33"),
    (["--fingers", "4", "--width", "1.995"], "width 1.995"),
    (["--fingers", "4", "--width", "5", "--drain-space", "5.005"], "drain space 5.005"),
])
def test_command_refuses_and_writes_nothing(tmp_path, arguments, named):
    out = tmp_path / "mine"
    result = scarpad("odrv", *arguments, "--out", str(out))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [result.stderr.strip()] and named in result.stderr
    assert not out.exists()

# ----------------------------------------------------------------------------
# test_bondpad.py    bond pad geometry, abstract and the seal table alone
# ----------------------------------------------------------------------------

import gdstk
import pytest

from scarpad.blocks.bondpad import draw_bondpad
from scarpad.blocks.primitives import grown
from scarpad.blocks.sealring import draw_sealring
from scarpad.checks.kit_drc import run_kit_tables
from scarpad.geometry import Rect
from scarpad.layers import Layers
from scarpad.lef import block_text
from scarpad.rules import load_rules

STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def pad(rules):
    return draw_bondpad(rules)


def inside(rect, outer):
    return outer.x0 <= rect.x0 and outer.y0 <= rect.y0 and rect.x1 <= outer.x1 and rect.y1 <= outer.y1


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------

def test_pad_opening_marker_and_exit(pad):
    topmetal2 = pad.shapes["TopMetal2.drawing"]
    assert topmetal2 == [Rect(0, 7000, 80000, 87000)]
    assert pad.shapes["dfpad.drawing"] == topmetal2
    assert pad.shapes["Passiv.drawing"] == [Rect(2300, 9300, 77700, 84700)]
    assert (pad.width, pad.height) == (80000, 87000)
    exits = [rect for rect in pad.shapes["TopMetal1.drawing"] if rect.y1 <= 7000]
    assert exits == [Rect(36500, 0, 43500, 7000)]


def test_topvia2_lies_outside_the_opening_and_inside_the_stack(pad, rules):
    opening = pad.shapes["Passiv.drawing"][0]
    marker = pad.shapes["dfpad.drawing"][0]
    inset = rules["pad_topvia2_inset"]
    stack_hole = grown(marker, -rules["pad_stack_width"])
    vias = pad.shapes["TopVia2.drawing"]
    assert len(vias) > 100
    for via in vias:
        assert not overlaps(via, opening), via
        assert inside(via, grown(marker, -inset)), via
        assert not overlaps(via, grown(stack_hole, inset)), via


def test_stack_lies_under_the_pad_edge_only(pad, rules):
    hole = grown(pad.shapes["dfpad.drawing"][0], -rules["pad_stack_width"])
    for metal in STACK:
        for rect in pad.shapes[f"{metal}.drawing"]:
            assert not overlaps(rect, hole), (metal, rect)
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        assert pad.shapes[f"{via}.drawing"], via


def test_no_device_layer(pad):
    assert not {"Activ.drawing", "GatPoly.drawing", "MIM.drawing", "Cont.drawing"} & set(pad.shapes)


def test_abstract_has_pad_on_both_top_metals(pad):
    text = block_text(pad, STACK + ("TopMetal2",), whole_metal1=False)
    pin = text.split("PIN PAD")[1].split("END PAD")[0]
    assert "LAYER TopMetal2 ;\n        RECT 0 7 80 87 ;" in pin
    assert "LAYER TopMetal1 ;" in pin and "RECT 36.5 0 43.5 7 ;" in pin
    obstructions = text.split("  OBS")[1]
    for metal in STACK[:-1]:
        assert f"LAYER {metal} ;" in obstructions
    assert "LAYER TopMetal2" not in obstructions


# ----------------------------------------------------------------------------
# stand-in for Seal.l: the kit's seal ring table on the pad alone, and the
# same table on the pad beside a seal ring, which it must flag
# ----------------------------------------------------------------------------

def write(cells, path, layers):
    library = gdstk.Library("scarpad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("top")
    for cell, (dx, dy) in cells:
        drawn = cell.to_gdstk(layers)
        library.add(drawn)
        top.add(gdstk.Reference(drawn, (dx / 1000, dy / 1000)))
    library.add(top)
    library.write_gds(str(path))


def test_seal_table_passes_the_pad_alone(pad, tmp_path):
    layers = Layers()
    write([(pad, (0, 0))], tmp_path / "alone.gds", layers)
    assert run_kit_tables(tmp_path / "alone.gds", "top", tmp_path / "alone", ["sealring"]) == {}


def test_seal_table_flags_the_pad_beside_a_seal_ring(pad, rules, tmp_path):
    layers = Layers()
    ring = draw_sealring(rules, "ring", 200.0, 200.0)
    write([(pad, (0, 0)), (ring, (0, 150000))], tmp_path / "beside.gds", layers)
    found = run_kit_tables(tmp_path / "beside.gds", "top", tmp_path / "beside", ["sealring"])
    assert found.get("Seal.l", 0) > 0, found

# ----------------------------------------------------------------------------
# test_outline.py    block outlines on the row grid and their edge margins
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.blocks.odrv import VARIANTS, draw_odrv
from scarpad.blocks.outline import check_outline, fit_outline, outline_problems
from scarpad.geometry import CellLayout, Rect
from scarpad.rules import load_rules

SITE, ROW = 480, 5040


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def block(width=20 * SITE, height=2 * ROW, **layers):
    """A block of the given size with rectangles by layer name."""
    cell = CellLayout("trial", width, height)
    for layer, rects in layers.items():
        for rect in rects:
            cell.add(f"{layer}.drawing", Rect(*rect))
    return cell


# ----------------------------------------------------------------------------
# margins from the row template
# ----------------------------------------------------------------------------

def test_margins_follow_from_the_template(rules):
    reach = rules["bar_half_height"] + rules["nwell_enclosure_ntap"]
    assert rules["row_nwell_reach"] == reach
    assert rules["block_edge_nwell"] == rules["bar_half_height"] + rules["nwell_space_ptap"] == reach
    assert rules["block_edge_nwell_apart"] == reach + rules["nwell_space"]
    assert rules["block_edge_ptap"] == reach + rules["nwell_space_ptap"]
    assert rules["block_edge_nactiv"] == reach + rules["nwell_space_nmos"]
    assert rules["block_edge_activ"] == rules["bar_half_height"] + rules["activ_space"]
    assert rules["block_edge_psd"] == rules["ptap_psd_half_height"] + rules["psd_space"]
    assert rules["block_edge_poly"] == rules["bar_half_height"] + rules["poly_activ_space"]
    assert rules["block_edge_metal1"] == rules["rail_width"] // 2 + rules["metal1_wide_space"]
    assert rules["block_side_nwell"] == rules["nwell_space"]
    assert rules["block_side_ptap"] == rules["nwell_space_ptap"]
    assert rules["block_side_nactiv"] == rules["nwell_space_nmos"]
    assert rules["block_side_psd"] == rules["psd_space"]
    assert rules["block_side_metal1"] == rules["metal1_space"]


def test_end_cap_set_back_keeps_the_side_nwell_margin(rules):
    # the end cap's ptap1 bar stops hend_ptap_setback short of its outer side
    assert rules["block_side_nwell"] + rules["hend_ptap_setback"] >= rules["nwell_space_ptap"]


# ----------------------------------------------------------------------------
# the delivered drivers and the ends of the generator's range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, sites", [("odrv_dmin", 61), ("odrv_d1u", 84), ("odrv_d5u", 217)])
def test_variants_on_the_row_grid(rules, name, sites):
    cell = draw_odrv(rules, name, *VARIANTS[name])
    assert (cell.width, cell.height) == (sites * SITE, 11 * ROW)
    assert outline_problems(cell, rules) == []


@pytest.mark.parametrize("fingers, width, drain", [
    (2, 2.0, None), (2, 20.0, 5.0), (32, 2.0, 0.11), (32, 20.0, 5.0), (3, 7.335, 0.555),
])
def test_range_ends_on_the_row_grid(rules, fingers, width, drain):
    cell = draw_odrv(rules, "odrv_trial", fingers, width, drain)
    assert cell.width % SITE == 0 and cell.height % ROW == 0
    assert outline_problems(cell, rules) == []


# ----------------------------------------------------------------------------
# margins, just inside and just past
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bottom, passes", [
    (765, False), (770, True), (775, False), (1385, False), (1390, True),
])
def test_nwell_at_the_exact_margin_or_apart(rules, bottom, passes):
    cell = block(NWell=[(2000, bottom, 6000, 5000)])
    problems = outline_problems(cell, rules)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("top, passes", [(765, False), (770, True), (1000, False), (1390, True)])
def test_nwell_near_the_top_edge(rules, top, passes):
    cell = block(NWell=[(2000, 3000, 6000, 2 * ROW - top)])
    assert (outline_problems(cell, rules) == []) == passes


def test_second_nwell_edge_between_the_margins_fails(rules):
    # the lower well sits exactly, the second starts 0.30 um above it
    cell = block(NWell=[(2000, 770, 4000, 5000), (6000, 1070, 8000, 5000)])
    assert any("1.07 um inside the bottom edge" in problem for problem in outline_problems(cell, rules))


@pytest.mark.parametrize("layer, distance, entry", [
    ("ptap", 1390, "block_edge_ptap"), ("nactiv", 1390, "block_edge_nactiv"),
    ("Metal1", 460, "block_edge_metal1"), ("GatPoly", 220, "block_edge_poly"),
])
def test_top_and_bottom_margins(rules, layer, distance, entry):
    for where in ("bottom", "top"):
        for shift, passes in ((0, True), (-5, False)):
            y0 = distance + shift if where == "bottom" else 3000
            y1 = 3000 + 500 if where == "bottom" else 2 * ROW - distance - shift
            cell = shaped_block(layer, (2000, y0, 6000, y1))
            problems = outline_problems(cell, rules)
            assert (problems == []) == passes, (where, shift, problems)
            if not passes:
                assert entry in problems[0]


@pytest.mark.parametrize("layer, distance, entry", [
    ("ptap", 620, "block_side_ptap"), ("nactiv", 620, "block_side_nactiv"),
    ("NWell", 620, "block_side_nwell"), ("Metal1", 180, "block_side_metal1"), ("pSD", 310, "block_side_psd"),
])
def test_side_margins(rules, layer, distance, entry):
    width = 20 * SITE
    for where in ("left", "right"):
        for shift, passes in ((0, True), (-5, False)):
            x0 = distance + shift if where == "left" else 3000
            x1 = 4000 if where == "left" else width - distance - shift
            cell = shaped_block(layer, (x0, 2000, x1, 6000))
            problems = outline_problems(cell, rules)
            assert (problems == []) == passes, (where, shift, problems)
            if not passes:
                assert entry in problems[0]


def shaped_block(layer, rect):
    """A block holding one shape of a layer class: a ptap1 is Activ in pSD,
    an n+ Activ is Activ alone."""
    if layer == "ptap":
        return block(Activ=[rect], pSD=[rect])
    if layer == "nactiv":
        return block(Activ=[rect])
    return block(**{layer: [rect]})


@pytest.mark.parametrize("width, height, says", [
    (20 * SITE + 5, 2 * ROW, "not a whole number of 0.48 um sites"),
    (20 * SITE, 2 * ROW - 5, "not a whole number of 5.04 um rows"),
])
def test_outline_off_the_grid_refused_in_one_line(rules, width, height, says):
    cell = block(width, height, Metal2=[(0, 0, 1000, 1000)])
    with pytest.raises(ScarpadError) as caught:
        check_outline(cell, rules)
    assert says in str(caught.value) and "\n" not in str(caught.value)


def test_shape_beyond_the_outline_fails(rules):
    cell = block(Metal2=[(-5, 0, 1000, 1000)])
    assert "shapes reach beyond the outline" in outline_problems(cell, rules)


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def fitted(cell, rules):
    outline = fit_outline(cell, rules)
    cell.move(outline.dx, outline.dy)
    cell.width, cell.height = outline.width, outline.height
    return outline


@pytest.mark.parametrize("metal1_x, ptap_x, left", [(0, 300, 620 - 300), (300, 0, 620)])
def test_fit_takes_the_greatest_need_in_either_order(rules, metal1_x, ptap_x, left):
    cell = block(Metal1=[(metal1_x, 0, metal1_x + 200, 400)],
                 Activ=[(ptap_x, 0, ptap_x + 200, 400)], pSD=[(ptap_x, 0, ptap_x + 200, 400)])
    outline = fitted(cell, rules)
    assert outline.dx == left
    assert outline_problems(cell, rules) == []


def test_fit_rounds_up_to_whole_sites_and_rows(rules):
    cell = block(Metal2=[(0, 0, SITE + 5, ROW + 5)])
    outline = fitted(cell, rules)
    assert (outline.width, outline.height) == (2 * SITE, 2 * ROW)


def test_fit_lifts_a_second_nwell_edge_clear(rules):
    cell = block(NWell=[(2000, 0, 4000, 3000), (6000, 300, 8000, 3000)])
    fitted(cell, rules)
    assert outline_problems(cell, rules) == []
    # the second edge cannot sit 0.30 um above an exact one, so both clear
    assert sorted(rect.y0 for rect in cell.shapes["NWell.drawing"]) == [1390, 1690]


def test_nothing_drawn_refused(rules):
    with pytest.raises(ScarpadError, match="nothing drawn"):
        fit_outline(block(), rules)


def test_fit_holds_rectangles_not_drawn_yet(rules):
    cell = block(Metal2=[(0, 0, 100, 100)])
    outline = fit_outline(cell, rules, holds=[Rect(0, 0, 3 * SITE + 5, ROW + 5)])
    assert (outline.width, outline.height) == (4 * SITE, 2 * ROW)
    assert "Metal3.drawing" not in cell.shapes

# ----------------------------------------------------------------------------
# test_sealring.py    seal ring size limits, corners, via rings and abstract
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from scarpad import ScarpadError
from scarpad.blocks.sealring import (RING_LAYERS, VIA_RINGS, die_size, draw_sealring, moved_cut, octagon, path_rects,
                                     staircase)
from scarpad.geometry import Rect
from scarpad.lef import block_text
from scarpad.rules import load_rules


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def ring(rules):
    return draw_sealring(rules, "ring", 300.0, 250.0)


def region(cell, layer):
    shapes = db.Region()
    for rect in cell.shapes.get(layer, []):
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    for points in cell.polygons.get(layer, []):
        shapes.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return shapes.merged()


# ----------------------------------------------------------------------------
# size limits, just inside and just outside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [200.0, 1000.0, 10000.0, 333.335])
def test_sizes_inside_the_range(value):
    assert die_size("width", value) == round(value * 1000)


@pytest.mark.parametrize("value, named", [
    (199.995, "width 199.995 um is outside"),
    (10000.005, "width 10000 um is outside"),
    (1000.001, "width 1000.001 um is off the 5 nm grid"),
    ("1000", "width '1000' is not a number"),
    (True, "width True is not a number"),
    (float("nan"), "width nan is not a number"),
])
def test_sizes_outside_the_range_are_refused(value, named):
    with pytest.raises(ScarpadError, match=named):
        die_size("width", value)


def test_the_delivered_ring_is_one_millimetre(rules):
    cell = draw_sealring(rules)
    assert (cell.width, cell.height) == (1000000, 1000000)
    assert cell.shapes["EdgeSeal.boundary"] == [Rect(0, 0, 1000000, 1000000)]


# ----------------------------------------------------------------------------
# octagons and staircases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [4200, 3500, 1000, 4205])
def test_band_is_at_least_its_width_on_the_corners(width):
    inner_cut = 15000
    outer_cut = moved_cut(inner_cut, width)
    back = moved_cut(outer_cut, -width)
    # the 45-degree edges of the two octagons, as x + y at the lower left
    thickness = (inner_cut + 2 * width - outer_cut) / math.sqrt(2)
    assert width <= thickness < width + 5
    assert back >= inner_cut - 5 and (inner_cut - back) % 5 == 0


def test_inner_corner_edge_meets_seal_k(ring, rules):
    edges = region(ring, "EdgeSeal.drawing").edges()
    lengths = sorted(edge.length() for edge in edges.each() if abs(edge.dx()) == abs(edge.dy()))
    assert len(lengths) == 8
    assert lengths[0] >= 21000 and lengths[0] == round(rules["seal_corner_cut"] * math.sqrt(2))


def test_staircase_straddles_its_diagonal():
    points = staircase((0, 0), (15000, 15000), 200)
    assert points[0] == (0, 0) and points[-1] == (15000, 15000)
    assert points[1][1] == 0, "leaves along x"
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        assert xa == xb or ya == yb
    deviations = [(x - y) for x, y in points]
    assert max(deviations) <= 100 and min(deviations) >= -100


def test_staircase_leaves_along_y_once_its_axes_are_swapped():
    points = [(y, x) for x, y in staircase((0, 0), (3000, -3000), 200)]
    assert points[1][0] == 0, "leaves along y"


def test_path_refuses_a_slanted_segment():
    with pytest.raises(ScarpadError, match="not Manhattan"):
        path_rects([(0, 0), (100, 100)], 190)


# ----------------------------------------------------------------------------
# drawn ring
# ----------------------------------------------------------------------------

def test_every_seal_a_layer_is_one_ring(ring):
    reference = region(ring, "Activ.drawing")
    assert reference.count() == 1 and reference.holes().count() == 1
    for layer in RING_LAYERS:
        assert (region(ring, f"{layer}.drawing") ^ reference).is_empty(), layer


def test_via_rings_are_closed_and_exactly_their_width(ring, rules):
    for via, entry in VIA_RINGS:
        drawn = region(ring, f"{via}.drawing")
        assert drawn.count() == 1 and drawn.holes().count() == 1, via
        width = rules[entry]
        assert drawn.width_check(width).is_empty(), via
        assert drawn.sized(-(width // 2 + 1)).is_empty(), via


def test_activ_encloses_every_via_ring_by_seal_d(ring):
    kept = region(ring, "Activ.drawing").sized(-1300)
    for via, _ in VIA_RINGS:
        assert (region(ring, f"{via}.drawing") - kept).is_empty(), via


def test_activ_just_narrower_would_miss_seal_d(ring):
    kept = region(ring, "Activ.drawing").sized(-1400)
    assert not (region(ring, "TopVia2.drawing") - kept).is_empty()


def test_passiv_ring_width_and_space(ring, rules):
    passiv = region(ring, "Passiv.drawing")
    metal = region(ring, "Metal1.drawing")
    assert passiv.count() == 1 and passiv.holes().count() == 1
    assert passiv.width_check(rules["seal_passiv_width"]).is_empty()
    assert passiv.separation_check(metal, rules["seal_passiv_space"]).is_empty()
    assert (metal - passiv.holes()).is_empty(), "the ring lies inside the Passiv ring"


def test_everything_lies_inside_the_boundary(ring):
    boundary = db.Region(db.Box(0, 0, ring.width, ring.height))
    for layer in set(ring.shapes) | set(ring.polygons):
        assert (region(ring, layer) - boundary).is_empty(), layer


def test_abstract_obstructs_the_ring_only(ring):
    text = block_text(ring, ("Metal1", "Metal2", "TopMetal2"), whole_metal1=False)
    assert "PIN" not in text
    rects = [line.split()[1:5] for line in text.splitlines() if line.strip().startswith("RECT")]
    boxes = db.Region()
    for x0, y0, x1, y1 in rects:
        boxes.insert(db.Box(*(round(float(value) * 1000) for value in (x0, y0, x1, y1))))
    assert (region(ring, "Metal1.drawing") - boxes).is_empty()
    middle = db.Box(ring.width // 2 - 1000, ring.height // 2 - 1000, ring.width // 2 + 1000, ring.height // 2 + 1000)
    assert (boxes & db.Region(middle)).is_empty()

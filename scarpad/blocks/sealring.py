# ----------------------------------------------------------------------------
# sealring.py    EdgeSeal ring around a die, with 45-degree corners
# ----------------------------------------------------------------------------

import math
import numbers

from scarpad import ScarpadError
from scarpad.blocks.primitives import GRID, grown
from scarpad.geometry import CellLayout, Rect
from scarpad.rules import on_grid

SIZE_UM = (200.0, 10000.0)

# the delivered ring: the die of the test chip
DEFAULTS = {"width": 1000.0, "height": 1000.0}

RING_LAYERS = ("Activ", "pSD", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
               "EdgeSeal")
VIA_RINGS = (("Cont", "seal_cont_width"), ("Via1", "seal_via_width"), ("Via2", "seal_via_width"),
             ("Via3", "seal_via_width"), ("Via4", "seal_via_width"), ("TopVia1", "seal_topvia1_width"),
             ("TopVia2", "seal_topvia2_width"))


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def die_size(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ScarpadError(f"sealring: {name} {value!r} is not a number")
    if not on_grid(value):
        raise ScarpadError(f"sealring: {name} {value} um is off the {GRID} nm grid")
    if not SIZE_UM[0] <= value <= SIZE_UM[1]:
        raise ScarpadError(f"sealring: {name} {value:g} um is outside {SIZE_UM[0]:g} to {SIZE_UM[1]:g} um")
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
# octagons
# ----------------------------------------------------------------------------

def moved_cut(cut, distance):
    """Corner leg of an octagon whose edges all move outward by distance
    (inward when negative).  It is rounded so that the band between the two
    octagons is at least as thick along its 45-degree edges as elsewhere."""
    exact = cut + distance * (2 - math.sqrt(2))
    steps = exact / GRID
    return GRID * (math.floor(steps + 1e-9) if distance > 0 else math.ceil(steps - 1e-9))


def octagon(box, cut):
    x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
    return [(x0 + cut, y0), (x1 - cut, y0), (x1, y0 + cut), (x1, y1 - cut),
            (x1 - cut, y1), (x0 + cut, y1), (x0, y1 - cut), (x0, y0 + cut)]


def band_pieces(outer_box, outer_cut, inner_box, inner_cut):
    """The band between two octagons as hole-free trapezoids."""
    import klayout.db as db

    def region(box, cut):
        return db.Region(db.Polygon([db.Point(x, y) for x, y in octagon(box, cut)]))

    band = region(outer_box, outer_cut) - region(inner_box, inner_cut)
    pieces = []
    for polygon in band.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            pieces.append([(point.x, point.y) for point in piece.each_point()])
    return pieces


def on_grid_nm(value):
    return GRID * round(value / GRID)


def staircase(start, end, step):
    """Manhattan points from start to end along a 45-degree line, in steps
    of about step that straddle the line, leaving start along x when the
    segment before it runs along x."""
    (x0, y0), (x1, y1) = start, end
    length = abs(x1 - x0)
    count = max(1, math.ceil(length / step))
    along = [on_grid_nm(k * length / count) for k in range(count + 1)]
    dx, dy = (1 if x1 > x0 else -1), (1 if y1 > y0 else -1)
    points = [start]
    for k in range(1, count + 1):
        half = on_grid_nm((along[k - 1] + along[k]) / 2)
        points.append((x0 + dx * half, y0 + dy * along[k - 1]))
        points.append((x0 + dx * half, y0 + dy * along[k]))
    points.append(end)
    return points


def swap_axes(points):
    return [(y, x) for x, y in points]


def ring_path(box, cut, step):
    """Closed Manhattan centre line of an octagon, counter-clockwise from
    its bottom edge, with staircases on the corners."""
    x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
    path = []
    path += staircase((x1 - cut, y0), (x1, y0 + cut), step)
    path += swap_axes(staircase((y1 - cut, x1), (y1, x1 - cut), step))
    path += staircase((x0 + cut, y1), (x0, y1 - cut), step)
    path += swap_axes(staircase((y0 + cut, x0), (y0, x0 + cut), step))
    return path + [path[0]]


def path_rects(path, width):
    """Rectangles of a Manhattan path of a width, one for each segment."""
    half = width // 2
    rects = []
    for (xa, ya), (xb, yb) in zip(path, path[1:]):
        if (xa, ya) == (xb, yb):
            continue
        if xa != xb and ya != yb:
            raise ScarpadError(f"sealring: path segment {xa, ya} to {xb, yb} is not Manhattan")
        rects.append(Rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return rects


# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

def draw_sealring(rules, name="sealring", width=1000.0, height=1000.0):
    die_width, die_height = die_size("width", width), die_size("height", height)
    ring_width = rules["seal_ring_width"]
    cell = CellLayout(name, die_width, die_height)
    die = Rect(0, 0, die_width, die_height)
    cell.add("EdgeSeal.boundary", die)

    # ring of every Seal.a layer; the corner leg is set on its inner edge
    ring_outer = grown(die, -rules["seal_edge_space"])
    ring_inner = grown(ring_outer, -ring_width)
    inner_cut = rules["seal_corner_cut"]
    outer_cut = moved_cut(inner_cut, ring_width)
    for piece in band_pieces(ring_outer, outer_cut, ring_inner, inner_cut):
        for layer in RING_LAYERS:
            cell.add_polygon(f"{layer}.drawing", piece)

    # Passiv ring outside it
    space, passiv_width = rules["seal_passiv_space"], rules["seal_passiv_width"]
    passiv_inner = grown(ring_outer, space)
    passiv_inner_cut = moved_cut(outer_cut, space)
    passiv_outer = grown(passiv_inner, passiv_width)
    passiv_outer_cut = moved_cut(passiv_inner_cut, passiv_width)
    for piece in band_pieces(passiv_outer, passiv_outer_cut, passiv_inner, passiv_inner_cut):
        cell.add_polygon("Passiv.drawing", piece)

    # via rings on the ring's centre line, staircased on the corners
    half = ring_width // 2
    centre = grown(ring_outer, -half)
    centre_cut = on_grid_nm(outer_cut - half * (2 - math.sqrt(2)))
    path = ring_path(centre, centre_cut, rules["seal_via_step"])
    for via, entry in VIA_RINGS:
        for rect in path_rects(path, rules[entry]):
            cell.add(f"{via}.drawing", rect)
    return cell

# ----------------------------------------------------------------------------
# outline.py    block outlines on the row grid, with edge margins
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from scarpad import ScarpadError
from scarpad.rules import GRID_NM as GRID

# layer classes and their margin entries: (top and bottom edge, side edge)
MARGINS = {
    "ptap":   ("block_edge_ptap",   "block_side_ptap"),
    "nactiv": ("block_edge_nactiv", "block_side_nactiv"),
    "activ":  ("block_edge_activ",  None),
    "psd":    ("block_edge_psd",    "block_side_psd"),
    "poly":   ("block_edge_poly",   None),
    "metal1": ("block_edge_metal1", "block_side_metal1"),
    "nwell":  (None,                "block_side_nwell"),
}

# rows tried above the least height before an outline is refused
EXTRA_ROWS = 2


@dataclass(frozen=True)
class Outline:
    dx: int          # move of the drawn shapes onto the outline, nm
    dy: int
    width: int
    height: int


def region(rects, polygons=()):
    shapes = db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in rects])
    for points in polygons:
        shapes.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return shapes.merged()


def layer_classes(cell):
    """Merged regions of the classes that the margins name."""
    def drawn(layer):
        return region(cell.shapes.get(f"{layer}.drawing", []), cell.polygons.get(f"{layer}.drawing", []))

    nwell, activ, psd = drawn("NWell"), drawn("Activ"), drawn("pSD")
    return {
        "nwell": nwell,
        "ptap": (activ & psd) - nwell,
        "nactiv": activ - psd - nwell,
        "activ": activ,
        "psd": psd,
        "poly": drawn("GatPoly"),
        "metal1": drawn("Metal1"),
    }


def everything(cell):
    rects = [rect for rects in cell.shapes.values() for rect in rects]
    polygons = [points for polygons in cell.polygons.values() for points in polygons]
    if not rects and not polygons:
        raise ScarpadError(f"{cell.name}: nothing drawn, so it has no outline")
    return region(rects, polygons).bbox()


def facing_edges(nwell):
    """y of the NWell edges that face down and of those that face up."""
    down = nwell - nwell.moved(0, 1)
    up = nwell - nwell.moved(0, -1)
    return ([polygon.bbox().bottom for polygon in down.each()],
            [polygon.bbox().top for polygon in up.each()])


def nwell_distances_fit(distances, exact, apart):
    return all(distance == exact or distance >= apart for distance in distances)


def round_up(value, step):
    return -(-value // step) * step


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def fit_outline(cell, rules, holds=()):
    """The least outline of whole sites and rows around what is drawn and
    the rectangles of holds, which are not drawn yet, and the move that puts
    them inside it with every edge margin kept."""
    site, row = rules["site_width"], rules["cell_height"]
    exact, apart = rules["block_edge_nwell"], rules["block_edge_nwell_apart"]
    classes = {name: shapes for name, shapes in layer_classes(cell).items() if not shapes.is_empty()}
    box = everything(cell)
    for rect in holds:
        box += db.Box(rect.x0, rect.y0, rect.x1, rect.y1)

    # sides: every least margin, the slack to the right
    side = [(classes[name].bbox(), rules[entry]) for name, (_, entry) in MARGINS.items()
            if entry and name in classes]
    dx = max([margin - bbox.left for bbox, margin in side] + [-box.left])
    width = round_up(max([bbox.right + dx + margin for bbox, margin in side] + [box.right + dx]), site)

    # top and bottom: the nearest NWell at its least margin first
    edge = [(classes[name].bbox(), rules[entry]) for name, (entry, _) in MARGINS.items()
            if entry and name in classes]
    if "nwell" in classes:
        edge.append((classes["nwell"].bbox(), exact))
        down, up = facing_edges(classes["nwell"])
    else:
        down, up = [], []
    dy_least = max([margin - bbox.bottom for bbox, margin in edge] + [-box.bottom])
    top_least = max([bbox.top + dy_least + margin for bbox, margin in edge] + [box.top + dy_least])

    # An NWell edge between the exact and the apart margin breaks NW.b beside
    # a VDD row, so the slack of the whole rows moves the drawing up in grid
    # steps until none is left there.
    height = round_up(top_least, row)
    for _ in range(EXTRA_ROWS + 1):
        for lift in range(0, height - top_least + 1, GRID):
            dy = dy_least + lift
            if (nwell_distances_fit([y + dy for y in down], exact, apart)
                    and nwell_distances_fit([height - y - dy for y in up], exact, apart)):
                return Outline(dx, dy, width, height)
        height += row
    raise ScarpadError(f"{cell.name}: no outline of whole rows keeps every NWell edge at "
                       f"{exact / 1000:g} um or beyond {apart / 1000:g} um from the top and bottom edges")


# ----------------------------------------------------------------------------
# check
# ----------------------------------------------------------------------------

def outline_problems(cell, rules):
    """Every way in which a finished block misses the row grid or an edge
    margin, one line each."""
    site, row = rules["site_width"], rules["cell_height"]
    exact, apart = rules["block_edge_nwell"], rules["block_edge_nwell_apart"]
    problems = []
    if cell.width <= 0 or cell.width % site:
        problems.append(f"width {cell.width / 1000:g} um is not a whole number of {site / 1000:g} um sites")
    if cell.height <= 0 or cell.height % row:
        problems.append(f"height {cell.height / 1000:g} um is not a whole number of {row / 1000:g} um rows")
    box = everything(cell)
    if box.left < 0 or box.bottom < 0 or box.right > cell.width or box.top > cell.height:
        problems.append("shapes reach beyond the outline")

    classes = layer_classes(cell)
    for name, (edge_entry, side_entry) in MARGINS.items():
        shapes = classes[name]
        if shapes.is_empty():
            continue
        bbox = shapes.bbox()
        distances = {}
        if side_entry:
            distances.update(left=(bbox.left, side_entry), right=(cell.width - bbox.right, side_entry))
        if edge_entry:
            distances.update(bottom=(bbox.bottom, edge_entry), top=(cell.height - bbox.top, edge_entry))
        for where, (distance, entry) in distances.items():
            if distance < rules[entry]:
                problems.append(f"{name} {distance / 1000:g} um inside the {where} edge, "
                                f"{entry} is {rules[entry] / 1000:g} um")

    if not classes["nwell"].is_empty():
        down, up = facing_edges(classes["nwell"])
        for where, distances in (("bottom", down), ("top", [cell.height - y for y in up])):
            for distance in sorted(set(distances)):
                if not nwell_distances_fit([distance], exact, apart):
                    problems.append(f"NWell edge {distance / 1000:g} um inside the {where} edge, "
                                    f"neither {exact / 1000:g} um nor beyond {apart / 1000:g} um")
    return problems


def check_outline(cell, rules):
    problems = outline_problems(cell, rules)
    if problems:
        raise ScarpadError(f"{cell.name}: {problems[0]}"
                           + (f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""))

# ----------------------------------------------------------------------------
# arrays.py    rows of placed row cells, written as one GDS
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

from scarpad import ScarpadError

# (x_reflection, rotation) by (row mirrored, cell flipped): N, FN, FS and S
ORIENTATIONS = {
    (False, False): (False, 0.0),
    (False, True): (True, math.pi),
    (True, False): (True, 0.0),
    (True, True): (False, math.pi),
}


def add_rows(top, drawn, cells, rows, site, height, name):
    """Rows of row cells that share rails, as references in top; drawn holds
    each cell's gdstk cell by name.

    rows: (start_site, [cell, ...]) from the bottom row up, in nanometres
    through site and height.  Odd rows are mirrored about their bottom rail
    as in a placed block.  A name ending in ":flip" is mirrored left to
    right, as the end cap at the far end of a row.  An entry "@N" leaves N
    sites empty, where a block cuts the row.
    """
    for row_index, (start_site, row) in enumerate(rows):
        x = start_site * site
        y = row_index * height
        mirrored = row_index % 2 == 1
        for entry in row:
            if entry.startswith("@"):
                x += int(entry[1:]) * site
                continue
            cell_name, _, flip = entry.partition(":")
            if cell_name not in cells:
                raise ScarpadError(f"arrangement {name}: no cell {cell_name}")
            width = cells[cell_name].width
            reflect, rotation = ORIENTATIONS[(mirrored, bool(flip))]
            origin_x = x + width if flip else x
            origin_y = y + height if mirrored else y
            top.add(gdstk.Reference(drawn[cell_name], (origin_x / 1000, origin_y / 1000),
                                    rotation=rotation, x_reflection=reflect))
            x += width


# ----------------------------------------------------------------------------
# blocks among the rows
# ----------------------------------------------------------------------------

CUT_SIDE = ["hend", "hinv_x2", "hend:flip"]
SPINE_WIDTH = 280       # Metal2 of the supply spines, nm
LINK_HEIGHT = 480       # Metal3 from a spine to the block, nm
VIA = 190
PLACEMENT_SPACE = 10000


@dataclass(frozen=True)
class Placement:
    block: str
    first_row: int      # row boundary under the block's bottom edge
    mirrored: bool      # mirrored about the block's horizontal axis

    @property
    def name(self):
        return f"{self.block}_row{self.first_row}_{'fs' if self.mirrored else 'n'}"


def fill_row(cells, sites, site):
    """hend, then hinv_x2 and fill cells over exactly sites, then hend."""
    end = cells["hend"].width // site
    middle = sites - 2 * end
    if middle < 0:
        raise ScarpadError(f"a row of {sites} sites is narrower than its two end caps")
    row = []
    for filler in ("hinv_x2", "hfill_4", "hfill_2", "hfill_1"):
        width = cells[filler].width // site
        while middle >= width:
            row.append(filler)
            middle -= width
    return ["hend"] + row + ["hend:flip"]


def block_rows(cells, block, first_row, site, height):
    """Full rows below and above a block, and the rows that it cuts, with end
    caps at both sides of it; returns the rows and the block's x."""
    if block.width % site or block.height % height:
        raise ScarpadError(f"block {block.name} is {block.width / 1000:g} x {block.height / 1000:g} um, "
                           f"off the {site / 1000:g} x {height / 1000:g} um row grid")
    side = sum(cells[name.partition(":")[0]].width for name in CUT_SIDE) // site
    full = fill_row(cells, 2 * side + block.width // site, site)
    cut = CUT_SIDE + [f"@{block.width // site}"] + CUT_SIDE
    rows = [(0, full)] * first_row + [(0, cut)] * (block.height // height) + [(0, full)]
    return rows, side * site


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1])


def via(x, y, layer):
    return box(x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2, layer)


def left_vdd_pin(block, mirrored):
    """The block's VDD pin shape on its left edge, in the placed block's
    frame: x0, y0, x1, y1."""
    pin = block.pins.get("VDD")
    shapes = [rect for rect in (pin.shapes if pin else []) if rect.x0 == 0]
    if not shapes:
        raise ScarpadError(f"block {block.name} has no VDD pin on its left edge to join the rows' supply")
    if pin.layer != "Metal3":
        raise ScarpadError(f"block {block.name}: VDD on {pin.layer}, where the rows' supply joins it on Metal3")
    rect = shapes[0]
    if mirrored:
        return rect.x0, block.height - rect.y1, rect.x1, block.height - rect.y0
    return rect.x0, rect.y0, rect.x1, rect.y1


def join_supplies(top, rows, block_x, block_y, pin, width, site, height, layers):
    """VDD of every row and of the block on one net, as a routed block's grid
    joins them: a Metal2 spine in each outer end cap with a Via1 on every
    VDD rail, and Metal3 from the left spine to the block's VDD pin."""
    boundaries = range(1, len(rows) + 1, 2)
    low, high = min(boundaries) * height - LINK_HEIGHT, max(boundaries) * height + LINK_HEIGHT
    for x in (site, width - site):
        top.add(box(x - SPINE_WIDTH // 2, low, x + SPINE_WIDTH // 2, high, layers["Metal2.drawing"]))
        for boundary in boundaries:
            top.add(via(x, boundary * height, layers["Via1.drawing"]))
    middle = block_y + (pin[1] + pin[3]) // 2
    top.add(box(site - SPINE_WIDTH // 2, middle - LINK_HEIGHT // 2, block_x + pin[2], middle + LINK_HEIGHT // 2,
                layers["Metal3.drawing"]))
    top.add(via(site, middle, layers["Via2.drawing"]))


def place_blocks_among_rows(name, cells, blocks, placements, layers, site, height, rows=()):
    """Each placement of a block between full rows, side by side in one top
    cell after the rows of row cells given as add_rows takes them, as a
    gdstk library."""
    library = gdstk.Library("scarpad", unit=1e-6, precision=1e-9)
    drawn = {cell_name: cell.to_gdstk(layers) for cell_name, cell in {**cells, **blocks}.items()}
    for cell in drawn.values():
        library.add(cell)
    top = gdstk.Cell(name)
    x = 0
    if rows:
        part = gdstk.Cell(f"{name}_rows")
        add_rows(part, drawn, cells, rows, site, height, name)
        library.add(part)
        top.add(gdstk.Reference(part, (0, 0)))
        x = round(part.bounding_box()[1][0] * 1000) + PLACEMENT_SPACE
    for placement in placements:
        if placement.block not in blocks:
            raise ScarpadError(f"arrangement {name}: no block {placement.block}")
        block = blocks[placement.block]
        rows, block_x = block_rows(cells, block, placement.first_row, site, height)
        part = gdstk.Cell(placement.name)
        add_rows(part, drawn, cells, rows, site, height, placement.name)
        block_y = placement.first_row * height
        origin_y = block_y + block.height if placement.mirrored else block_y
        part.add(gdstk.Reference(drawn[block.name], (block_x / 1000, origin_y / 1000),
                                 x_reflection=placement.mirrored))
        width = 2 * block_x + block.width
        join_supplies(part, rows, block_x, block_y, left_vdd_pin(block, placement.mirrored), width, site,
                      height, layers)
        library.add(part)
        top.add(gdstk.Reference(part, (x / 1000, 0)))
        x += width + PLACEMENT_SPACE
    library.add(top)
    return library

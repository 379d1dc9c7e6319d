# ----------------------------------------------------------------------------
# arrays.py    rows of placed row cells, written as one GDS
# ----------------------------------------------------------------------------

import math

import gdstk

from scarpad import ScarpadError

# (x_reflection, rotation) by (row mirrored, cell flipped): N, FN, FS and S
ORIENTATIONS = {
    (False, False): (False, 0.0),
    (False, True): (True, math.pi),
    (True, False): (True, 0.0),
    (True, True): (False, math.pi),
}


def place_rows(name, cells, rows, layers, site, height):
    """Rows of row cells that share rails, as a gdstk library.

    rows: (start_site, [cell, ...]) from the bottom row up, in nanometres
    through site and height.  Odd rows are mirrored about their bottom rail
    as in a placed block.  A name ending in ":flip" is mirrored left to
    right, as the end cap at the far end of a row.
    """
    library = gdstk.Library("scarpad", unit=1e-6, precision=1e-9)
    drawn = {cell_name: cell.to_gdstk(layers) for cell_name, cell in cells.items()}
    for cell in drawn.values():
        library.add(cell)

    top = gdstk.Cell(name)
    for row_index, (start_site, row) in enumerate(rows):
        x = start_site * site
        y = row_index * height
        mirrored = row_index % 2 == 1
        for entry in row:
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
    library.add(top)
    return library

# ----------------------------------------------------------------------------
# io_xor.py    library cells against every cell of the kit's sg13g2_io
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.kit import DEFAULT_KIT, kit_root

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
TURN_NAMES = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")
NANOMETRE_DBU = 0.001


@dataclass
class Pair:
    cell: str
    kit_cell: str
    fraction: float      # XOR area over the union, summed over the layers
    turn: str            # turn of the library cell that gives the fraction

    @property
    def equal(self):
        return self.fraction == 0


def kit_io_gds(kit=DEFAULT_KIT):
    return kit_root(kit) / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_cells(path, layer_numbers, names=None):
    """{cell: [merged Region in nm, one per layer]} of the cells of a GDS,
    each flattened; names, when given, must all be there."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"io-xor: {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise ScarpadError(f"io-xor: {path} cannot be read ({reason})") from None
    scale = layout.dbu / NANOMETRE_DBU
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise ScarpadError(f"io-xor: {path} has a database unit of {layout.dbu} um, not a whole number of nm")
    to_nm = db.ICplxTrans(round(scale))
    indexes = [layout.find_layer(number, datatype) for number, datatype in layer_numbers]
    found = {}
    for cell in layout.each_cell():
        if names is not None and cell.name not in names:
            continue
        found[cell.name] = [db.Region(cell.begin_shapes_rec(index)).merged().transformed(to_nm)
                            if index is not None else db.Region() for index in indexes]
    missing = sorted(set(names or ()) - set(found))
    if missing:
        raise ScarpadError(f"io-xor: {path} holds no cell {', '.join(missing)}")
    if not found:
        raise ScarpadError(f"io-xor: {path} holds no cell")
    return found


# ----------------------------------------------------------------------------
# comparing
# ----------------------------------------------------------------------------

def extent(regions):
    import klayout.db as db

    box = db.Box()
    for region in regions:
        box += region.bbox()
    return box


def compare(name, regions, kit_name, kit_regions):
    """The least XOR fraction of a library cell against a kit cell over the
    eight turns, with the lower left corners of their boxes aligned."""
    import klayout.db as db

    return compare_turned(name, turns(name, regions), kit_name, kit_regions)


def turns(name, regions):
    """[(turn, regions turned, their box)] over the eight turns."""
    import klayout.db as db

    if extent(regions).empty():
        raise ScarpadError(f"io-xor: {name} has no Activ, GatPoly or Metal1 to compare")
    turned = []
    for code, turn in enumerate(TURN_NAMES):
        move = db.Trans(code % 4, code >= 4, 0, 0)
        moved = [region.transformed(move) for region in regions]
        turned.append((turn, moved, extent(moved)))
    return turned


def compare_turned(name, turned, kit_name, kit_regions):
    import klayout.db as db

    kit_box = extent(kit_regions)
    if kit_box.empty():
        return Pair(name, kit_name, 1.0, "R0")
    kit_areas = [region.area() for region in kit_regions]
    best = None
    for turn, moved, box in turned:
        shift = db.Trans(kit_box.left - box.left, kit_box.bottom - box.bottom)
        xor_area = union_area = 0
        for mine, theirs, their_area in zip(moved, kit_regions, kit_areas):
            placed = mine.transformed(shift)
            common = (placed & theirs).area()
            xor_area += placed.area() + their_area - 2 * common
            union_area += placed.area() + their_area - common
        fraction = xor_area / union_area
        if best is None or fraction < best.fraction:
            best = Pair(name, kit_name, fraction, turn)
    return best


def compare_all(cells, kit_cells):
    """Every library cell against every kit cell: [Pair], by cell and then
    kit cell."""
    pairs = []
    for name in sorted(cells):
        turned = turns(name, cells[name])
        for kit_name in sorted(kit_cells):
            pairs.append(compare_turned(name, turned, kit_name, kit_cells[kit_name]))
    return pairs


def closest(pairs):
    """{cell: the Pair of least fraction}; a tie goes to the first kit name."""
    best = {}
    for pair in sorted(pairs, key=lambda pair: (pair.cell, pair.fraction, pair.kit_cell)):
        best.setdefault(pair.cell, pair)
    return best


def write_pairs(pairs, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# generated by scarpad check io-xor: XOR area over union in Activ, GatPoly and Metal1, least over the "
             "eight turns", "cell,kit_cell,xor_fraction,turn"]
    lines += [f"{pair.cell},{pair.kit_cell},{pair.fraction:.6f},{pair.turn}" for pair in pairs]
    path.write_text("\n".join(lines) + "\n")

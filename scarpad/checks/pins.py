# ----------------------------------------------------------------------------
# pins.py    row-cell pins: Via1 sites on Metal2 columns
# ----------------------------------------------------------------------------

import klayout.db as db

from scarpad import ScarpadError

SUPPLIES = ("VDD", "VSS")


def via_site(rules):
    """Side of the square Metal1 that holds a Via1 with its end caps."""
    return rules["via1_size"] + 2 * rules["via_endcap"]


def longest_free_span(low, high, blocked):
    """Longest part of low..high left open by the (low, high) spans in blocked."""
    longest, start = 0, low
    for block_low, block_high in sorted(blocked):
        if block_low > start:
            longest = max(longest, min(block_low, high) - start)
        start = max(start, block_high)
        if start >= high:
            break
    return max(longest, high - start)


def shape_problem(cell, shape, site, pitch):
    """Why a pin shape cannot take a Via1 from a Metal2 column, or None."""
    twice_centre = shape.x0 + shape.x1
    column, remainder = divmod(twice_centre, 2 * pitch)
    where = f"pin at x {shape.x0 / 1000:g} to {shape.x1 / 1000:g}"
    if remainder:
        return f"{where} is not centred on a Metal2 column"
    if not 0 < column * pitch < cell.width:
        return f"{where} is centred on the side edge"
    if shape.x1 - shape.x0 < site or shape.y1 - shape.y0 < site:
        return f"{where} is smaller than {site / 1000:g} um in x or y"
    band_low, band_high = column * pitch - site // 2, column * pitch + site - site // 2
    blocked = [(rect.y0, rect.y1) for rect in cell.obstructions
               if rect.x0 < band_high and band_low < rect.x1 and rect.y0 < shape.y1 and shape.y0 < rect.y1]
    if longest_free_span(shape.y0, shape.y1, blocked) < site:
        return f"{where} has no {site / 1000:g} um Via1 site clear of obstructions"
    return None


def uncovered_metal1(cell):
    """Area in nm^2 of drawn Metal1 that is neither a pin nor under an obstruction."""
    def region(rects):
        result = db.Region()
        for rect in rects:
            result.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        return result.merged()
    pinned = [rect for pin in cell.pins.values() if pin.layer == "Metal1" for rect in pin.shapes]
    rest = region(cell.shapes.get("Metal1.drawing", [])) - region(pinned) - region(cell.obstructions)
    return rest.area()


def pin_problems(cell, rules):
    """Each signal pin a Metal1 shape centred on a Metal2 column inside the
    cell, holding a Via1 with its end caps clear of every obstruction, and
    every other Metal1 under an obstruction."""
    missing = [name for name in SUPPLIES if name not in cell.pins]
    if missing:
        raise ScarpadError(f"{cell.name}: no {' or '.join(missing)} pin, so it is no row cell")
    site, pitch = via_site(rules), rules["metal2_pitch"]
    problems = []
    for pin in cell.pins.values():
        if pin.name in SUPPLIES:
            continue
        if pin.layer != "Metal1":
            problems.append(f"{cell.name} {pin.name}: on {pin.layer}, not Metal1")
            continue
        if not pin.shapes:
            raise ScarpadError(f"{cell.name}: pin {pin.name} has no shape")
        reasons = [shape_problem(cell, shape, site, pitch) for shape in pin.shapes]
        if all(reasons):
            problems += [f"{cell.name} {pin.name}: {reason}" for reason in reasons]
    area = uncovered_metal1(cell)
    if area:
        problems.append(f"{cell.name}: {area / 1e6:g} um2 of Metal1 is neither a pin nor under an obstruction")
    return problems

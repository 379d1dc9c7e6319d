# ----------------------------------------------------------------------------
# igg.py    grounded-gate input clamp with series rppd
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

from scarpad import ScarpadError
from scarpad.blocks.odrv import moved_anchors, output_device
from scarpad.blocks.outline import check_outline, fit_outline
from scarpad.blocks.primitives import GRID, Dimensions, finish_block, grown, snap_down, spread, via_stack
from scarpad.geometry import CellLayout, Rect, centred
from scarpad.rules import on_grid

PAD_WIDTH_UM = (20.0, 1000.0)
CORE_WIDTH_UM = (10.0, 200.0)
RESISTANCE_OHM = (100.0, 1000.0)

# the delivered cell: total clamp widths (um) and series resistance (ohm)
DEFAULTS = {"pad_width": 300.0, "core_width": 40.0, "resistance": 200.0}


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def length_nm(name, value, limits):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ScarpadError(f"igg: {name} {value!r} is not a number")
    if not on_grid(value):
        raise ScarpadError(f"igg: {name} {value} um is off the {GRID} nm grid")
    nanometres = int(round(value * 1000))
    if not limits[0] * 1000 <= nanometres <= limits[1] * 1000:
        raise ScarpadError(f"igg: {name} {value:g} um is outside {limits[0]:g} to {limits[1]:g} um")
    return nanometres


def finger_width(rules, pad_nm, core_nm):
    """The widest finger on the grid, within the rule table's bounds, that
    splits both clamps into an even number of fingers."""
    widest, narrowest = rules["igg_finger_width_max"], rules["igg_finger_width_min"]
    for width in range(widest, narrowest - 1, -GRID):
        if pad_nm % (2 * width) == 0 and core_nm % (2 * width) == 0:
            return width
    raise ScarpadError(f"igg: pad width {pad_nm / 1000:g} um and core width {core_nm / 1000:g} um share no "
                       f"even split into fingers of {narrowest / 1000:g} to {widest / 1000:g} um on the grid")


def rppd_body(rules, resistance_ohm):
    """Length in nm of the rppd body under SalBlock for a resistance, at the
    typical sheet and head resistances of the rule table."""
    width_um = rules.um("igg_rppd_width")
    heads = 2 * rules.electrical("rppd_head_resistance") / width_um
    squares = (resistance_ohm - heads) / rules.electrical("rppd_sheet_resistance")
    body = int(round(squares * width_um * 1000 / GRID)) * GRID
    if body < rules["rppd_body_length_min"]:
        raise ScarpadError(f"igg: {resistance_ohm:g} ohm needs an rppd body of {body / 1000:g} um, below the "
                           f"{rules.um('rppd_body_length_min'):g} um of Rppd.e")
    return body


@dataclass
class Parameters:
    pad_fingers: int
    core_fingers: int
    finger: int             # nm
    body: int               # rppd body length, nm


def igg_parameters(rules, pad_width, core_width, resistance):
    pad_nm = length_nm("pad width", pad_width, PAD_WIDTH_UM)
    core_nm = length_nm("core width", core_width, CORE_WIDTH_UM)
    if pad_nm < core_nm:
        raise ScarpadError(f"igg: pad width {pad_width:g} um is narrower than core width {core_width:g} um")
    if isinstance(resistance, bool) or not isinstance(resistance, numbers.Real) or not math.isfinite(resistance):
        raise ScarpadError(f"igg: resistance {resistance!r} is not a number")
    if not RESISTANCE_OHM[0] <= resistance <= RESISTANCE_OHM[1]:
        raise ScarpadError(f"igg: resistance {resistance:g} ohm is outside "
                           f"{RESISTANCE_OHM[0]:g} to {RESISTANCE_OHM[1]:g} ohm")
    finger = finger_width(rules, pad_nm, core_nm)
    return Parameters(pad_nm // finger, core_nm // finger, finger, rppd_body(rules, resistance))


# ----------------------------------------------------------------------------
# series rppd
# ----------------------------------------------------------------------------

@dataclass
class Series:
    pad_side: Rect          # via stack beside the PAD head, Metal1 to Metal3
    core_side: Rect         # via stack beside the CORE head
    outline: Rect


def draw_series_rppd(cell, dim, rules, x0, y0, body):
    """Straight rppd with its poly from (x0, y0) along x, one column of
    contacts in each head, and a via stack beside each head."""
    width = rules["igg_rppd_width"]
    head = rules["rppd_salblock_contact"] + dim.contact + dim.poly_enclosure
    pad = rules["igg_head_pad_width"]
    poly = cell.add("GatPoly.drawing", Rect(x0, y0, x0 + 2 * head + body, y0 + width))

    # marking layers
    salblock = rules["rppd_salblock_extension"]
    cell.add("SalBlock.drawing", Rect(x0 + head, y0 - salblock, x0 + head + body, y0 + width + salblock))
    cell.add("pSD.drawing", grown(poly, rules["rppd_psd_enclosure"]))
    cell.add("EXTBlock.drawing", grown(poly, rules["rppd_extblock_enclosure"]))

    # head contacts, Metal1 out to the via stacks
    offset = dim.poly_enclosure + dim.contact // 2
    rows = spread(y0 + dim.poly_enclosure, y0 + width - dim.poly_enclosure, dim.contact, dim.contact_pitch)
    stacks = []
    for x, outward in ((poly.x0 + offset, -1), (poly.x1 - offset, 1)):
        for y in rows:
            cell.add("Cont.drawing", centred(x, y, dim.contact, dim.contact))
        inner_edge = x - outward * (dim.contact // 2 + dim.m1_endcap)
        edge = poly.x0 if outward < 0 else poly.x1
        stack = Rect(min(edge, edge + outward * pad), y0, max(edge, edge + outward * pad), y0 + width)
        cell.add("Metal1.drawing", Rect(min(inner_edge, stack.x0), y0, max(inner_edge, stack.x1), y0 + width))
        via_stack(cell, dim, stack, "Metal3")
        cell.add("Metal3.drawing", stack)
        stacks.append(stack)
    margin = max(salblock, rules["rppd_psd_enclosure"], rules["rppd_extblock_enclosure"])
    return Series(stacks[0], stacks[1], Rect(stacks[0].x0, y0 - margin, stacks[1].x1, y0 + width + margin))


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------

def clamp(dim, rules, fingers, finger, drain_net, name):
    """A grounded-gate NMOS in its two rings: its gate bus joins the inner
    ptap1 ring, which is VSS."""
    part, anchors = output_device(dim, rules, "nmos", fingers, finger, dim.contact_gate,
                                  rules["gate_length_hv_nmos"], drain_net=drain_net, name=name)
    gate, inner = anchors["gate"], anchors["inner"]
    part.add("Metal1.drawing", Rect(gate.x0, gate.y0, gate.x1, inner.y1))
    return part, anchors


def draw_igg(rules, name="igg", pad_width=300.0, core_width=40.0, resistance=200.0):
    parameters = igg_parameters(rules, pad_width, core_width, resistance)
    dim = Dimensions(rules)
    edge = rules["block_edge_space"]
    gap = rules["block_part_space"]
    cell = CellLayout(name, 0, 0)

    # PAD clamp at the left, its outer ring on the VDD strap
    part, pad = clamp(dim, rules, parameters.pad_fingers, parameters.finger, "PAD", "pad_clamp")
    dx, dy = edge - pad["extent"].x0, edge - pad["outer"].y0
    cell.merge(part, dx, dy)
    pad = moved_anchors(pad, dx, dy)

    # rppd beside it, centred on the PAD bus
    low, high = pad["buses"]["PAD"]
    rppd_y0 = snap_down((low + high - rules["igg_rppd_width"]) // 2)
    rppd_x0 = pad["extent"].x1 + gap + rules["igg_head_pad_width"]
    series = draw_series_rppd(cell, dim, rules, rppd_x0, rppd_y0, parameters.body)

    # CORE clamp at the right, level with the PAD clamp
    part, core = clamp(dim, rules, parameters.core_fingers, parameters.finger, "CORE", "core_clamp")
    dx, dy = series.outline.x1 + gap - core["extent"].x0, edge - core["outer"].y0
    cell.merge(part, dx, dy)
    core = moved_anchors(core, dx, dy)
    if core["buses"] != {"VSS": pad["buses"]["VSS"], "CORE": pad["buses"]["PAD"]}:
        raise ScarpadError("igg: the two clamps' buses are not level")

    # one VSS bus over both source halves, so that every pin shape lies over
    # the devices it feeds
    source_low, source_high = pad["buses"]["VSS"]
    vss_pad = Rect(pad["inner"].x0, source_low, pad["inner"].x1, source_high)
    vss_core = Rect(pad["inner"].x1 - dim.ring_width, source_low, core["inner"].x1, source_high)

    # PAD on Metal3, CORE on Metal2 from its head
    pad_bus = Rect(pad["activ"].x0, low, pad["activ"].x1, high)
    pad_link = Rect(pad["activ"].x1 - dim.via_pitch, series.pad_side.y0, series.pad_side.x1, series.pad_side.y1)
    core_bus = Rect(core["activ"].x0, low, core["activ"].x1, high)
    cell.add("Metal3.drawing", Rect(series.core_side.x0, series.core_side.y0, core["activ"].x0 + dim.via_pitch,
                                    series.core_side.y1))
    cell.add("Metal3.drawing", core_bus)
    cell.add_pin("PAD", "INOUT", pad_bus, layer="Metal3")
    cell.add_pin("PAD", "INOUT", pad_link, layer="Metal3")

    # outline on the row grid; the VDD strap under both outer rings and CORE
    # up to the top edge reach its edges
    outline = fit_outline(cell, rules)
    cell.move(outline.dx, outline.dy)
    width, height = outline.width, outline.height
    vss_pad, vss_core = vss_pad.moved(outline.dx, outline.dy), vss_core.moved(outline.dx, outline.dy)
    core_side = series.core_side.moved(outline.dx, outline.dy)
    vdd_strap = Rect(0, 0, width, pad["outer"].y0 + outline.dy + dim.ring_width)
    cell.add_pin("CORE", "OUTPUT", Rect(core_side.x0, core_side.y0, core_side.x1, height), layer="Metal2")
    finish_block(cell, (vdd_strap,), (vss_pad, vss_core), width, height)
    check_outline(cell, rules)
    return cell

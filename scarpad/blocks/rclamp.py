# ----------------------------------------------------------------------------
# rclamp.py    RC-triggered VDD to VSS rail clamp
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

from scarpad import ScarpadError
from scarpad.blocks.odrv import moved_anchors, output_device
from scarpad.blocks.outline import check_outline, fit_outline
from scarpad.blocks.primitives import (GRID, Dimensions, bounding, draw_fingers, finish_block, grown, join_straps,
                                       snap_down, spread, via_field)
from scarpad.geometry import CellLayout, Rect, centred
from scarpad.rules import on_grid

RESISTANCE_KOHM = (20, 200)
CAPACITANCE_PF = (2, 8)
FINGERS = (10, 64)
WIDTH_UM = (5.0, 40.0)

# the delivered cell: R (kOhm), C (pF), clamp fingers, clamp finger width (um)
DEFAULTS = {"resistance_kohm": 100, "capacitance_pf": 5, "fingers": 50, "width": 20.0}

# trigger inverter fingers: the PMOS must charge about 2 pF of clamp gate
# within about 1 ns of a 10 ns supply edge
INVERTER_FINGERS = {"nmos": 2, "pmos": 8}

MIM_COLUMNS = 2
MIM_ROWS = 2
MIM_UNITS = MIM_COLUMNS * MIM_ROWS
MOST_STRIPES = 99


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ScarpadError(f"rclamp: {name} {value!r} is not a number")
    return value


def rppd_squares(rules, resistance_kohm):
    """Squares of rppd for a resistance, at the typical sheet resistance."""
    return round(resistance_kohm * 1000 / rules.electrical("rppd_sheet_resistance"))


def mim_unit_length(rules, capacitance_pf):
    """Length in nm of each MIM unit, to the nearest grid point."""
    area_um2 = capacitance_pf * 1000 / rules.electrical("mim_capacitance") / MIM_UNITS
    return round(area_um2 / rules.um("mim_unit_width") * 1000 / GRID) * GRID


def rclamp_parameters(rules, resistance_kohm, capacitance_pf, fingers, width):
    """Checked parameters: rppd squares, MIM unit length (nm), clamp fingers
    and clamp finger width (nm)."""
    resistance_kohm = number("resistance", resistance_kohm)
    if not RESISTANCE_KOHM[0] <= resistance_kohm <= RESISTANCE_KOHM[1]:
        raise ScarpadError(f"rclamp: resistance {resistance_kohm:g} kOhm is outside "
                           f"{RESISTANCE_KOHM[0]} to {RESISTANCE_KOHM[1]} kOhm")
    capacitance_pf = number("capacitance", capacitance_pf)
    if not CAPACITANCE_PF[0] <= capacitance_pf <= CAPACITANCE_PF[1]:
        raise ScarpadError(f"rclamp: capacitance {capacitance_pf:g} pF is outside "
                           f"{CAPACITANCE_PF[0]} to {CAPACITANCE_PF[1]} pF")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral):
        raise ScarpadError(f"rclamp: fingers {fingers!r} is not a whole number")
    if not FINGERS[0] <= fingers <= FINGERS[1]:
        raise ScarpadError(f"rclamp: fingers {fingers} is outside {FINGERS[0]} to {FINGERS[1]}")
    width = number("width", width)
    if not on_grid(width):
        raise ScarpadError(f"rclamp: width {width} um is off the {GRID} nm grid")
    width_nm = int(round(width * 1000))
    if not WIDTH_UM[0] * 1000 <= width_nm <= WIDTH_UM[1] * 1000:
        raise ScarpadError(f"rclamp: width {width} um is outside {WIDTH_UM[0]:g} to {WIDTH_UM[1]:g} um")
    return rppd_squares(rules, resistance_kohm), mim_unit_length(rules, capacitance_pf), int(fingers), width_nm


# ----------------------------------------------------------------------------
# via stacks
# ----------------------------------------------------------------------------

def stack_to_metal4(cell, dim, rules, x, y):
    """One via from Metal1 up to Metal4 at a point, on square pads; the
    Metal1 and Metal4 under and over it are drawn by the caller."""
    pad = rules["via_stack_pad"]
    for via, size, metal in (("Via1", dim.via1, "Metal2"), ("Via2", dim.via2, "Metal3"),
                             ("Via3", rules["via3_size"], None)):
        cell.add(f"{via}.drawing", centred(x, y, size, size))
        if metal:
            cell.add(f"{metal}.drawing", centred(x, y, pad, pad))


# ----------------------------------------------------------------------------
# trigger inverter
# ----------------------------------------------------------------------------

@dataclass
class Inverter:
    gate_lines: list        # Metal2 over the GATE diffusions
    trigger: tuple          # point of the TRIG via stack, on the PMOS gate bus
    vss_rail: Rect
    vdd_rail: Rect
    outline: Rect


def alternating(outer, inner, fingers):
    return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


def draw_inverter(cell, dim, rules, x0, y0):
    """Inverter from TRIG to GATE with its VSS bar centred at y0 and its
    Activ from x0: NMOS above the bar, PMOS above it in NWell, VDD bar on top."""
    length = rules["gate_length_hv_nmos"]
    finger = rules["rclamp_inverter_width"]
    bar_half = rules["bar_half_height"]
    rail_half = rules["rail_width"] // 2
    psd_gate = rules["psd_gate_enclosure"]

    # devices, their gate buses facing each other across the NWell edge
    nets = {kind: alternating("VSS" if kind == "nmos" else "VDD", "GATE", count)
            for kind, count in INVERTER_FINGERS.items()}
    nmos = draw_fingers(cell, dim, x0, y0 + rules["nmos_bottom"], nets["nmos"], finger, length,
                        [dim.contact_gate] * len(nets["nmos"]), bus="top")
    nwell_y0 = nmos.activ.y1 + rules["nwell_space_nmos"]
    pmos = draw_fingers(cell, dim, x0, nwell_y0 + rules["nwell_enclosure_pmos"], nets["pmos"], finger, length,
                        [dim.contact_gate] * len(nets["pmos"]), bus="bottom")
    cell.add("Metal1.drawing", Rect(nmos.gate_bus.x0, nmos.gate_bus.y0, nmos.gate_bus.x1, pmos.gate_bus.y1))
    right = max(nmos.activ.x1, pmos.activ.x1)
    ntap_y = pmos.activ.y1 + psd_gate + rules["psd_space_ntap"] + bar_half

    # tie bars and rails
    cell.add("Activ.drawing", Rect(x0, y0 - bar_half, right, y0 + bar_half))
    cell.add("pSD.drawing", Rect(x0 - dim.psd_tap, y0 - bar_half - dim.psd_tap,
                                 right + dim.psd_tap, y0 + bar_half + dim.psd_tap))
    cell.add("Activ.drawing", Rect(x0, ntap_y - bar_half, right, ntap_y + bar_half))
    for y in (y0, ntap_y):
        for x in spread(x0 + dim.activ_enclosure, right - dim.activ_enclosure, dim.contact, dim.via_pitch):
            cell.add("Cont.drawing", centred(x, y, dim.contact, dim.contact))
    vss_rail = cell.add("Metal1.drawing", Rect(x0, y0 - rail_half, right, y0 + rail_half))
    vdd_rail = cell.add("Metal1.drawing", Rect(x0, ntap_y - rail_half, right, ntap_y + rail_half))

    # PMOS implant and well
    cell.add("pSD.drawing", Rect(x0 - psd_gate, pmos.activ.y0 - psd_gate,
                                 right + psd_gate, ntap_y - bar_half - rules["psd_space_ntap"]))
    nwell = cell.add("NWell.drawing", Rect(x0 - dim.nwell_ntap, nwell_y0,
                                           right + dim.nwell_ntap, ntap_y + bar_half + dim.nwell_ntap))

    # supplies to their rails, GATE diffusions up to Metal2
    gate_lines = []
    for device, rail in ((nmos, vss_rail), (pmos, vdd_rail)):
        for strip, net in device.strips:
            if net == "GATE":
                metal2 = cell.add("Metal2.drawing", grown(strip, 0, -dim.via_endcap))
                via_field(cell, "Via1.drawing", grown(metal2, 0, -dim.via_endcap), dim.via1, dim.via_pitch)
                gate_lines.append(metal2)
            else:
                cell.add("Metal1.drawing", Rect(strip.x0, min(strip.y0, rail.y0), strip.x1, max(strip.y1, rail.y1)))

    # TRIG stack over a VDD diffusion, between the GATE lines
    x, net = pmos.diffusions[len(pmos.diffusions) // 2]
    if net != "VDD":
        raise ScarpadError("rclamp: the middle PMOS diffusion is not a VDD diffusion")
    trigger = (x, snap_down((pmos.gate_bus.y0 + pmos.gate_bus.y1) // 2))
    stack_to_metal4(cell, dim, rules, *trigger)
    return Inverter(gate_lines, trigger, vss_rail, vdd_rail, bounding([nwell, vss_rail, nmos.core, pmos.core]))


# ----------------------------------------------------------------------------
# folded rppd
# ----------------------------------------------------------------------------

@dataclass
class Folds:
    stripes: int
    stripe: int             # straight length of each stripe, nm
    low: int                # first stripe beyond the lower bends, to the SalBlock edge
    high: int               # last stripe beyond the upper bends


def rppd_head(rules):
    """Poly beyond the SalBlock edge: space, contact and enclosure."""
    return rules["rppd_salblock_contact"] + rules["contact_size"] + rules["contact_poly_enclosure"]


def rppd_folds(rules, squares, span):
    """The fewest odd stripes of a folded rppd whose poly fits in span.

    The length is counted as Magic counts it for LVS: the body
    under SalBlock along the stripes, each bend at its outer length 2 w + s.
    The grid remainder goes into the two end stripes beyond the bends.
    """
    width = rules["rppd_width"]
    bend = 2 * width + rules["rppd_stripe_space"]
    end = width + rules["rppd_salblock_extension"]
    total = squares * width
    for stripes in range(3, MOST_STRIPES + 1, 2):
        straight = total - 2 * end - (stripes - 1) * bend
        stripe = snap_down(straight // stripes)
        if stripe < width:
            break
        rest = straight - stripes * stripe
        if 2 * rppd_head(rules) + 2 * end + stripe + rest <= span:
            return Folds(stripes, stripe, end + snap_down(rest // 2), end + rest - snap_down(rest // 2))
    raise ScarpadError(f"rclamp: {squares} squares of rppd do not fold into {span / 1000:g} um")


@dataclass
class Resistor:
    trigger: tuple          # contact of the TRIG head, lower left
    supply: tuple           # contact of the VDD head, upper right
    outline: Rect
    folds: Folds


def draw_rppd(cell, dim, rules, x0, y0, squares, span):
    """Folded rppd with its poly from (x0, y0), at most span high."""
    folds = rppd_folds(rules, squares, span)
    width = rules["rppd_width"]
    pitch = width + rules["rppd_stripe_space"]
    head = rppd_head(rules)
    body_y0 = y0 + head + folds.low
    body_y1 = body_y0 + folds.stripe
    last = folds.stripes - 1
    top = body_y1 + folds.high + head

    # stripes and bends
    for index in range(folds.stripes):
        x = x0 + index * pitch
        cell.add("GatPoly.drawing", Rect(x, y0 if index == 0 else body_y0, x + width,
                                         top if index == last else body_y1))
        if index < last:
            y = body_y1 if index % 2 == 0 else body_y0 - width
            cell.add("GatPoly.drawing", Rect(x, y, x + pitch + width, y + width))

    # marking layers
    x1 = x0 + last * pitch + width
    salblock = rules["rppd_salblock_extension"]
    cell.add("SalBlock.drawing", Rect(x0 - salblock, body_y0 - folds.low, x1 + salblock, body_y1 + folds.high))
    cell.add("pSD.drawing", grown(Rect(x0, y0, x1, top), rules["rppd_psd_enclosure"]))
    cell.add("EXTBlock.drawing", grown(Rect(x0, y0, x1, top), rules["rppd_extblock_enclosure"]))

    # head contacts
    offset = dim.poly_enclosure + dim.contact // 2
    middle = snap_down(width // 2)
    trigger = (x0 + middle, y0 + offset)
    supply = (x0 + last * pitch + middle, top - offset)
    for x, y in (trigger, supply):
        cell.add("Cont.drawing", centred(x, y, dim.contact, dim.contact))
    margin = max(salblock, rules["rppd_psd_enclosure"], rules["rppd_extblock_enclosure"])
    return Resistor(trigger, supply, grown(Rect(x0, y0, x1, top), margin), folds)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

@dataclass
class Capacitor:
    plates: dict            # (column, row): Metal5 plate
    mims: dict              # (column, row): MIM, which the TopMetal1 plate covers exactly
    row_gap: tuple          # y range between the Metal5 plates of the two rows
    outline: Rect


def draw_mim(cell, rules, x0, y0, unit_length):
    """MIM units in columns and rows, Metal5 plates to VSS from (x0, y0),
    TopMetal1 plates joined across the column gap."""
    enclosure = rules["mim_metal5_enclosure"]
    unit_width = rules["mim_unit_width"]
    plate_width, plate_length = unit_width + 2 * enclosure, unit_length + 2 * enclosure
    via = rules["mim_via_size"]
    via_pitch = via + rules["mim_via_space"]
    via_enclosure = rules["mim_via_enclosure"]
    plates, mims = {}, {}
    for column in range(MIM_COLUMNS):
        for row in range(MIM_ROWS):
            x = x0 + column * (plate_width + rules["mim_plate_space"])
            y = y0 + row * (plate_length + rules["mim_row_space"])
            plate = cell.add("Metal5.drawing", Rect(x, y, x + plate_width, y + plate_length))
            mim = cell.add("MIM.drawing", grown(plate, -enclosure))
            cell.add("TopMetal1.drawing", mim)
            inside = grown(mim, -via_enclosure)
            for vx in spread(inside.x0, inside.x1, via, via_pitch):
                for vy in spread(inside.y0, inside.y1, via, via_pitch):
                    cell.add("Vmim.drawing", centred(vx, vy, via, via))
            plates[column, row], mims[column, row] = plate, mim

    # plates joined across the column gap in the middle of each row, Metal5
    # and TopMetal1; the row gap is filled once the trigger island is placed
    link = rules["plate_link_width"]
    top_link = rules["topmetal1_link_width"]
    for row in range(MIM_ROWS):
        for column in range(MIM_COLUMNS - 1):
            left, right = plates[column, row], plates[column + 1, row]
            middle = snap_down((left.y0 + left.y1) // 2)
            cell.add("Metal5.drawing", Rect(left.x1, middle - link // 2, right.x0, middle + link // 2))
            left, right = mims[column, row], mims[column + 1, row]
            cell.add("TopMetal1.drawing", Rect(left.x1, middle - top_link // 2, right.x0, middle + top_link // 2))
    return Capacitor(plates, mims, (plates[0, 0].y1, plates[0, 1].y0), bounding(list(plates.values())))


def draw_trigger_island(cell, dim, rules, capacitor, x):
    """Metal5 island in the row gap, under a TopMetal1 link between the
    rows of the column that holds x, and the rest of the row gap filled
    with Metal5 that joins the VSS plates of the two rows; returns the
    island's centre."""
    space = rules["mim_island_space"]
    link = rules["plate_link_width"]
    top_link = rules["topmetal1_link_width"]
    gap_y0, gap_y1 = capacitor.row_gap
    size = gap_y1 - gap_y0 - 2 * space

    # the TopMetal1 link stays on its MIMs, the island clear of the Metal5
    # links at the outer ends of the row gap
    for column in range(MIM_COLUMNS):
        plate, mim = capacitor.plates[column, 0], capacitor.mims[column, 0]
        least = max(mim.x0 + top_link // 2, plate.x0 + link + space + size // 2)
        most = min(mim.x1 - top_link // 2, plate.x1 - link - space - size // 2)
        if x <= most or column == MIM_COLUMNS - 1:
            break
    x = min(max(x, least), most)
    y = snap_down((gap_y0 + gap_y1) // 2)
    island = cell.add("Metal5.drawing", centred(x, y, size, size))
    via = rules["mim_via_size"]
    cell.add("TopVia1.drawing", centred(x, y, via, via))
    via_field(cell, "Via4.drawing", grown(island, -dim.via_endcap), rules["via4_size"], dim.via_pitch)
    lower, upper = capacitor.mims[column, 0], capacitor.mims[column, 1]
    cell.add("TopMetal1.drawing", Rect(x - top_link // 2, lower.y1, x + top_link // 2, upper.y0))

    # row gap filled beside the island, so that the VSS plates of the two
    # rows carry the supply between the top strap and the source bus
    for fill_column in range(MIM_COLUMNS):
        plate = capacitor.plates[fill_column, 0]
        pieces = [(plate.x0, plate.x1)]
        if fill_column == column:
            pieces = [(plate.x0, island.x0 - space), (island.x1 + space, plate.x1)]
        for x0, x1 in pieces:
            if x1 - x0 >= link:
                cell.add("Metal5.drawing", Rect(x0, gap_y0, x1, gap_y1))
    return x, y


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------

def plate_ties(cell, dim, rules, plates, bus):
    """Via4 fields from a VSS Metal4 bus up to every Metal5 plate over it;
    the number of plates tied."""
    tied = 0
    for plate in plates:
        x0, x1 = max(plate.x0, bus.x0), min(plate.x1, bus.x1)
        y0, y1 = max(plate.y0, bus.y0), min(plate.y1, bus.y1)
        inner = Rect(x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None
        if inner is None or min(x1 - x0, y1 - y0) < rules["via4_size"] + 2 * dim.via_endcap:
            continue
        via_field(cell, "Via4.drawing", grown(inner, -dim.via_endcap), rules["via4_size"], rules["supply_via_pitch"])
        tied += 1
    return tied


def slices(lo, hi, widest, gap):
    """Equal pieces of the span lo to hi, none wider than widest, with gaps
    between them; none where the span is too short for a via with its end
    caps."""
    if hi - lo <= 0:
        return []
    count = -(-(hi - lo + gap) // (widest + gap))
    width = snap_down((hi - lo - (count - 1) * gap) // count)
    pieces = [(lo + k * (width + gap), lo + k * (width + gap) + width) for k in range(count)]
    pieces[-1] = (pieces[-1][0], hi)
    return pieces


def metal4_over(cell, dim, rules, bus):
    """Metal4 over a Metal3 bus, joined to it by a Via3 field."""
    cell.add("Metal4.drawing", bus)
    via_field(cell, "Via3.drawing", grown(bus, -dim.via_endcap), rules["via3_size"], rules["supply_via_pitch"])


def draw_rclamp(rules, name="rclamp", resistance_kohm=100, capacitance_pf=5, fingers=50, width=20.0):
    squares, unit_length, fingers, width_nm = rclamp_parameters(rules, resistance_kohm, capacitance_pf,
                                                                fingers, width)
    dim = Dimensions(rules)
    edge = rules["block_edge_space"]
    gap = rules["block_part_space"]
    strap = rules["supply_strap_width"]
    pad = rules["via_stack_pad"]
    wire = rules["trigger_wire_width"]
    cell = CellLayout(name, 0, 0)

    # clamp NMOS at the bottom, its drain half next to the bottom edge
    part, clamp = output_device(dim, rules, "nmos", fingers, width_nm, dim.contact_gate,
                                rules["gate_length_hv_nmos"], drain_net="VDD", drain_half="low")
    dx, dy = edge - clamp["extent"].x0, edge - clamp["outer"].y0
    cell.merge(part, dx, dy)
    clamp = moved_anchors(clamp, dx, dy)

    # inverter over the left end of the clamp, GATE lines down to its gate bus
    rail_y = clamp["extent"].y1 + gap + rules["ptap_psd_half_height"]
    inverter = draw_inverter(cell, dim, rules, clamp["gate"].x0, rail_y)
    for line in inverter.gate_lines:
        cell.add("Metal2.drawing", Rect(line.x0, clamp["gate"].y0, line.x1, line.y1))

    # rppd beside the inverter, between its rails
    contact_offset = dim.poly_enclosure + dim.contact // 2
    rppd_y0 = inverter.vss_rail.y1 + dim.wide_space + pad // 2 - contact_offset
    rppd_x0 = inverter.outline.x1 + gap + rules["rppd_salblock_extension"]
    rppd = draw_rppd(cell, dim, rules, rppd_x0, rppd_y0, squares, inverter.vdd_rail.y0 - rppd_y0)
    cell.add("Metal1.drawing", centred(*rppd.trigger, pad, pad))
    stack_to_metal4(cell, dim, rules, *rppd.trigger)
    x, y = rppd.supply
    cell.add("Metal1.drawing", Rect(x - pad // 2, y - pad // 2, x + pad - pad // 2, inverter.vdd_rail.y1))

    # supply straps at the right
    parts_right = max(clamp["extent"].x1, rppd.outline.x1)
    vdd_x = parts_right + gap
    vss_x = vdd_x + strap + dim.wide_space

    # capacitor over everything
    capacitor = draw_mim(cell, rules, edge, edge, unit_length)
    right = max(vss_x + strap, capacitor.outline.x1) + edge
    devices_top = inverter.outline.y1 + gap + dim.ring_width + edge
    top = max(devices_top, capacitor.outline.y1 + edge)

    # TRIG in Metal4: inverter to rppd head, and to the island between the rows
    ax, ay = inverter.trigger
    bx, by = rppd.trigger
    island_x, island_y = draw_trigger_island(cell, dim, rules, capacitor, bx)
    half = wire // 2
    trigger_wires = [Rect(ax - half, ay - half, bx + half, ay + half),
                     Rect(bx - half, min(by, island_y) - half, bx + half, max(ay, island_y) + half)]
    if island_x != bx:
        trigger_wires.append(Rect(min(bx, island_x) - half, island_y - half, max(bx, island_x) + half,
                                  island_y + half))
    for trigger_wire in trigger_wires:
        cell.add("Metal4.drawing", trigger_wire)

    # outline on the row grid, holding the bottom and top buses where they
    # would lie without it; the buses and straps then reach its edges
    drain, source = clamp["buses"]["VDD"], clamp["buses"]["VSS"]
    widest = rules["metal_slit_free_width"]
    keep_out = grown(bounding(trigger_wires), dim.wide_space)
    outline = fit_outline(cell, rules, holds=(Rect(0, 0, right, drain[1]),
                                              Rect(0, max(keep_out.y1, top - widest), right, top)))
    dx, dy = outline.dx, outline.dy
    cell.move(dx, dy)
    right, top = outline.width, outline.height
    drain, source = (drain[0] + dy, drain[1] + dy), (source[0] + dy, source[1] + dy)
    keep_out = keep_out.moved(dx, dy)
    vdd_x, vss_x = vdd_x + dx, vss_x + dx
    vss_rail, vdd_rail = inverter.vss_rail.moved(dx, dy), inverter.vdd_rail.moved(dx, dy)
    plates = [plate.moved(dx, dy) for plate in capacitor.plates.values()]

    # Supply buses in Metal3 under Metal4, none of them narrow: VDD over the
    # drain half down to the bottom edge, and VSS over the source half, up
    # the block in columns clear of the trigger wiring, and along the top
    # edge.  Every piece of either pin can feed the clamp.
    vdd_bus = Rect(0, 0, right, drain[1])
    vss_bus = Rect(0, source[0], right, source[1])
    top_bus = Rect(0, max(keep_out.y1, top - widest), right, top)
    columns = [Rect(x0, vss_bus.y1, x1, top_bus.y0)
               for lo, hi in ((0, keep_out.x0), (keep_out.x1, right))
               for x0, x1 in slices(lo, hi, widest, dim.wide_space) if top_bus.y0 > vss_bus.y1]
    vss_buses = [vss_bus, *columns, top_bus]
    for bus in [vdd_bus, *vss_buses]:
        metal4_over(cell, dim, rules, bus)

    # VSS plates tied to the VSS Metal4 wherever it lies under them
    if not sum(plate_ties(cell, dim, rules, plates, bus) for bus in vss_buses):
        raise ScarpadError("rclamp: no Metal5 plate covers a VSS bus for its tie")

    # Metal2 straps at the right, for the inverter rails
    vdd_strap = cell.add("Metal2.drawing", Rect(vdd_x, vdd_bus.y0 + dim.via_endcap, vdd_x + strap, vdd_rail.y1))
    vss_strap = cell.add("Metal2.drawing", Rect(vss_x, vss_bus.y0, vss_x + strap, top_bus.y1 - dim.via_endcap))
    join_straps(cell, dim, ((vdd_strap, vdd_bus), (vss_strap, vss_bus), (vss_strap, top_bus)),
                ((vss_rail, vss_strap), (vdd_rail, vdd_strap)))

    finish_block(cell, (vdd_bus,), vss_buses, right, top)
    check_outline(cell, rules)
    return cell

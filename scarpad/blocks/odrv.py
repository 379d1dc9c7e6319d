# ----------------------------------------------------------------------------
# odrv.py    three-state output driver slice in double guard rings
# ----------------------------------------------------------------------------

import math
import numbers

from scarpad import ScarpadError
from scarpad.blocks.outline import check_outline, fit_outline
from scarpad.blocks.predriver import draw_predriver
from scarpad.blocks.primitives import (GRID, Dimensions, draw_fingers, draw_ring, finish_block, grown, join_straps,
                                       ring_sides, snap_down, strap_ring_side, via_field)
from scarpad.geometry import CellLayout, GuardedDevice, GuardRing, Rect
from scarpad.rules import on_grid

FINGERS = (2, 32)
WIDTH_UM = (2.0, 20.0)

# the three delivered variants: fingers, W (um), d (um, None at the rule minimum)
VARIANTS = {
    "odrv_dmin": (8, 10.0, None),
    "odrv_d1u":  (8, 10.0, 1.0),
    "odrv_d5u":  (8, 10.0, 5.0),
}


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def on_grid_nm(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ScarpadError(f"odrv: {name} {value!r} is not a number")
    if not on_grid(value):
        raise ScarpadError(f"odrv: {name} {value} um is off the {GRID} nm grid")
    return int(round(value * 1000))


def odrv_parameters(rules, fingers, width, drain_space=None):
    """Checked fingers, W and d, the lengths in nanometres."""
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral):
        raise ScarpadError(f"odrv: fingers {fingers!r} is not a whole number")
    if not FINGERS[0] <= fingers <= FINGERS[1]:
        raise ScarpadError(f"odrv: fingers {fingers} is outside {FINGERS[0]} to {FINGERS[1]}")
    width_nm = on_grid_nm("width", width)
    if not WIDTH_UM[0] * 1000 <= width_nm <= WIDTH_UM[1] * 1000:
        raise ScarpadError(f"odrv: width {width} um is outside {WIDTH_UM[0]:g} to {WIDTH_UM[1]:g} um")
    least, most = rules["contact_gate_space"], rules["odrv_drain_space_max"]
    if drain_space is None:
        drain_nm = least
    else:
        drain_nm = on_grid_nm("drain space", drain_space)
        if not least <= drain_nm <= most:
            raise ScarpadError(f"odrv: drain space {drain_space} um is outside "
                               f"{least / 1000:g} to {most / 1000:g} um")
    return int(fingers), width_nm, drain_nm


def pmos_finger_width(width_nm):
    """1.55 times the NMOS finger, to the nearest grid point."""
    return (width_nm * 155 + 250) // 500 * GRID


# ----------------------------------------------------------------------------
# output devices
# ----------------------------------------------------------------------------

def output_device(dim, rules, kind, fingers, width, drain, length, drain_net="PAD", name=None, drain_half=None):
    """An output device in its two rings, drawn about its own origin, and
    named for the ring description (by default its kind).  The drain bus
    takes the half of the fingers at the gate bus unless drain_half names
    the other ("low" or "high")."""
    part = CellLayout(kind, 0, 0)
    source = "VSS" if kind == "nmos" else "VDD"
    nets = [source if k % 2 == 0 else drain_net for k in range(fingers + 1)]
    spaces = [dim.contact_gate if net == source else drain for net in nets]
    bus_side = "top" if kind == "nmos" else "bottom"
    device = draw_fingers(part, dim, 0, 0, nets, width, length, spaces, bus=bus_side)

    # rings: ptap then ntap around the NMOS, ntap then ptap around the PMOS
    inner_tap, outer_tap = ("ptap", "ntap") if kind == "nmos" else ("ntap", "ptap")
    inner = draw_ring(part, dim, grown(device.core, dim.ring_device_space), inner_tap)
    outer_hole = grown(inner, dim.nwell_ptap + dim.nwell_ntap)
    outer = draw_ring(part, dim, outer_hole, outer_tap)
    if kind == "nmos":
        for side in ring_sides(grown(outer_hole, -dim.nwell_ntap), dim.ring_width + 2 * dim.nwell_ntap):
            part.add("NWell.drawing", side)
        extent = grown(outer, dim.nwell_ntap)
    else:
        part.add("NWell.drawing", grown(inner, dim.nwell_ntap))
        part.add("pSD.drawing", grown(device.core, rules["psd_gate_enclosure"]))
        extent = grown(outer, dim.psd_tap)
    inner_rail, outer_rail = (source, "VDD") if kind == "nmos" else (source, "VSS")
    part.guarded.append(GuardedDevice(name or kind, kind, device.activ,
                                      (GuardRing("inner", f"{inner_tap}1", inner_rail),
                                       GuardRing("outer", f"{outer_tap}1", outer_rail))))

    # drain bus on the half at the gate bus, source bus on the other
    activ = device.activ
    middle = snap_down((activ.y0 + activ.y1) // 2)
    low = (activ.y0, middle - dim.wide_space // 2)
    high = (middle + dim.wide_space - dim.wide_space // 2, activ.y1)
    drain_half = drain_half or ("high" if bus_side == "top" else "low")
    if drain_half not in ("low", "high"):
        raise ScarpadError(f"output device: drain half {drain_half!r} is neither low nor high")
    buses = {source: low, drain_net: high} if drain_half == "high" else {drain_net: low, source: high}

    # diffusion strips up to Metal2, and to Metal3 under their bus
    for strip, net in device.strips:
        metal2 = part.add("Metal2.drawing", grown(strip, 0, -dim.via_endcap))
        via_field(part, "Via1.drawing", grown(metal2, 0, -dim.via_endcap), dim.via1, dim.via_pitch)
        bus_low, bus_high = buses[net]
        area = Rect(metal2.x0, max(metal2.y0, bus_low) + dim.via_endcap,
                    metal2.x1, min(metal2.y1, bus_high) - dim.via_endcap)
        via_field(part, "Via2.drawing", area, dim.via2, dim.via_pitch)

    # gate bus in Metal2 over the Metal1 bus
    gate_metal2 = part.add("Metal2.drawing", device.gate_bus)
    via_field(part, "Via1.drawing", grown(device.gate_bus, -dim.via_endcap), dim.via1, dim.via_pitch)

    # inner ring to the source bus at both sides, outer ring to the strap
    for side in ("left", "right"):
        strap_ring_side(part, dim, inner, side, buses[source])
    strap_ring_side(part, dim, outer, "bottom" if kind == "nmos" else "top", (outer.x0, outer.x1))
    return part, {"activ": activ, "gate": gate_metal2, "inner": inner, "outer": outer,
                  "extent": extent, "buses": buses}


def moved_anchors(anchors, dx, dy):
    moved = {}
    for key, value in anchors.items():
        if isinstance(value, Rect):
            moved[key] = value.moved(dx, dy)
        elif key == "buses":
            moved[key] = {net: (lo + dy, hi + dy) for net, (lo, hi) in value.items()}
    return moved


# ----------------------------------------------------------------------------
# block
# ----------------------------------------------------------------------------

def raise_pad_to_topmetal2(cell, dim, rules, link):
    """PAD on TopMetal2 over the whole Metal3 link, through Metal4, Metal5
    and TopMetal1, so that a bond pad can land on it.  The label stays on
    Metal3."""
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        cell.add(f"{metal}.drawing", link)
    inner = grown(link, -dim.via_endcap)
    via_field(cell, "Via3.drawing", inner, rules["via3_size"], dim.via_pitch)
    via_field(cell, "Via4.drawing", inner, rules["via4_size"], dim.via_pitch)
    via_field(cell, "TopVia1.drawing", grown(link, -rules["topvia1_enclosure"]), rules["topvia1_size"],
              rules["topvia1_pitch"])
    via_field(cell, "TopVia2.drawing", grown(link, -rules["topvia2_enclosure"]), rules["topvia2_size"],
              rules["topvia2_pitch"])
    cell.add_pin_layer("PAD", link, "TopMetal2")


def draw_odrv(rules, name, fingers, width, drain_space=None):
    fingers, width, drain = odrv_parameters(rules, fingers, width, drain_space)
    dim = Dimensions(rules)
    gap = rules["block_part_space"]
    strap = rules["supply_strap_width"]
    link = rules["gate_link_width"]
    tap_space = rules["nwell_space_ptap"]
    cell = CellLayout(name, 0, 0)

    # output NMOS at the bottom
    length = rules["odrv_gate_length"]
    nmos_part, nmos = output_device(dim, rules, "nmos", fingers, width, drain, length)
    dx, dy = -nmos["extent"].x0, -nmos["outer"].y0
    cell.merge(nmos_part, dx, dy)
    nmos = moved_anchors(nmos, dx, dy)

    # pre-driver above it, its ptap1 bar NW.f1 clear of the NMOS NWell
    rail_y = nmos["extent"].y1 + tap_space + rules["bar_half_height"]
    pre = draw_predriver(cell, dim, rules, nmos["extent"].x0 + dim.nwell_ntap, rail_y)

    # output PMOS above the pre-driver, its outer ptap1 ring NW.f1 clear of
    # the pre-driver's NWell
    pmos_part, pmos = output_device(dim, rules, "pmos", 2 * fingers, pmos_finger_width(width), drain, length)
    dx = nmos["extent"].x0 - pmos["extent"].x0
    dy = pre.outline.y1 + tap_space - dim.psd_tap - pmos["extent"].y0
    cell.merge(pmos_part, dx, dy)
    pmos = moved_anchors(pmos, dx, dy)

    # gate links from the pre-driver tracks to the output gate buses
    link_x = pre.outline.x1 + gap + link // 2
    for net, device, toward in (("NG", nmos, "down"), ("PG", pmos, "up")):
        track = pre.tracks[net]
        gate = device["gate"]
        cell.add("Metal2.drawing", Rect(track.x0, track.y0, link_x + link // 2, track.y1))
        if toward == "down":
            cell.add("Metal2.drawing", Rect(link_x - link // 2, gate.y0, link_x + link // 2, track.y1))
        else:
            cell.add("Metal2.drawing", Rect(link_x - link // 2, track.y0, link_x + link // 2, gate.y1))
        cell.add("Metal2.drawing", Rect(min(gate.x0, link_x - link // 2), gate.y0,
                                        max(gate.x1, link_x + link // 2), gate.y1))

    # supply straps at the right, joined to the pre-driver rails; they reach
    # the edge straps once the outline is known
    parts_right = max(nmos["extent"].x1, pmos["extent"].x1, link_x + link // 2)
    vdd_x = parts_right + gap
    vss_x = vdd_x + strap + dim.wide_space
    vdd_strap = cell.add("Metal2.drawing", Rect(vdd_x, nmos["outer"].y0, vdd_x + strap, pmos["buses"]["VDD"][1]))
    vss_strap = cell.add("Metal2.drawing", Rect(vss_x, nmos["buses"]["VSS"][0], vss_x + strap, pmos["outer"].y1))
    join_straps(cell, dim, (), ((pre.vss_rail, vss_strap), (pre.vdd_rail, vdd_strap)))

    # PAD: the two drain buses and a link over the pre-driver
    pad_low, pad_high = nmos["buses"]["PAD"], pmos["buses"]["PAD"]
    pad_nmos = Rect(nmos["activ"].x0, pad_low[0], nmos["activ"].x1, pad_low[1])
    pad_pmos = Rect(pmos["activ"].x0, pad_high[0], pmos["activ"].x1, pad_high[1])
    link_x0 = max(pad_nmos.x0, pad_pmos.x0)
    link_x1 = min(pad_nmos.x1, pad_pmos.x1, link_x0 + rules["metal_slit_free_width"] * 2 // 3)
    pad_link = Rect(link_x0, pad_nmos.y0, link_x1, pad_pmos.y1)

    # outline on the row grid
    outline = fit_outline(cell, rules)
    dx, dy = outline.dx, outline.dy
    cell.move(dx, dy)
    nmos, pmos = moved_anchors(nmos, dx, dy), moved_anchors(pmos, dx, dy)
    tracks = {net: track.moved(dx, dy) for net, track in pre.tracks.items()}
    vdd_strap, vss_strap = vdd_strap.moved(dx, dy), vss_strap.moved(dx, dy)
    pad_nmos, pad_link, pad_pmos = (rect.moved(dx, dy) for rect in (pad_nmos, pad_link, pad_pmos))
    right, top = outline.width, outline.height

    # edge straps and supply buses, joined to the straps
    bottom_strap = Rect(0, 0, right, nmos["outer"].y0 + dim.ring_width)
    top_strap = Rect(0, pmos["outer"].y1 - dim.ring_width, right, top)
    nmos_vss = Rect(nmos["inner"].x0, nmos["buses"]["VSS"][0], right, nmos["buses"]["VSS"][1])
    pmos_vdd = Rect(pmos["inner"].x0, pmos["buses"]["VDD"][0], right, pmos["buses"]["VDD"][1])
    vdd_strap = cell.add("Metal2.drawing", Rect(vdd_strap.x0, bottom_strap.y0 + dim.via_endcap,
                                                vdd_strap.x1, vdd_strap.y1))
    vss_strap = cell.add("Metal2.drawing", Rect(vss_strap.x0, vss_strap.y0,
                                                vss_strap.x1, top_strap.y1 - dim.via_endcap))
    join_straps(cell, dim, ((vdd_strap, bottom_strap), (vdd_strap, pmos_vdd), (vss_strap, nmos_vss),
                            (vss_strap, top_strap)), ())

    # pins
    for net in ("A", "OE"):
        track = tracks[net]
        cell.add_pin(net, "INPUT", Rect(0, track.y0, track.x1, track.y1), layer="Metal2")
    for rect in (pad_nmos, pad_link, pad_pmos):
        cell.add_pin("PAD", "OUTPUT TRISTATE", rect, layer="Metal3")
    raise_pad_to_topmetal2(cell, dim, rules, pad_link)
    finish_block(cell, (bottom_strap, pmos_vdd), (nmos_vss, top_strap), right, top)
    check_outline(cell, rules)
    return cell


def draw_variants(rules):
    return {name: draw_odrv(rules, name, *parameters) for name, parameters in VARIANTS.items()}

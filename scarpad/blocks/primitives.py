# ----------------------------------------------------------------------------
# primitives.py    finger devices, guard rings and via stacks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from scarpad import ScarpadError
from scarpad.geometry import Rect, centred
from scarpad.rules import GRID_NM as GRID


def snap_down(value):
    return (value // GRID) * GRID


def grown(rect, by, by_y=None):
    by_y = by if by_y is None else by_y
    return Rect(rect.x0 - by, rect.y0 - by_y, rect.x1 + by, rect.y1 + by_y)


def bounding(rects):
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def spread(lo, hi, size, pitch):
    """Centres of the most squares of a size that fit from lo to hi at a
    pitch, centred in the span and on the grid."""
    count = (hi - lo - size) // pitch + 1
    if count < 1:
        raise ScarpadError(f"no room for a {size / 1000} um square in {(hi - lo) / 1000} um")
    slack = hi - lo - size - (count - 1) * pitch
    first = lo + size // 2 + snap_down(slack // 2)
    return [first + k * pitch for k in range(count)]


class Dimensions:
    """Dimensions that every block primitive uses, in nanometres."""

    def __init__(self, rules):
        r = rules
        self.rules = rules
        self.contact = r["contact_size"]
        self.contact_space = r["contact_space"]
        self.contact_pitch = self.contact + self.contact_space
        self.activ_enclosure = r["contact_activ_enclosure"]
        self.poly_enclosure = r["contact_poly_enclosure"]
        self.contact_gate = r["contact_gate_space"]
        self.endcap = r["gate_endcap"]
        self.m1_endcap = r["metal1_contact_endcap"]
        self.m1_space = r["metal1_space"]
        self.via1 = r["via1_size"]
        self.via2 = r["via2_size"]
        self.via_pitch = r["via_pitch"]
        self.via_endcap = r["via_endcap"]
        self.m2_width = r["metal2_width"]
        self.m2_pitch = r["metal2_pitch"]
        self.wide_space = r["metal_wide_space"]
        self.ring_width = r["ring_tap_width"]
        self.ring_pitch = r["ring_contact_pitch"]
        self.ring_device_space = r["ring_device_space"]
        self.psd_tap = r["ptap_psd_half_height"] - r["bar_half_height"]
        self.psd_space_ntap = r["psd_space_ntap"]
        self.nwell_ntap = r["nwell_enclosure_ntap"]
        self.nwell_ptap = r["nwell_space_ptap"]
        self.tgo = r["tgo_extension_activ"]

        # poly bus under a row of gate contacts
        self.poly_bus = self.contact + 2 * self.poly_enclosure
        self.strap = self.via1 + 2 * self.via_endcap


# ----------------------------------------------------------------------------
# vias
# ----------------------------------------------------------------------------

def via_field(cell, layer, area, size, pitch):
    """Vias of a size on a pitch, as many as fit inside area."""
    xs = spread(area.x0, area.x1, size, pitch)
    ys = spread(area.y0, area.y1, size, pitch)
    for x in xs:
        for y in ys:
            cell.add(layer, centred(x, y, size, size))
    return len(xs) * len(ys)


def via_stack(cell, dim, area, top="Metal3"):
    """Metal1 up to Metal2 or Metal3 over area, which both metals cover."""
    inner = grown(area, -dim.via_endcap)
    cell.add("Metal2.drawing", area)
    via_field(cell, "Via1.drawing", inner, dim.via1, dim.via_pitch)
    if top == "Metal3":
        via_field(cell, "Via2.drawing", inner, dim.via2, dim.via_pitch)


# ----------------------------------------------------------------------------
# multi-finger transistor
# ----------------------------------------------------------------------------

@dataclass
class Fingers:
    """A row of fingers with shared diffusions, gate bus on one side."""
    activ: Rect
    gates: list
    diffusions: list = field(default_factory=list)   # (centre x, net)
    strips: list = field(default_factory=list)       # (Metal1 strip, net)
    gate_bus: Rect = None                            # Metal1 over the poly bus
    core: Rect = None                                # Activ and all its poly


def draw_fingers(cell, dim, x0, y0, nets, width, length, spaces, bus="top"):
    """Fingers of one device type from x0, Activ from y0 up by width.

    nets: one net per diffusion, left to right, fingers + 1 of them.
    spaces: contact to gate space on each side of each diffusion.
    bus: "top" or "bottom", the side of the poly bus that joins the gates.
    """
    half = dim.contact // 2
    centres = []
    x = x0
    for index, net in enumerate(nets):
        left = dim.activ_enclosure if index == 0 else spaces[index]
        right = dim.activ_enclosure if index == len(nets) - 1 else spaces[index]
        centres.append(x + left + half)
        x += left + dim.contact + right
        if index < len(nets) - 1:
            x += length
    activ = cell.add("Activ.drawing", Rect(x0, y0, x, y0 + width))

    # gates between diffusions
    gates = []
    for index in range(len(nets) - 1):
        gate_x0 = centres[index] + half + spaces[index]
        gates.append(Rect(gate_x0, y0 - dim.endcap, gate_x0 + length, y0 + width + dim.endcap))
    if bus == "top":
        poly_bus = Rect(gates[0].x0, y0 + width + dim.endcap, gates[-1].x1,
                        y0 + width + dim.endcap + dim.poly_bus)
    else:
        poly_bus = Rect(gates[0].x0, y0 - dim.endcap - dim.poly_bus, gates[-1].x1, y0 - dim.endcap)
    for gate in gates:
        cell.add("GatPoly.drawing", gate)
    cell.add("GatPoly.drawing", poly_bus)

    # gate contacts over the bus, one above each finger
    bus_y = (poly_bus.y0 + poly_bus.y1) // 2
    for gate in gates:
        cell.add("Cont.drawing", centred((gate.x0 + gate.x1) // 2, bus_y, dim.contact, dim.contact))
    gate_bus = cell.add("Metal1.drawing", Rect(poly_bus.x0, poly_bus.y0, poly_bus.x1, poly_bus.y1))

    # diffusion contacts and their Metal1 strips
    rows = spread(y0 + dim.activ_enclosure, y0 + width - dim.activ_enclosure, dim.contact, dim.contact_pitch)
    strip_y0 = rows[0] - half - dim.m1_endcap
    strip_y1 = rows[-1] + half + dim.m1_endcap
    device = Fingers(activ, gates, gate_bus=gate_bus, core=bounding([activ, poly_bus] + gates))
    for x, net in zip(centres, nets):
        for y in rows:
            cell.add("Cont.drawing", centred(x, y, dim.contact, dim.contact))
        strip = cell.add("Metal1.drawing", Rect(x - dim.strap // 2, strip_y0, x + dim.strap - dim.strap // 2, strip_y1))
        device.diffusions.append((x, net))
        device.strips.append((strip, net))
    return device


# ----------------------------------------------------------------------------
# guard rings
# ----------------------------------------------------------------------------

def ring_sides(inner, width):
    """Four rectangles of a ring whose hole is inner."""
    return [Rect(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0),
            Rect(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width),
            Rect(inner.x0 - width, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, inner.x1 + width, inner.y1)]


def loop_positions(length, pitch):
    """Steps along one side of a ring, from corner to corner, none longer
    than pitch after snapping to the grid, none shorter than the contact
    pitch."""
    count = math.ceil(length / (pitch - GRID))
    return [GRID * round(k * length / count / GRID) for k in range(count + 1)]


def check_steps(positions, least, name):
    steps = [b - a for a, b in zip(positions, positions[1:])]
    if min(steps) < least:
        raise ScarpadError(f"{name}: ring side too short for its contacts")


def draw_ring(cell, dim, inner, tap):
    """A closed tap ring around inner, contacted along its whole loop and
    covered in Metal1.  Returns the ring's outer edge."""
    width = dim.ring_width
    sides = ring_sides(inner, width)
    for side in sides:
        cell.add("Activ.drawing", side)
        cell.add("Metal1.drawing", side)
    if tap == "ptap":
        for side in ring_sides(grown(inner, -dim.psd_tap), width + 2 * dim.psd_tap):
            cell.add("pSD.drawing", side)

    # contacts on the centre line, one on each corner
    half_width = width // 2
    left, right = inner.x0 - half_width, inner.x1 + half_width
    bottom, top = inner.y0 - half_width, inner.y1 + half_width
    if (right - left) % GRID or (top - bottom) % GRID:
        raise ScarpadError("ring centre line is off the grid")
    centres = set()
    along_x = loop_positions(right - left, dim.ring_pitch)
    along_y = loop_positions(top - bottom, dim.ring_pitch)
    check_steps(along_x, dim.contact_pitch, cell.name)
    check_steps(along_y, dim.contact_pitch, cell.name)
    for step in along_x:
        centres.add((left + step, bottom))
        centres.add((left + step, top))
    for step in along_y:
        centres.add((left, bottom + step))
        centres.add((right, bottom + step))
    for x, y in sorted(centres):
        cell.add("Cont.drawing", centred(x, y, dim.contact, dim.contact))
    return grown(inner, width)


def strap_ring_side(cell, dim, ring_outer, side, span, top="Metal3"):
    """Via stack from a ring's Metal1 up to the strap over one of its sides,
    over the range span (x for bottom and top, y for left and right)."""
    width = dim.ring_width
    lo, hi = span
    if side == "bottom":
        area = Rect(lo, ring_outer.y0, hi, ring_outer.y0 + width)
    elif side == "top":
        area = Rect(lo, ring_outer.y1 - width, hi, ring_outer.y1)
    elif side == "left":
        area = Rect(ring_outer.x0, lo, ring_outer.x0 + width, hi)
    else:
        area = Rect(ring_outer.x1 - width, lo, ring_outer.x1, hi)
    via_stack(cell, dim, area, top)
    return area


def finish_block(cell, vdd_straps, vss_straps, width, height):
    """Supply pins on Metal3, the outline, and ThickGateOx over the whole
    block."""
    for rect in vdd_straps:
        cell.add_pin("VDD", "INOUT", rect, use="POWER", layer="Metal3")
    for rect in vss_straps:
        cell.add_pin("VSS", "INOUT", rect, use="GROUND", layer="Metal3")
    cell.width, cell.height = width, height
    cell.add("ThickGateOx.drawing", Rect(0, 0, width, height))
    return cell


def join_straps(cell, dim, buses, rails):
    """Via2 fields where each (Metal2 strap, Metal3 bus) pair overlaps, and
    each (Metal1 rail, Metal2 strap) pair run out to the strap and joined by
    a Via1 field."""
    for metal2, metal3 in buses:
        overlap = Rect(metal2.x0, max(metal2.y0, metal3.y0), metal2.x1, min(metal2.y1, metal3.y1))
        via_field(cell, "Via2.drawing", grown(overlap, -dim.via_endcap), dim.via2, dim.via_pitch)
    for rail, metal2 in rails:
        cell.add("Metal1.drawing", Rect(rail.x0, rail.y0, metal2.x1, rail.y1))
        overlap = Rect(metal2.x0, rail.y0, metal2.x1, rail.y1)
        via_field(cell, "Via1.drawing", grown(overlap, -dim.via_endcap), dim.via1, dim.via_pitch)

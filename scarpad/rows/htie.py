# ----------------------------------------------------------------------------
# htie.py    tie cell, HI = 1 and LO = 0
# ----------------------------------------------------------------------------

from scarpad.geometry import Rect, centred
from scarpad.template import RowTemplate

SITES = 4

# Metal2 columns of the pins, in sites
HIGH_COLUMN = 1
LOW_COLUMN = 3


def draw_htie(rules):
    t = RowTemplate(rules)
    cell = t.new_cell("htie", SITES)
    t.bars(cell)
    width = cell.width
    half = t.contact // 2
    pitch = rules["gate_pitch"]
    edge = rules["activ_edge_space"]
    end_column = edge + t.activ_enclosure + half

    # The NMOS (gate HI, drain LO) sits left and the PMOS (gate LO, drain HI)
    # right, one half pitch apart, so that each drain lies straight above or
    # below the other device's gate and the two nets never cross.
    nmos_gate = t.site // 2 + pitch // 2
    pmos_gate = nmos_gate + pitch // 2
    nmos_source, low_drain = end_column, nmos_gate + pitch // 2
    high_drain, pmos_source = pmos_gate - pitch // 2, width - end_column
    reach = half + t.activ_enclosure
    cell.add("Activ.drawing", Rect(nmos_source - reach, t.nmos_bottom, low_drain + reach, t.nmos_top))
    cell.add("Activ.drawing", Rect(high_drain - reach, t.pmos_bottom, pmos_source + reach, t.pmos_top))

    # split gates, each contacted in the channel between the devices
    length = rules["gate_length_hv_nmos"]
    endcap = rules["gate_endcap"]
    poly_reach = half + t.poly_enclosure
    high_contact_y = t.nmos_top + rules["poly_contact_space_activ"] + half
    low_contact_y = high_contact_y + 2 * poly_reach + rules["poly_space"]
    cell.add("GatPoly.drawing", Rect(nmos_gate - length // 2, t.nmos_bottom - endcap,
                                     nmos_gate + length - length // 2, high_contact_y + poly_reach))
    cell.add("GatPoly.drawing", Rect(pmos_gate - length // 2, low_contact_y - poly_reach,
                                     pmos_gate + length - length // 2, t.pmos_top + endcap))
    cell.add("Cont.drawing", centred(nmos_gate, high_contact_y, t.contact, t.contact))
    cell.add("Cont.drawing", centred(pmos_gate, low_contact_y, t.contact, t.contact))

    # source and drain contacts
    nmos_rows = t.contact_column(t.nmos_bottom, t.nmos_top)
    pmos_rows = t.contact_column(t.pmos_bottom, t.pmos_top)
    for x in (nmos_source, low_drain):
        for y in nmos_rows:
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))
    for x in (high_drain, pmos_source):
        for y in pmos_rows:
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))

    # source straps to the rails
    nmos_strap_top = nmos_rows[-1] + half + t.metal_endcap
    pmos_strap_bottom = pmos_rows[0] - half - t.metal_endcap
    cell.add_wire(Rect(nmos_source - half, 0, nmos_source + half, nmos_strap_top))
    cell.add_wire(Rect(pmos_source - half, pmos_strap_bottom, pmos_source + half, t.height))

    pin_half = rules["pin_width"] // 2
    pin_bottom = nmos_strap_top + t.metal_space
    pin_top = pmos_strap_bottom - t.metal_space

    # HI: PMOS drain down to the NMOS gate contact, and a pad on its left
    high_x = HIGH_COLUMN * t.site
    high_top = pmos_rows[-1] + half + t.metal_endcap
    cell.add_wire(Rect(high_drain - half, pin_bottom, high_drain + half, high_top))
    cell.add_wire(Rect(high_x + pin_half, pin_bottom, high_drain + half, pin_top))
    cell.add_pin("HI", "OUTPUT", Rect(high_x - pin_half, pin_bottom, high_x + pin_half, pin_top))

    # LO: NMOS drain up to the PMOS gate contact, and a pad on its right
    low_x = LOW_COLUMN * t.site
    low_bottom = nmos_rows[0] - half - t.metal_endcap
    cell.add_wire(Rect(low_drain - half, low_bottom, low_drain + half, low_contact_y + half + t.metal_endcap))
    cell.add_wire(Rect(low_drain - half, pin_bottom, low_x - pin_half, pin_top))
    cell.add_pin("LO", "OUTPUT", Rect(low_x - pin_half, pin_bottom, low_x + pin_half, pin_top))
    return cell

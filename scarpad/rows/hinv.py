# ----------------------------------------------------------------------------
# hinv.py    two-finger 3.3 V inverter
# ----------------------------------------------------------------------------

from scarpad.geometry import Rect, centred
from scarpad.template import RowTemplate

SITES = 5


def draw_hinv_x2(rules):
    t = RowTemplate(rules)
    cell = t.new_cell("hinv_x2", SITES)
    t.bars(cell)
    width = cell.width
    middle = width // 2

    # diffusion
    edge = rules["activ_edge_space"]
    cell.add("Activ.drawing", Rect(edge, t.nmos_bottom, width - edge, t.nmos_top))
    cell.add("Activ.drawing", Rect(edge, t.pmos_bottom, width - edge, t.pmos_top))

    # gates, one straight line across both devices
    length = rules["gate_length_hv_nmos"]
    endcap = rules["gate_endcap"]
    gate_centres = [middle - rules["gate_pitch"] // 2, middle + rules["gate_pitch"] // 2]
    for x in gate_centres:
        cell.add("GatPoly.drawing", Rect(x - length // 2, t.nmos_bottom - endcap,
                                         x + length - length // 2, t.pmos_top + endcap))

    # source and drain contacts
    source_left = edge + t.activ_enclosure + t.contact // 2
    columns = {"source_left": source_left, "drain": middle, "source_right": width - source_left}
    nmos_rows = t.contact_column(t.nmos_bottom, t.nmos_top)
    pmos_rows = t.contact_column(t.pmos_bottom, t.pmos_top)
    for x in columns.values():
        for y in nmos_rows + pmos_rows:
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))

    # source straps to the rails
    half = t.contact // 2
    nmos_strap_top = nmos_rows[-1] + half + t.metal_endcap
    pmos_strap_bottom = pmos_rows[0] - half - t.metal_endcap
    for x in (columns["source_left"], columns["source_right"]):
        cell.add_wire(Rect(x - half, 0, x + half, nmos_strap_top))
        cell.add_wire(Rect(x - half, pmos_strap_bottom, x + half, t.height))

    # input: poly contact under a pad on the first Metal2 column
    pin_half = rules["pin_width"] // 2
    pin_bottom = nmos_strap_top + t.metal_space
    pin_top = pmos_strap_bottom - t.metal_space
    input_x = t.site
    contact_y = t.nmos_top + rules["poly_contact_space_activ"] + half
    poly_pad = Rect(input_x - half - t.poly_enclosure, contact_y - half - t.poly_enclosure,
                    input_x + half + t.poly_enclosure, contact_y + half + t.poly_enclosure)
    cell.add("GatPoly.drawing", poly_pad)
    cell.add("GatPoly.drawing", Rect(poly_pad.x0, poly_pad.y0,
                                     gate_centres[-1] + length - length // 2, poly_pad.y1))
    cell.add("Cont.drawing", centred(input_x, contact_y, t.contact, t.contact))
    cell.add_pin("A", "INPUT", Rect(input_x - pin_half, pin_bottom, input_x + pin_half, pin_top))

    # output: drain strap with a pad on the next Metal2 column
    drain = columns["drain"]
    output_x = 3 * t.site
    drain_bottom = nmos_rows[0] - half - t.metal_endcap
    drain_top = pmos_rows[-1] + half + t.metal_endcap
    cell.add_wire(Rect(drain - half, drain_bottom, drain + half, drain_top))
    cell.add_wire(Rect(drain - half, pin_bottom, output_x - pin_half, pin_top))
    cell.add_pin("Y", "OUTPUT", Rect(output_x - pin_half, pin_bottom, output_x + pin_half, pin_top))
    return cell

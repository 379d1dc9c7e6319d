# ----------------------------------------------------------------------------
# hbuf.py    two-stage 3.3 V buffer, four-finger output
# ----------------------------------------------------------------------------

from scarpad.geometry import Rect, centred
from scarpad.template import RowTemplate

FIRST_STAGE = 2
SECOND_STAGE = 4
GATES = FIRST_STAGE + SECOND_STAGE
SITES = 2 * GATES + 1

# Metal2 columns of the pins, in sites
INPUT_COLUMN = 1
OUTPUT_COLUMN = 8


def draw_hbuf_x4(rules):
    t = RowTemplate(rules)
    cell = t.new_cell("hbuf_x4", SITES)
    t.bars(cell)
    width = cell.width
    half = t.contact // 2
    pitch = rules["gate_pitch"]

    # diffusion, shared by both stages
    edge = rules["activ_edge_space"]
    cell.add("Activ.drawing", Rect(edge, t.nmos_bottom, width - edge, t.nmos_top))
    cell.add("Activ.drawing", Rect(edge, t.pmos_bottom, width - edge, t.pmos_top))

    # gates, one straight line across both devices
    length = rules["gate_length_hv_nmos"]
    endcap = rules["gate_endcap"]
    gate_centres = [t.site // 2 + pitch // 2 + k * pitch for k in range(GATES)]
    for x in gate_centres:
        cell.add("GatPoly.drawing", Rect(x - length // 2, t.nmos_bottom - endcap,
                                         x + length - length // 2, t.pmos_top + endcap))

    # diffusion columns: sources at even positions, drains at odd ones
    end_column = edge + t.activ_enclosure + half
    columns = [end_column] + [t.site // 2 + k * pitch for k in range(1, GATES)] + [width - end_column]
    sources = columns[0::2]
    inner_drains = columns[1:FIRST_STAGE:2]
    output_drains = columns[FIRST_STAGE + 1::2]
    nmos_rows = t.contact_column(t.nmos_bottom, t.nmos_top)
    pmos_rows = t.contact_column(t.pmos_bottom, t.pmos_top)
    for x in columns:
        for y in nmos_rows + pmos_rows:
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))

    # source straps to the rails
    nmos_strap_top = nmos_rows[-1] + half + t.metal_endcap
    pmos_strap_bottom = pmos_rows[0] - half - t.metal_endcap
    for x in sources:
        cell.add_wire(Rect(x - half, 0, x + half, nmos_strap_top))
        cell.add_wire(Rect(x - half, pmos_strap_bottom, x + half, t.height))

    # drain straps from the NMOS to the PMOS
    drain_bottom = nmos_rows[0] - half - t.metal_endcap
    drain_top = pmos_rows[-1] + half + t.metal_endcap
    for x in inner_drains + output_drains:
        cell.add_wire(Rect(x - half, drain_bottom, x + half, drain_top))

    # poly bars that join the gates of each stage, at one height
    pin_half = rules["pin_width"] // 2
    pin_bottom = nmos_strap_top + t.metal_space
    pin_top = pmos_strap_bottom - t.metal_space
    reach = half + t.poly_enclosure
    contact_y = t.nmos_top + rules["poly_contact_space_activ"] + half
    input_x = INPUT_COLUMN * t.site
    first_gates = gate_centres[:FIRST_STAGE]
    second_gates = gate_centres[FIRST_STAGE:]
    cell.add("GatPoly.drawing", Rect(input_x - reach, contact_y - reach,
                                     first_gates[-1] + length - length // 2, contact_y + reach))
    cell.add("GatPoly.drawing", Rect(second_gates[0] - length // 2, contact_y - reach,
                                     second_gates[-1] + length - length // 2, contact_y + reach))

    # input: poly contact under a pad on a Metal2 column
    cell.add("Cont.drawing", centred(input_x, contact_y, t.contact, t.contact))
    cell.add_pin("A", "INPUT", Rect(input_x - pin_half, pin_bottom, input_x + pin_half, pin_top))

    # inner node: first-stage drain to a poly contact on the first output gate
    inner_x = second_gates[0]
    cell.add("Cont.drawing", centred(inner_x, contact_y, t.contact, t.contact))
    cell.add_wire(Rect(inner_drains[0] - half, contact_y - half, inner_x + half + t.metal_endcap, contact_y + half))

    # output: both output drains joined through a pad on a Metal2 column
    output_x = OUTPUT_COLUMN * t.site
    cell.add_wire(Rect(output_drains[0] - half, pin_bottom, output_x - pin_half, pin_top))
    cell.add_wire(Rect(output_x + pin_half, pin_bottom, output_drains[-1] + half, pin_top))
    cell.add_pin("X", "OUTPUT", Rect(output_x - pin_half, pin_bottom, output_x + pin_half, pin_top))
    return cell

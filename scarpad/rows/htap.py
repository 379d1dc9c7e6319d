# ----------------------------------------------------------------------------
# htap.py    tap cell with extra substrate ties
# ----------------------------------------------------------------------------

from scarpad.geometry import Rect, centred
from scarpad.template import RowTemplate

SITES = 2


def draw_htap(rules):
    t = RowTemplate(rules)
    cell = t.new_cell("htap", SITES)
    t.bars(cell)

    # One column of substrate ties rises from the ptap1 bar to the top of the
    # NMOS band.  It keeps off the side edges, so that two taps side by side
    # leave no pSD notch and an abutted NMOS keeps its Activ and pSD spaces.
    x = cell.width // 2
    half = t.contact // 2
    pitch = rules["tap_contact_rows"]
    rows = []
    y = pitch
    while y + half + t.activ_enclosure <= t.nmos_top:
        rows.append(y)
        y += pitch
    column = Rect(x - half - t.activ_enclosure, -t.bar_half, x + half + t.activ_enclosure,
                  rows[-1] + half + t.activ_enclosure)
    cell.add("Activ.drawing", column)
    psd_enclosure = t.ptap_psd_half - t.bar_half
    cell.add("pSD.drawing", Rect(column.x0 - psd_enclosure, -t.ptap_psd_half,
                                 column.x1 + psd_enclosure, column.y1 + psd_enclosure))
    for y in rows:
        cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))
    cell.add_wire(Rect(x - half, 0, x + half, rows[-1] + half + t.metal_endcap))
    return cell

# ----------------------------------------------------------------------------
# hend.py    row end cap, outer side at x = 0
# ----------------------------------------------------------------------------

from scarpad.template import RowTemplate

SITES = 3


def draw_hend(rules):
    t = RowTemplate(rules)
    cell = t.new_cell("hend", SITES)

    # The bars stop short of the outer side, and only contacts that fall on
    # the site grid are kept: a row that runs on past a cut shares this bar,
    # and its contacts sit on the same grid.
    t.bars(cell, ptap_from=rules["hend_ptap_setback"], ntap_from=rules["hend_ntap_setback"])
    return cell

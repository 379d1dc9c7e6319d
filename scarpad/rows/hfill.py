# ----------------------------------------------------------------------------
# hfill.py    fill cells of one, two and four sites
# ----------------------------------------------------------------------------

from scarpad.template import RowTemplate

FILL_SITES = (1, 2, 4)


def draw_hfill(rules, sites):
    t = RowTemplate(rules)
    cell = t.new_cell(f"hfill_{sites}", sites)
    t.bars(cell)
    return cell


def fill_drawer(sites):
    return lambda rules: draw_hfill(rules, sites)

# ----------------------------------------------------------------------------
# test_row_cut.py    end caps facing a row that runs on past a cut
# ----------------------------------------------------------------------------

import pytest

from scarpad.arrays import place_rows
from scarpad.build import draw_all
from scarpad.checks.kit_drc import run_kit_drc
from scarpad.layers import Layers
from scarpad.rules import load_rules

# The middle row is cut at both ends, as where a block sits among the rows.
# Its end caps share the VSS rail with the row below and the VDD rail with
# the row above, both of which run on with hinv_x2.
FULL_ROW = ["hend", "hinv_x2", "hinv_x2", "hinv_x2", "hinv_x2", "hend:flip"]
CUT_ROW = ["hend", "hinv_x2", "hend:flip"]
ROWS = [(0, FULL_ROW), (6, CUT_ROW), (0, FULL_ROW)]


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_end_caps_beside_a_cut_pass_kit_drc(rules, tmp_path):
    layers = Layers()
    library = place_rows("row_cut", draw_all(rules), ROWS, layers, rules["site_width"], rules["cell_height"])
    gds = tmp_path / "row_cut.gds"
    library.write_gds(str(gds))
    violations = run_kit_drc(gds, "row_cut", tmp_path / "drc")
    assert violations == {}


def two_site_end_cap(rules):
    """The first draft's end cap: two sites, with its ntap1 contact as far
    in as Cnt.c allows and so off the site grid."""
    from scarpad.geometry import centred
    from scarpad.template import RowTemplate

    template = RowTemplate(rules)
    cell = template.new_cell("hend", 2)
    template.bars(cell, ptap_from=rules["hend_ptap_setback"], ntap_from=rules["hend_ntap_setback"])
    inner = cell.width - template.contact // 2 - template.activ_enclosure
    cell.add("Cont.drawing", centred(inner, template.height, template.contact, template.contact))
    return cell


def test_off_grid_end_cap_contact_is_caught(rules, tmp_path):
    layers = Layers()
    cells = draw_all(rules)
    cells["hend"] = two_site_end_cap(rules)
    rows = [(0, ["hend"] + FULL_ROW[1:]), (6, CUT_ROW), (0, ["hend"] + FULL_ROW[1:])]
    library = place_rows("row_cut", cells, rows, layers, rules["site_width"], rules["cell_height"])
    gds = tmp_path / "row_cut.gds"
    library.write_gds(str(gds))
    violations = run_kit_drc(gds, "row_cut", tmp_path / "drc")
    # two contacts merge into one oblong shape, which the deck judges as a bar
    assert any(rule.startswith(("Cnt.", "CntB.")) for rule in violations), violations

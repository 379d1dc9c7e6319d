# ----------------------------------------------------------------------------
# test_row_cut.py    end caps facing a row that runs on past a cut
# ----------------------------------------------------------------------------

import pytest

from scarpad.arrays import Placement, place_blocks_among_rows
from scarpad.build import draw_all, draw_blocks
from scarpad.checks.kit_drc import run_kit_drc
from scarpad.layers import Layers
from scarpad.rules import load_rules

# The middle row is cut at both ends, as where a block sits among the rows.
# Its end caps share the VSS rail with the row below and the VDD rail with
# the row above, both of which run on with hinv_x2.
FULL_ROW = ["hend", "hinv_x2", "hinv_x2", "hinv_x2", "hinv_x2", "hend:flip"]
CUT_ROW = ["hend", "hinv_x2", "hend:flip"]
ROWS = [(0, FULL_ROW), (6, CUT_ROW), (0, FULL_ROW)]

def placements(blocks, height):
    """Each block between full rows, upright and mirrored, so that each of
    its edges meets a row edge of either rail: a block of an odd number of
    rows both ways with its bottom on a VDD rail (row 1), one of an even
    number upright there and mirrored on a VSS rail (row 2)."""
    found = []
    for name in sorted(blocks):
        odd = blocks[name].height // height % 2
        found += [Placement(name, 1, False), Placement(name, 1 if odd else 2, True)]
    return found


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_cut_rows_and_blocks_pass_kit_drc(rules, tmp_path):
    # one arrangement and one run of each deck, to keep the decks' start-up
    # to once
    layers = Layers()
    blocks = draw_blocks(rules)
    library = place_blocks_among_rows("row_cut", draw_all(rules), blocks, placements(blocks, rules["cell_height"]),
                                      layers, rules["site_width"], rules["cell_height"], rows=ROWS)
    gds = tmp_path / "row_cut.gds"
    library.write_gds(str(gds))
    violations = run_kit_drc(gds, "row_cut", tmp_path / "drc")
    assert violations == {}, f"kit DRC on the cut rows and the blocks among them: {violations}"

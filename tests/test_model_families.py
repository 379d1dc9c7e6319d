# ----------------------------------------------------------------------------
# test_model_families.py    model sections of the device families named
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners, model_header
from scarpad.characterise.runner import deck_head


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_corners()}


# device families

def test_header_of_some_families_leaves_the_others_out(corners):
    header = model_header(corners["tt"], families=("mos_hv", "res"))
    assert "cornerMOShv.lib mos_tt" in header and "cornerRES.lib res_typ" in header
    for left_out in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"):
        assert left_out not in header
    assert ".param vdd=3.3" in header.splitlines()


def test_header_of_an_unknown_family_raises(corners):
    with pytest.raises(ScarpadError, match="no model family mos_thin"):
        model_header(corners["tt"], families=("mos_hv", "mos_thin"))


def test_cell_decks_leave_out_the_low_voltage_and_bipolar_sections(corners):
    head = "\n".join(deck_head("inv", corners["ss"], ".include inv.spice"))
    for section in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs"):
        assert section in head
    assert "cornerMOSlv.lib" not in head and "cornerHBT.lib" not in head

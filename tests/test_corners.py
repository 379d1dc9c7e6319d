# ----------------------------------------------------------------------------
# test_corners.py    locked corners and their ngspice model header
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import LIMITS, Corner, load_corners, model_header

TT = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 25
res     = "typ"
cap     = "typ"
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_corners(LIMITS)}


# real limits file

def test_real_limits_give_tt_and_ss(corners):
    assert list(corners) == ["tt", "ss"]
    assert (corners["tt"].vdd, corners["tt"].temp) == (3.3, 25)
    assert (corners["ss"].vdd, corners["ss"].temp) == (3.0, 125)


def test_liberty_names(corners):
    assert corners["tt"].liberty_name == "scarpad_hv_tt_3p30V_25C"
    assert corners["ss"].liberty_name == "scarpad_hv_ss_3p00V_125C"


def test_default_path_is_the_signoff_limits():
    assert [corner.name for corner in load_corners()] == ["tt", "ss"]


# refusals

@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp", "res", "cap"])
def test_corner_missing_a_key_raises(tmp_path, key):
    text = "\n".join(line for line in TT.splitlines() if not line.startswith(key + " "))
    with pytest.raises(ScarpadError, match=f"has no {key}"):
        load_corners(limits(tmp_path, text))


def test_garbled_limits_raise(tmp_path):
    with pytest.raises(ScarpadError, match="cannot parse"):
        load_corners(limits(tmp_path, TT + "\nvdd = = 3\n"))


def test_missing_limits_raise(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        load_corners(tmp_path / "limits.toml")


def test_limits_without_a_corner_raise(tmp_path):
    with pytest.raises(ScarpadError, match=r"no \[\[corner\]\]"):
        load_corners(limits(tmp_path, 'kind = "cells"\n'))


def test_single_corner_table_raises(tmp_path):
    with pytest.raises(ScarpadError):
        load_corners(limits(tmp_path, TT.replace("[[corner]]", "[corner]")))


def test_quoted_supply_raises(tmp_path):
    with pytest.raises(ScarpadError):
        load_corners(limits(tmp_path, TT.replace("3.3", '"3.3"')))


# model header

def test_header_of_tt(corners):
    header = model_header(corners["tt"])
    for section in ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                    "cornerCAP.lib cap_typ", "cornerDIO.lib dio_tt"):
        assert section in header
    assert ".param vdd=3.3" in header.splitlines()
    assert ".temp 25" in header.splitlines()


def test_header_of_ss(corners):
    header = model_header(corners["ss"])
    for section in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs"):
        assert section in header
    assert "mos_tt" not in header and "res_typ" not in header
    assert ".param vdd=3" in header.splitlines()
    assert ".temp 125" in header.splitlines()


def test_header_files_exist(corners):
    for line in model_header(corners["tt"]).splitlines():
        if line.startswith((".lib ", ".include ")):
            assert Path(line.split()[1]).is_file(), line


def test_header_of_an_unknown_kit_raises():
    corner = Corner("tt", "tt", 3.3, 25, "typ", "typ")
    with pytest.raises(ScarpadError, match="nokit"):
        model_header(corner, kit="nokit")

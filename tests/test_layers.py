# ----------------------------------------------------------------------------
# test_layers.py    layer numbers read from the kit .lyp
# ----------------------------------------------------------------------------

import re

import pytest

from scarpad import ScarpadError
from scarpad.layers import Layers, read_layer_map


def lyp_source(lyp, name):
    match = re.search(rf"<name>{re.escape(name)}</name>\s*<source>(\d+)/(\d+)", lyp.read_text())
    assert match, f"{name} not in {lyp}"
    return int(match.group(1)), int(match.group(2))


def refusal(call):
    with pytest.raises(ScarpadError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    return message


# ----------------------------------------------------------------------------
# kit layers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, numbers", [
    ("Activ.drawing",       (1, 0)),
    ("Metal1.pin",          (8, 2)),
    ("prBoundary.boundary", (189, 4)),
])
def test_kit_layer_numbers(kit_tech, name, numbers):
    assert lyp_source(kit_tech / "sg13g2.lyp", name) == numbers
    assert Layers()[name] == numbers


def test_missing_layer_refused():
    assert "Nolayer.drawing" in refusal(lambda: Layers()["Nolayer.drawing"])


def test_missing_layer_refused_with_text_path(kit_tech):
    layers = Layers(lyp=str(kit_tech / "sg13g2.lyp"))
    assert "Nolayer.drawing" in refusal(lambda: layers["Nolayer.drawing"])


# ----------------------------------------------------------------------------
# broken layer files
# ----------------------------------------------------------------------------

def test_garbled_lyp_refused(tmp_path):
    lyp = tmp_path / "garbled.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>\n")
    assert "garbled.lyp" in refusal(lambda: Layers(lyp=lyp))


def test_lyp_without_layers_refused(tmp_path):
    lyp = tmp_path / "empty.lyp"
    lyp.write_text("<?xml version='1.0' encoding='UTF-8'?>\n<layer-properties/>\n")
    message = refusal(lambda: read_layer_map(lyp))
    assert "empty.lyp" in message and "no layers" in message


def test_zero_byte_lyp_refused(tmp_path):
    lyp = tmp_path / "blank.lyp"
    lyp.write_text("")
    assert "blank.lyp" in refusal(lambda: Layers(lyp=lyp))


def test_missing_lyp_refused(tmp_path):
    assert "absent.lyp" in refusal(lambda: Layers(lyp=tmp_path / "absent.lyp"))


# ----------------------------------------------------------------------------
# kit lookup
# ----------------------------------------------------------------------------

def test_unknown_kit_refused():
    assert "nokit" in refusal(lambda: Layers("nokit"))


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in refusal(Layers)

# ----------------------------------------------------------------------------
# kit.py    paths into the process kit under PDK_ROOT
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from scarpad import ScarpadError

DEFAULT_KIT = "ihp-sg13g2"


def kit_root(kit=DEFAULT_KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ScarpadError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise ScarpadError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root


def klayout_tech(kit=DEFAULT_KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech"


def drc_rule_decks(kit=DEFAULT_KIT):
    decks = klayout_tech(kit) / "drc" / "rule_decks"
    if not decks.is_dir():
        raise ScarpadError(f"kit {kit} has no KLayout rule decks at {decks}")
    return decks


def layer_properties(kit=DEFAULT_KIT):
    lyp = klayout_tech(kit) / "sg13g2.lyp"
    if not lyp.is_file():
        raise ScarpadError(f"kit {kit} has no layer properties file at {lyp}")
    return lyp

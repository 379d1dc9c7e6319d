# ----------------------------------------------------------------------------
# layers.py    layer numbers by the kit's names, from its .lyp
# ----------------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from scarpad import ScarpadError
from scarpad.kit import DEFAULT_KIT, layer_properties

SOURCE = re.compile(r"^(\d+)/(\d+)")


def read_layer_map(lyp):
    try:
        root = ElementTree.parse(lyp).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise ScarpadError(f"layer properties {lyp}: cannot read ({error})") from None
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = SOURCE.match(source.strip())
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise ScarpadError(f"layer properties {lyp}: no layers found")
    return layers


class Layers:
    def __init__(self, kit=DEFAULT_KIT, lyp=None):
        self.lyp = Path(lyp) if lyp else layer_properties(kit)
        self.table = read_layer_map(self.lyp)

    def __getitem__(self, name):
        if name not in self.table:
            raise ScarpadError(f"layer {name} is not in {self.lyp.name}")
        return self.table[name]

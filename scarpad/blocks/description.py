# ----------------------------------------------------------------------------
# description.py    ring description written beside each block
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError

WRITER = "scarpad.blocks.description"
POSITIONS = ("inner", "outer")
DEVICE_KINDS = ("nmos", "pmos")

# the layers that make each tap, by the kit's layer names
TAP_LAYERS = {
    "ptap1": ("Activ.drawing", "pSD.drawing"),
    "ntap1": ("Activ.drawing", "NWell.drawing"),
}


def description_path(gds):
    """The description that belongs to a block's GDS: CELL.rings.json."""
    gds = Path(gds)
    return gds.with_name(f"{gds.stem}.rings.json")


# ----------------------------------------------------------------------------
# writing
# ----------------------------------------------------------------------------

def description(cell, contact_step):
    """The rings of every guarded device of a block, as a JSON text."""
    if not cell.guarded:
        raise ScarpadError(f"{cell.name}: no device in guard rings to describe")
    devices = []
    for device in cell.guarded:
        devices.append({
            "name": device.name,
            "kind": device.kind,
            "activ_um": list(device.activ.um),
            "rings": [{"position": ring.position, "tap": ring.tap, "layers": list(TAP_LAYERS[ring.tap]),
                       "rail": ring.rail} for ring in device.rings],
        })
    text = {"cell": cell.name, "written_by": WRITER, "contact_step_um": contact_step / 1000, "devices": devices}
    return json.dumps(text, indent=1) + "\n"


def write_description(cell, contact_step, path):
    Path(path).write_text(description(cell, contact_step))


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DescribedRing:
    name: str               # device_position
    tap: str                # ptap or ntap
    device: str             # nmos or pmos
    rail: str
    max_step: int           # nm
    box: tuple              # device Activ, nm


def field(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise ScarpadError(f"{where}: no {key}")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ScarpadError(f"{where}: {key} {value!r} is not a number")
    elif not isinstance(value, kind):
        raise ScarpadError(f"{where}: {key} {value!r} is not a {kind.__name__}")
    return value


def nanometres(value, where):
    return int(round(field({"value": value}, "value", float, where) * 1000))


def read_rings(device, layer_names, where):
    rings = field(device, "rings", list, where)
    name = device["name"]
    found = {}
    for ring in rings:
        position = field(ring, "position", str, where)
        if position not in POSITIONS:
            raise ScarpadError(f"{where}: device {name} has a ring at {position!r}, not one of {', '.join(POSITIONS)}")
        if position in found:
            raise ScarpadError(f"{where}: device {name} has two {position} rings")
        tap = field(ring, "tap", str, where)
        if tap not in TAP_LAYERS:
            raise ScarpadError(f"{where}: {name} {position} ring tap {tap!r} is not one of {', '.join(TAP_LAYERS)}")
        layers = field(ring, "layers", list, where)
        for layer in layers:
            if not isinstance(layer, str) or layer not in layer_names:
                raise ScarpadError(f"{where}: {name} {position} ring layer {layer!r} is not a layer of the kit")
        if tuple(sorted(layers)) != tuple(sorted(TAP_LAYERS[tap])):
            raise ScarpadError(f"{where}: {name} {position} ring lists {', '.join(layers)}, where a {tap} ring is "
                               f"{' and '.join(TAP_LAYERS[tap])}")
        rail = field(ring, "rail", str, where)
        if not rail:
            raise ScarpadError(f"{where}: {name} {position} ring has an empty rail")
        found[position] = (tap, rail)
    for position in POSITIONS:
        if position not in found:
            raise ScarpadError(f"{where}: device {name} has no {position} ring")
    return found


def read_description(path, cell, layer_names):
    """Rings of one block from its description; every fault in the file is
    refused with one line."""
    path = Path(path)
    where = f"ring description {path.name}"
    if not path.is_file():
        raise ScarpadError(f"{where} not found beside the layout")
    try:
        text = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ScarpadError(f"{where}: cannot read ({str(error).splitlines()[0]})") from None
    if field(text, "cell", str, where) != cell:
        raise ScarpadError(f"{where}: describes {text['cell']}, not {cell}")
    step = nanometres(field(text, "contact_step_um", float, where), where)
    if step <= 0:
        raise ScarpadError(f"{where}: contact step {step / 1000:g} um is not positive")
    devices = field(text, "devices", list, where)
    if not devices:
        raise ScarpadError(f"{where}: no devices")

    rings, names = [], set()
    for device in devices:
        name = field(device, "name", str, where)
        if not name or name in names:
            raise ScarpadError(f"{where}: device name {name!r} is empty or repeated")
        names.add(name)
        kind = field(device, "kind", str, where)
        if kind not in DEVICE_KINDS:
            raise ScarpadError(f"{where}: device {name} kind {kind!r} is not one of {', '.join(DEVICE_KINDS)}")
        box = field(device, "activ_um", list, where)
        if len(box) != 4:
            raise ScarpadError(f"{where}: device {name} activ_um has {len(box)} values, not 4")
        box = tuple(nanometres(value, f"{where}: device {name} activ_um") for value in box)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ScarpadError(f"{where}: device {name} activ_um is an empty box")
        for position, (tap, rail) in read_rings(device, layer_names, where).items():
            rings.append(DescribedRing(f"{name}_{position}", tap[:4], kind, rail, step, box))
    return rings

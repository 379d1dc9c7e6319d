# ----------------------------------------------------------------------------
# corners.py    locked corners and the ngspice model header
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.kit import kit_root

LIMITS = Path(__file__).resolve().parent.parent.parent / "signoff" / "scarpad.limits.toml"
KEYS = ("name", "process", "vdd", "temp", "res", "cap")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def liberty_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"scarpad_hv_{self.name}_{volts}V_{self.temp:g}C"


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"corner limits {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ScarpadError(f"{path.name}: cannot parse ({error})") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ScarpadError(f"{path.name}: corners must be [[corner]] tables")
    corners = []
    for entry in entries:
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise ScarpadError(f"{path.name}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        for key in KEYS:
            number = key in ("vdd", "temp")
            value = entry[key]
            if number and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise ScarpadError(f"{path.name}: corner {entry['name']}: {key} {value!r} is not a number")
            if not number and not isinstance(value, str):
                raise ScarpadError(f"{path.name}: corner {entry.get('name', '?')}: {key} {value!r} is not a name")
        corners.append(Corner(*(entry[key] for key in KEYS)))
    if not corners:
        raise ScarpadError(f"{path.name}: no [[corner]]")
    return corners


# device families of the kit's corner libraries
FAMILIES = ("mos_lv", "mos_hv", "res", "cap", "hbt", "dio")


def model_header(corner, kit="ihp-sg13g2", families=FAMILIES):
    """Model sections for a corner, as signoff selects them, of the
    device families named."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise ScarpadError(f"kit {kit} has no ngspice models at {models}")
    unknown = [family for family in families if family not in FAMILIES]
    if unknown:
        raise ScarpadError(f"no model family {', '.join(unknown)} (known: {', '.join(FAMILIES)})")
    sections = {
        "mos_lv": ("cornerMOSlv.lib", f"mos_{corner.process}"),
        "mos_hv": ("cornerMOShv.lib", f"mos_{corner.process}"),
        "res":    ("cornerRES.lib", f"res_{corner.res}"),
        "cap":    ("cornerCAP.lib", f"cap_{corner.cap}"),
        "hbt":    ("cornerHBT.lib", "hbt_typ"),
        "dio":    ("cornerDIO.lib", f"dio_{corner.process}"),
    }
    lines = [f".lib {models / sections[family][0]} {sections[family][1]}" for family in FAMILIES
             if family in families]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              ".option seed=1",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)

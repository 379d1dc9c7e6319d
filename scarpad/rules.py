# ----------------------------------------------------------------------------
# rules.py    rule table loader, checked against the kit's decks
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import yaml

from scarpad import ScarpadError
from scarpad.kit import DEFAULT_KIT, drc_rule_decks

RULE_TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.yaml"
GRID_NM = 5

OUTPUT_CALL = re.compile(r"""\.?output\(\s*(['"])([^'"]+)\1""")
INTERPOLATION = re.compile(r"#\{[^}]*\}")


def deck_rule_patterns(kit=DEFAULT_KIT):
    """Rule names that the kit's decks report, as regular expressions.

    A name built by Ruby interpolation (M#{met_no}.a) becomes a pattern
    in which the interpolated part is one word (M2.a, Pad.fR_TM1).
    """
    patterns = set()
    for deck in sorted(drc_rule_decks(kit).rglob("*.drc")):
        for match in OUTPUT_CALL.finditer(deck.read_text(errors="replace")):
            name = match.group(2)
            pieces = INTERPOLATION.split(name)
            patterns.add("[A-Za-z0-9]+".join(re.escape(piece) for piece in pieces))
    if not patterns:
        raise ScarpadError(f"kit {kit}: no rule names found in its decks")
    return re.compile("|".join(f"(?:{pattern})" for pattern in sorted(patterns)))


def to_nm(value):
    return int(round(value * 1000))


class Rules:
    def __init__(self, entries, electrical, path):
        self.entries = entries
        self.electrical_entries = electrical
        self.path = path

    def __getitem__(self, name):
        """A length in integer nanometres."""
        if name not in self.entries:
            raise ScarpadError(f"{self.path.name}: no entry {name}")
        return to_nm(self.entries[name]["value"])

    def um(self, name):
        return self[name] / 1000

    def electrical(self, name):
        if name not in self.electrical_entries:
            raise ScarpadError(f"{self.path.name}: no electrical entry {name}")
        return float(self.electrical_entries[name]["value"])

    def unchecked(self):
        return [name for name, entry in self.entries.items() if entry.get("checked") is False]


def _refuse(path, name, reason):
    raise ScarpadError(f"{path.name}: entry {name}: {reason}")


def on_grid(value_um):
    """Whether a length in micrometres lies on the manufacturing grid."""
    return abs(value_um * 1000 / GRID_NM - round(value_um * 1000 / GRID_NM)) <= 1e-6


def _check_entry(path, name, entry, keys):
    if not isinstance(entry, dict):
        _refuse(path, name, "not a mapping")
    for key in keys:
        if key not in entry or entry[key] in (None, ""):
            _refuse(path, name, f"has no {key}")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _refuse(path, name, f"value {value!r} is not a number")


def load_rules(path=RULE_TABLE, kit=None):
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"rule table {path} not found")
    try:
        table = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise ScarpadError(f"{path.name}: cannot parse{where}") from None
    if not isinstance(table, dict) or not isinstance(table.get("rules"), dict):
        raise ScarpadError(f"{path.name}: no 'rules' section")

    kit = kit or table.get("kit") or DEFAULT_KIT
    known = deck_rule_patterns(kit)

    entries = table["rules"]
    for name, entry in entries.items():
        _check_entry(path, name, entry, ("value", "rule", "section"))
        value = entry["value"]
        if not on_grid(value):
            _refuse(path, name, f"value {value} is off the {GRID_NM} nm grid")
        checked = entry.get("checked", True)
        if checked is not False and not known.fullmatch(str(entry["rule"])):
            _refuse(path, name, f"rule {entry['rule']} is not a rule that the {kit} decks check")

    electrical = table.get("electrical") or {}
    if not isinstance(electrical, dict):
        raise ScarpadError(f"{path.name}: 'electrical' is not a mapping")
    for name, entry in electrical.items():
        _check_entry(path, name, entry, ("value", "unit", "section"))

    return Rules(entries, electrical, path)

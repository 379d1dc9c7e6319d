# ----------------------------------------------------------------------------
# constant.py    tie and fill cells: levels, leakage and area
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from scarpad import ScarpadError
from scarpad.characterise.runner import deck_head, printed_value, run_ngspice

# an output must sit within this share of the supply from its rail
LEVEL_TOLERANCE = 0.1


@dataclass(frozen=True)
class TieCell:
    name: str
    high: str
    low: str


@dataclass(frozen=True)
class FillCell:
    name: str


def tie_nodes(ports, cell):
    nodes = {cell.high: "hi", cell.low: "lo", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ScarpadError(f"{cell.name}: no node for port {', '.join(missing)}")
    absent = [port for port in nodes if port not in ports]
    if absent:
        raise ScarpadError(f"{cell.name}: netlist has no port {', '.join(absent)}")
    return " ".join(nodes[port] for port in ports)


def tie_deck(cell, ports, netlist, corner):
    return "\n".join(deck_head(f"{cell.name} at {corner.name}, operating point", corner, f".include {netlist}") + [
        f"XDUT {tie_nodes(ports, cell)} {cell.name}",
        ".control",
        "op",
        "let leak_power = -i(vvdd) * v(vdd)",
        "let high_level = v(hi)",
        "let low_level = v(lo)",
        "print leak_power",
        "print high_level",
        "print low_level",
        ".endc",
        ".end", ""])


def check_levels(label, vdd, high, low):
    """Both outputs at their rails, within LEVEL_TOLERANCE of the supply."""
    limit = LEVEL_TOLERANCE * vdd
    if not vdd - high <= limit:
        raise ScarpadError(f"{label}: high output at {high:.3f} V, more than {limit:.3f} V below {vdd:g} V")
    if not low <= limit:
        raise ScarpadError(f"{label}: low output at {low:.3f} V, more than {limit:.3f} V above 0 V")


def tie_point(cell, ports, netlist, corner, init, folder):
    """Leakage power of a tie cell from one operating point, whose output
    levels must be at the rails."""
    label = f"{cell.name} at {corner.name}"
    log = run_ngspice(folder, tie_deck(cell, ports, netlist, corner), label, init)
    high = printed_value(log, "high_level", label)
    low = printed_value(log, "low_level", label)
    check_levels(label, corner.vdd, high, low)
    return {"leakage": printed_value(log, "leak_power", label), "high": high, "low": low}

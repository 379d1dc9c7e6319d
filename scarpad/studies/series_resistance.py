# ----------------------------------------------------------------------------
# series_resistance.py    igg series rppd, rule table against ngspice
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.characterise.runner import deck_head, printed_value, run_ngspice, write_spice_init
from scarpad.rules import load_rules
from scarpad.studies.trigger_tau import RESISTOR, net, read_devices

CORNER = "tt"
PORTS = ("PAD", "CORE", "VDD", "VSS")

# PAD is held at this voltage, CORE at 0 V, so that both clamps stay off
PAD_V = 1.0


@dataclass
class Series:
    cell: str
    ports: list
    resistors: list         # in series, from PAD to CORE


def series_of(path):
    """The rppd of an extracted input clamp: one chain from PAD to CORE,
    and no other rppd."""
    path = Path(path)
    cell, ports, devices = read_devices(path)
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise ScarpadError(f"{path.name}: {cell} has no port {', '.join(missing)}")
    resistors = [device for device in devices if device.model == RESISTOR]
    if not resistors:
        raise ScarpadError(f"{path.name}: no {RESISTOR} in {cell}")

    chain, here, left = [], "PAD", list(resistors)
    while here != "CORE":
        touching = [device for device in left if here in (net(device.nodes[0]), net(device.nodes[1]))]
        if len(touching) != 1:
            raise ScarpadError(f"{path.name}: the rppd of {cell} do not form one chain from PAD to CORE "
                               f"({len(touching)} rppd end on {here})")
        device = touching[0]
        left.remove(device)
        chain.append(device)
        first, second = net(device.nodes[0]), net(device.nodes[1])
        here = second if first == here else first
    if left:
        raise ScarpadError(f"{path.name}: the rppd {', '.join(device.name for device in left)} of {cell} "
                           f"lie outside the chain from PAD to CORE")
    return Series(cell, ports, chain)


def hand_ohms(series, rules=None):
    """Sheet resistance times squares, and the head resistance of both ends
    over the width, from the rule table's electrical section."""
    rules = rules or load_rules()
    sheet = rules.electrical("rppd_sheet_resistance")
    head = rules.electrical("rppd_head_resistance")
    total = 0.0
    for device in series.resistors:
        width_um = device.parameters["w"] * 1e6
        total += (sheet * device.squares * device.copies + 2 * head / width_um) / device.copies
    return total


def series_deck(path, series, corner):
    """The whole extracted cell with PAD at PAD_V and CORE at 0 V; the
    current into the CORE source is the current through the series path."""
    nodes = {"PAD": "pad", "CORE": "core", "VDD": "vdd", "VSS": "vss"}
    instance = " ".join(nodes.get(port, f"open_{index}") for index, port in enumerate(series.ports))
    deck = deck_head(f"series_resistance    PAD to CORE of {series.cell} at {corner.name}", corner,
                     f".include {Path(path).resolve()}")
    deck += [
        f"XDUT {instance} {series.cell}",
        f"VPAD pad 0 {PAD_V:g}",
        "VCORE core 0 0",
        ".control",
        "op",
        f"let series_ohm = {PAD_V:g} / i(vcore)",
        'echo "series_ohm = $&series_ohm"',
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def read_ohms(text, label):
    """The printed series resistance, which must be a positive number."""
    ohms = printed_value(text, "series_ohm", label)
    if not ohms > 0:
        raise ScarpadError(f"{label}: series_ohm = {ohms:g} is not a positive resistance")
    return ohms


def simulated_ohms(path, folder, corner_name=CORNER):
    """PAD to CORE resistance of the extracted cell, wiring included, from
    an ngspice operating point with the kit's models."""
    series = series_of(path)
    corner = next((corner for corner in load_corners() if corner.name == corner_name), None)
    if corner is None:
        raise ScarpadError(f"no corner {corner_name} in the locked corners")
    folder = Path(folder)
    init = write_spice_init(folder)
    label = f"series_resistance {series.cell} {corner.name}"
    return read_ohms(run_ngspice(folder, series_deck(path, series, corner), label, init), label)

# ----------------------------------------------------------------------------
# trigger_tau.py    rclamp trigger time constant, hand against ngspice
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.characterise.runner import deck_head, printed_value, run_ngspice, write_spice_init
from scarpad.rules import load_rules
from scarpad.studies.drain_resistance import logical_lines
from scarpad.studies.hand_energy import spice_number

RESISTOR, CAPACITOR = "rppd", "cap_cmim"
TERMINALS = {RESISTOR: 3, CAPACITOR: 2}
PARAMETERS = {RESISTOR: {"w", "l", "m", "b", "postsim"}, CAPACITOR: {"w", "l", "m"}}
CORNER = "tt"

# The simulated figure must lie within this factor of the hand value, either
# way: halfway, on a log scale, between agreement and a factor of 2.
BAND = 2 ** 0.5

# capacitor ramp of the simulated figure
RAMP_S = 1e-6
RAMP_STEP_S = 1e-8


@dataclass(frozen=True)
class TriggerDevice:
    name: str
    model: str
    nodes: tuple                # rppd: two ends and body; cap_cmim: top and bottom plate
    parameters: dict            # as written, in SI units
    text: str                   # the parameters as Magic wrote them

    @property
    def copies(self):
        return self.parameters.get("m", 1.0)

    @property
    def squares(self):
        return self.parameters["l"] / self.parameters["w"] / self.copies

    @property
    def area_um2(self):
        return self.parameters["w"] * self.parameters["l"] * 1e12 * self.copies


@dataclass
class Trigger:
    cell: str
    resistors: list             # in series, from the supply end to the trigger net
    capacitors: list
    supply_net: str
    trigger_net: str
    ground_net: str


@dataclass
class TimeConstant:
    ohms: float
    farads: float

    @property
    def seconds(self):
        return self.ohms * self.farads


def net(node):
    """The extracted net of a node: Magic names the pieces of net N N__*."""
    return node.split("__")[0]


# ----------------------------------------------------------------------------
# extracted netlist
# ----------------------------------------------------------------------------

def read_device(path, number, fields):
    name = fields[0]
    model = next((field for field in fields[1:] if field in TERMINALS), None)
    count = TERMINALS[model]
    if fields.index(model) != count + 1:
        raise ScarpadError(f"{path.name} line {number}: {model} {name} has {fields.index(model) - 1} terminals, "
                           f"expected {count}")
    parameters = {}
    for field in fields[count + 2:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or not value:
            raise ScarpadError(f"{path.name} line {number}: {name}: cannot read '{field}'")
        if key not in PARAMETERS[model]:
            raise ScarpadError(f"{path.name} line {number}: {name}: parameter {key} is not one the hand check knows")
        parameters[key] = spice_number(value, f"{path.name} line {number} {name} {key}")
    for key in ("w", "l"):
        if key not in parameters:
            raise ScarpadError(f"{path.name} line {number}: {model} {name} has no {key}")
        if parameters[key] <= 0:
            raise ScarpadError(f"{path.name} line {number}: {model} {name} has {key} {parameters[key]:g}")
    if parameters.get("m", 1.0) <= 0:
        raise ScarpadError(f"{path.name} line {number}: {model} {name} has m {parameters['m']:g}")
    if parameters.get("b", 0.0) != 0:
        raise ScarpadError(f"{path.name} line {number}: {name} has bends, which the hand check does not count")
    return TriggerDevice(name, model, tuple(fields[1:count + 1]), parameters, " ".join(fields[count + 2:]))


def read_devices(path):
    """Cell name, ports and the rppd and cap_cmim instances of the one
    subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"extracted netlist {path} not found (run signoff extract signoff/scarpad.toml {path.stem})")
    cell, ports, ended, devices = None, [], False, []
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and cell is None:
            if len(fields) < 2:
                raise ScarpadError(f"{path.name} line {number}: .subckt without a name")
            cell, ports = fields[1], fields[2:]
        elif keyword == ".ends" and cell is not None:
            ended = True
        elif cell is not None and not ended and keyword.startswith("x") and any(f in TERMINALS for f in fields):
            devices.append(read_device(path, number, fields))
    if cell is None:
        raise ScarpadError(f"{path.name}: no .subckt")
    if not ended:
        raise ScarpadError(f"{path.name}: .subckt {cell} has no .ends")
    return cell, ports, devices


def trigger_of(path):
    """The trigger network: every cap_cmim from one net (the trigger) to
    another (ground), and every rppd in one series chain from the trigger
    net to a port of the cell (the supply)."""
    cell, ports, devices = read_devices(path)
    resistors = [device for device in devices if device.model == RESISTOR]
    capacitors = [device for device in devices if device.model == CAPACITOR]
    for model, found in ((RESISTOR, resistors), (CAPACITOR, capacitors)):
        if not found:
            raise ScarpadError(f"{Path(path).name}: no {model} in {cell}")

    tops = {net(device.nodes[0]) for device in capacitors}
    bottoms = {net(device.nodes[1]) for device in capacitors}
    if len(tops) != 1 or len(bottoms) != 1 or tops == bottoms:
        raise ScarpadError(f"{Path(path).name}: the cap_cmim of {cell} are not all between one pair of nets "
                           f"(top plates on {sorted(tops)}, bottom plates on {sorted(bottoms)})")
    trigger_net, ground_net = tops.pop(), bottoms.pop()

    chain, here, left = [], trigger_net, list(resistors)
    while here == trigger_net or here not in ports:
        touching = [device for device in left if here in (net(device.nodes[0]), net(device.nodes[1]))]
        if len(touching) != 1:
            raise ScarpadError(f"{Path(path).name}: the rppd of {cell} do not form one chain from the trigger net "
                               f"{trigger_net} to a port ({len(touching)} rppd end on {here})")
        device = touching[0]
        left.remove(device)
        chain.append(device)
        first, second = net(device.nodes[0]), net(device.nodes[1])
        here = second if first == here else first
    if left:
        raise ScarpadError(f"{Path(path).name}: the rppd {', '.join(device.name for device in left)} of {cell} "
                           f"do not form one chain with the others")
    if here == ground_net:
        raise ScarpadError(f"{Path(path).name}: the rppd chain of {cell} ends on {here}, the ground of the cap_cmim")
    return Trigger(cell, list(reversed(chain)), capacitors, here, trigger_net, ground_net)


# ----------------------------------------------------------------------------
# the two figures
# ----------------------------------------------------------------------------

def hand_time_constant(trigger, rules=None):
    """R from the rppd sheet resistance times squares, C from the MIM
    capacitance per area, both from the rule table's electrical section."""
    rules = rules or load_rules()
    ohms = rules.electrical("rppd_sheet_resistance") * sum(device.squares for device in trigger.resistors)
    farads = rules.electrical("mim_capacitance") * 1e-15 * sum(device.area_um2 for device in trigger.capacitors)
    return TimeConstant(ohms, farads)


def device_deck(trigger, corner):
    """The extracted rppd and cap_cmim alone: 1 V across the rppd chain for
    R, and a ramp on the cap_cmim top plates for C as charge over swing."""
    nodes = {trigger.supply_net: "r_supply", trigger.trigger_net: "0"}
    lines = ["* rppd chain, body grounded"]
    for index, device in enumerate(trigger.resistors):
        ends = [nodes.setdefault(net(node), f"r_{len(nodes)}") for node in device.nodes[:2]]
        lines.append(f"XR{index} {ends[0]} {ends[1]} 0 {RESISTOR} {device.text}")
    lines.append("* cap_cmim, top plates together")
    for index, device in enumerate(trigger.capacitors):
        lines.append(f"XC{index} c_top 0 {CAPACITOR} {device.text}")

    deck = deck_head(f"trigger_tau    rppd and cap_cmim of {trigger.cell} at {corner.name}", corner, "\n".join(lines))
    deck += [
        "VR r_supply 0 1",
        f"VC c_top 0 pwl(0 0 {RAMP_S:g} 1)",
        ".control",
        "op",
        "let r_ohm = -1 / i(vr)",
        'echo "r_ohm = $&r_ohm"',
        f"tran {RAMP_STEP_S:g} {RAMP_S:g}",
        f"meas tran c_charge integ i(vc) from=0 to={RAMP_S:g}",
        "let c_f = -c_charge",
        'echo "c_f = $&c_f"',
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def simulated_time_constant(trigger, folder, corner_name=CORNER):
    """R as V/I at 1 V and C as charge over the swing of a 1 V ramp, from an
    ngspice run of the extracted devices with the kit's models."""
    corner = next((corner for corner in load_corners() if corner.name == corner_name), None)
    if corner is None:
        raise ScarpadError(f"no corner {corner_name} in the locked corners")
    folder = Path(folder)
    init = write_spice_init(folder)
    text = run_ngspice(folder, device_deck(trigger, corner), f"trigger_tau {trigger.cell} {corner.name}", init)
    return TimeConstant(printed_value(text, "r_ohm", "trigger_tau"), printed_value(text, "c_f", "trigger_tau"))


def agrees(hand, simulated):
    if hand <= 0:
        raise ScarpadError(f"hand value {hand:g} is not positive, no ratio")
    return 1 / BAND <= simulated / hand <= BAND

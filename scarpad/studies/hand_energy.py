# ----------------------------------------------------------------------------
# hand_energy.py    hinv_x2 internal energy against a hand estimate
# ----------------------------------------------------------------------------

import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.combinational import SETTLE_TOLERANCE, edge_times, settle_ns, time_step_ps
from scarpad.characterise.measure import Waveforms, integral, settled
from scarpad.characterise.runner import deck_head, run_ngspice, write_spice_init
from scarpad.kit import kit_root
from scarpad.liberty_read import read_liberty, table_index, table_values

CELL = "hinv_x2"
INPUT, OUTPUT, SUPPLY, GROUND = "A", "Y", "VDD", "VSS"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CARD_MODELS = {NMOS: "sg13g2_hv_nmos_psp", PMOS: "sg13g2_hv_pmos_psp"}

# the entry checked, ns and pF
SLEW_NS = 0.05
LOAD_PF = 0.03

EPSILON_OX = 3.9 * 8.854e-12

# The Liberty entry must lie within this factor of the hand value, either
# way.  The square root of 2 is halfway, on a log scale, between agreement
# and a factor of 2.
BAND = 2 ** 0.5

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_number(text, label):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ScarpadError(f"{label}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# model card
# ----------------------------------------------------------------------------

def evaluate(expression, names, label):
    """A card value: a number, or arithmetic on numbers and named parameters."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise ScarpadError(f"{label}: cannot evaluate '{expression}'")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise ScarpadError(f"{label}: cannot evaluate '{expression}'") from None
    return walk(tree.body)


def model_parameters(text, model):
    """Values of one .model block as written, quotes taken off."""
    match = re.search(rf"^\.model\s+{re.escape(model)}\s+\S+(.*?)(?=^\.model|\Z)", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ScarpadError(f"model card has no .model {model}")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", match.group(1))
    return {name.lower(): value.strip("'") for name, value in pairs}


def section_parameters(text, section):
    """The .param values of one .lib section of a corner file."""
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ScarpadError(f"corner file has no section {section}")
    found = re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.MULTILINE | re.IGNORECASE)
    return {name.lower(): float(value) for name, value in found}


class ModelCard:
    """The kit's HV MOS parameters at one process corner."""

    def __init__(self, corner, kit="ihp-sg13g2"):
        models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
        for name in ("sg13g2_moshv_parm.lib", "cornerMOShv.lib"):
            if not (models / name).is_file():
                raise ScarpadError(f"kit {kit} has no {name} at {models}")
        self.text = (models / "sg13g2_moshv_parm.lib").read_text()
        self.multipliers = section_parameters((models / "cornerMOShv.lib").read_text(), f"mos_{corner.process}")
        self.models = {}

    def value(self, device, name):
        model = CARD_MODELS[device.model]
        if model not in self.models:
            self.models[model] = model_parameters(self.text, model)
        if name not in self.models[model]:
            raise ScarpadError(f"{model} has no parameter {name}")
        # pre_layout defaults to 1 in the kit's subcircuits
        names = dict(self.multipliers, pre_layout=device.value("pre_layout", 1.0))
        return evaluate(self.models[model][name], names, f"{model} {name}")


# ----------------------------------------------------------------------------
# extracted netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple            # drain, gate, source, body
    model: str
    parameters: str

    def value(self, name, default=None):
        match = re.search(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", self.parameters, re.IGNORECASE)
        if match:
            return spice_number(match.group(1), f"{self.name} {name}")
        if default is None:
            raise ScarpadError(f"device {self.name} has no {name}")
        return default


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


def read_cell(path, cell):
    """Ports, devices and wiring capacitors of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"{cell}: extracted netlist {path} not found (run signoff extract first)")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ScarpadError(f"{cell}: {path} has no .subckt {cell}")
    devices, capacitors = [], []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in CARD_MODELS:
            device = Device(fields[0], tuple(fields[1:5]), fields[5], " ".join(fields[6:]))
            if device.value("ng", 1.0) != 1 or device.value("m", 1.0) != 1:
                raise ScarpadError(f"{cell}: {device.name} has several fingers or a multiplier")
            devices.append(device)
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append(Capacitor(fields[0], fields[1], fields[2], spice_number(fields[3], fields[0])))
        else:
            raise ScarpadError(f"{cell}: cannot read '{line.strip()}'")
    return match.group(1).split(), devices, capacitors


def wiring(capacitors, first, second):
    return sum(capacitor.farads for capacitor in capacitors
               if {capacitor.first, capacitor.second} == {first, second})


# ----------------------------------------------------------------------------
# junction and overlap capacitance
# ----------------------------------------------------------------------------

def junction_charge(zero_bias, built_in, grading, volts):
    """Depletion charge of a graded junction taken from 0 to volts of
    reverse bias."""
    return zero_bias * built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1)


def junction_capacitance(card, devices, net, volts):
    """Large-signal capacitance of the diffusions on a net, from 0 to volts.
    The card's reference-temperature values are used at every corner, and
    the forward-bias and breakdown parts of JUNCAP2 are left out."""
    charge = 0.0
    for device in devices:
        drain, _, source, _ = device.terminals
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal != net:
                continue
            width = device.value("w")

            # swjuncap 3 takes the gate edge off the STI perimeter and
            # gives it the gate-edge component
            sti = device.value(perimeter)
            if card.value(device, "swjuncap") == 3:
                sti -= width
            components = ((device.value(area), "bot"), (sti, "sti"), (width, "gat"))
            for size, part in components:
                charge += junction_charge(card.value(device, f"cjor{part}") * size, card.value(device, f"vbir{part}"),
                                          card.value(device, f"p{part}"), volts)
    return charge / volts


def overlap_capacitance(card, devices, net):
    """Gate overlap on the diffusions on a net, as oxide of the card's lov
    and toxovo.  PSP makes it smaller in depletion, so this is an upper
    bound."""
    total = 0.0
    for device in devices:
        drain, _, source, _ = device.terminals
        sides = (drain == net) + (source == net)
        total += sides * EPSILON_OX * device.value("w") * card.value(device, "lov") / card.value(device, "toxovo")
    return total


# ----------------------------------------------------------------------------
# second simulation: PMOS gates and rail diffusions on their own sources
# ----------------------------------------------------------------------------

def split_netlist(cell, ports, devices, capacitors):
    lines = [f".subckt {cell}_split {' '.join(ports)} PGATE PRAIL"]
    for device in devices:
        drain, gate, source, body = device.terminals
        if device.model == PMOS:
            gate = "PGATE"
            drain, source = ("PRAIL" if net == SUPPLY else net for net in (drain, source))
        lines.append(f"{device.name} {drain} {gate} {source} {body} {device.model} {device.parameters}")
    lines += [f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.farads:.6g}"
              for capacitor in capacitors]
    lines.append(".ends")
    return "\n".join(lines)


def split_deck(cell, ports, netlist, corner, slew_ns, load_pf):
    # the characteriser's edges, so that the windows are the Liberty's
    ramp, first, second, stop = edge_times(slew_ns, settle_ns(load_pf))
    nodes = {INPUT: "in", OUTPUT: "out", SUPPLY: "vdd", GROUND: "vss"}
    return "\n".join(deck_head(f"{cell} with PMOS gates and rail diffusions split at {corner.name}, "
                                f"input slew {slew_ns:g} ns, load {load_pf:g} pF", corner, netlist) + [
        f"VIN in 0 pwl(0 0 {first:g}n 0 {first + ramp:g}n {{vdd}} {second:g}n {{vdd}} {second + ramp:g}n 0)",
        "VPGATE in pgate 0",
        "VPRAIL vdd prail 0",
        f"XDUT {' '.join(nodes[port] for port in ports)} pgate prail {cell}_split",
        f"CLOAD out 0 {load_pf:g}p",
        ".control",
        "set wr_singlescale",
        f"tran {time_step_ps(slew_ns):g}p {stop + 0.5:g}n",
        "wrdata wave.txt v(out) i(vpgate) i(vprail)",
        ".endc",
        ".end", ""])


def device_charges(cell, ports, devices, capacitors, corner, slew_ns, load_pf, folder):
    """Charge leaving the PMOS gates while Y rises, and charge into the
    PMOS rail diffusions while Y falls, C."""
    folder = Path(folder)
    init = write_spice_init(folder / "spice")
    netlist = split_netlist(cell, ports, devices, capacitors)
    label = f"{cell} split run at {corner.name}"
    run_ngspice(folder / "split", split_deck(cell, ports, netlist, corner, slew_ns, load_pf), label, init)
    wave = Waveforms(folder / "split" / "wave.txt", ["out", "gate_current", "rail_current"])
    _, first, second, stop = (value * 1e-9 for value in edge_times(slew_ns, settle_ns(load_pf)))
    for at, level in ((second, 0.0), (stop, corner.vdd)):
        if not settled(wave.time, wave["out"], level, SETTLE_TOLERANCE * corner.vdd, at):
            raise ScarpadError(f"{label}: Y has not settled at {at * 1e9:g} ns")

    # ngspice gives a source's current from its first node, here into the PMOS
    gate = -integral(wave.time, wave["gate_current"], second, stop)
    rail = integral(wave.time, wave["rail_current"], first, second)
    return gate, rail


# ----------------------------------------------------------------------------
# hand sums
# ----------------------------------------------------------------------------

@dataclass
class Estimate:
    terms: list                 # (name, joules)

    @property
    def total(self):
        return sum(joules for _, joules in self.terms)


@dataclass
class HandCheck:
    corner: str
    capacitances: dict          # name -> farads
    charges: dict               # name -> coulombs
    rise: Estimate
    fall: Estimate
    liberty_rise: float         # J
    liberty_fall: float         # J
    load_energy: float          # J, load C * V^2

    def table(self):
        lines = [f"{CELL} at {self.corner}, slew {SLEW_NS:g} ns, load {LOAD_PF:g} pF"]
        lines += [f"  {name:<22} {farads * 1e15:8.3f} fF" for name, farads in self.capacitances.items()]
        lines += [f"  {name:<22} {coulombs * 1e15:8.3f} fC" for name, coulombs in self.charges.items()]
        for edge, estimate, liberty in (("rise", self.rise, self.liberty_rise), ("fall", self.fall, self.liberty_fall)):
            lines += [f"  {edge} {name:<32} {joules * 1e15:8.2f} fJ" for name, joules in estimate.terms]
            lines.append(f"  {edge} {'hand':<32} {estimate.total * 1e15:8.2f} fJ, Liberty {liberty * 1e15:.2f} fJ, "
                         f"ratio {liberty / estimate.total:.3f}")
        return "\n".join(lines)


def hand_energies(capacitances, charges, volts):
    """Supply energy of each output edge beyond the load, from the charge
    that crosses the supply terminals.  Leakage over the window is below
    0.1 aJ and is left out."""
    c = capacitances
    square = volts ** 2

    # Y rises.  With the NMOS off, Y and the PMOS gate are fed only through
    # the PMOS from VDD, so the PMOS gate charge, its overlaps and channel,
    # is simulated and counted whole.  The NMOS short-circuit charge and the
    # channel charge that it sends to Y are left out: at this slew the input
    # ramp ends before Y moves.
    rise = Estimate([
        ("Y to VSS wiring", square * c["Y to VSS wiring"]),
        ("A to Y wiring, swing 2V", 2 * square * c["A to Y wiring"]),
        ("A to VDD wiring", square * c["A to VDD wiring"]),
        ("NMOS junction on Y", square * c["NMOS junction on Y"]),
        ("NMOS overlap on Y, swing 2V", 2 * square * c["NMOS overlap on Y"]),
        ("PMOS gate charge, simulated", volts * charges["PMOS gate, Y rising"]),
    ])

    # Y falls.  The rail diffusions of the PMOS return its source-side
    # channel and overlap charge to VDD and carry any short-circuit
    # current, simulated.  Charge between the PMOS gate and body is left out.
    fall = Estimate([
        ("Y to VDD wiring", square * c["Y to VDD wiring"]),
        ("PMOS junction on Y", square * c["PMOS junction on Y"]),
        ("A to VDD wiring, returned", -square * c["A to VDD wiring"]),
        ("PMOS rail charge, simulated", volts * charges["PMOS rail, Y falling"]),
    ])
    return rise, fall


def liberty_entry(path, cell, kind, slew_ns, load_pf):
    """One internal-energy entry of the output pin against the input, J."""
    name = f"{Path(path).name} {cell} {kind}"
    group = read_liberty(path).child("cell", cell)
    if group is None:
        raise ScarpadError(f"{name}: no such cell")
    pin = group.child("pin", OUTPUT)
    power = None if pin is None else next(
        (entry for entry in pin.children("internal_power") if entry.attributes.get("related_pin") == INPUT), None)
    table = None if power is None else power.child(kind)
    if table is None:
        raise ScarpadError(f"{name}: no {kind} of {OUTPUT} against {INPUT}")
    index_1 = table_index(table, "index_1", name)
    index_2 = table_index(table, "index_2", name)
    rows = [row for row, value in enumerate(index_1) if abs(value - slew_ns) < 1e-9]
    columns = [column for column, value in enumerate(index_2) if abs(value - load_pf) < 1e-9]
    if not rows or not columns:
        raise ScarpadError(f"{name}: no entry at slew {slew_ns:g} ns and load {load_pf:g} pF")
    return table_values(table, name)[rows[0]][columns[0]] * 1e-12


def hand_check(netlist, liberty, corner, folder, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    ports, devices, capacitors = read_cell(netlist, CELL)
    if sorted(ports) != sorted([INPUT, OUTPUT, SUPPLY, GROUND]):
        raise ScarpadError(f"{CELL}: ports {' '.join(ports)}, expected {INPUT} {OUTPUT} {SUPPLY} {GROUND}")
    card = ModelCard(corner)
    nmos = [device for device in devices if device.model == NMOS]
    pmos = [device for device in devices if device.model == PMOS]
    volts = corner.vdd

    capacitances = {
        "Y to VSS wiring": wiring(capacitors, OUTPUT, GROUND),
        "Y to VDD wiring": wiring(capacitors, OUTPUT, SUPPLY),
        "A to Y wiring": wiring(capacitors, INPUT, OUTPUT),
        "A to VDD wiring": wiring(capacitors, INPUT, SUPPLY),
        "NMOS junction on Y": junction_capacitance(card, nmos, OUTPUT, volts),
        "PMOS junction on Y": junction_capacitance(card, pmos, OUTPUT, volts),
        "NMOS overlap on Y": overlap_capacitance(card, nmos, OUTPUT),
        "PMOS overlap on Y": overlap_capacitance(card, pmos, OUTPUT),
    }
    gate, rail = device_charges(CELL, ports, devices, capacitors, corner, slew_ns, load_pf, folder)
    charges = {"PMOS gate, Y rising": gate, "PMOS rail, Y falling": rail}
    rise, fall = hand_energies(capacitances, charges, volts)
    return HandCheck(corner.name, capacitances, charges, rise, fall,
                     liberty_entry(liberty, CELL, "rise_power", slew_ns, load_pf),
                     liberty_entry(liberty, CELL, "fall_power", slew_ns, load_pf),
                     load_pf * 1e-12 * volts ** 2)


def agrees(hand, liberty):
    """Whether a Liberty energy has the sign of the hand value and lies
    within BAND of it."""
    if hand == 0:
        raise ScarpadError("hand energy is zero, no ratio")
    return 1 / BAND <= liberty / hand <= BAND

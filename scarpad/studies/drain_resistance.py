# ----------------------------------------------------------------------------
# drain_resistance.py    pin to device resistance of extracted netlists
# ----------------------------------------------------------------------------

import math
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy

from scarpad import ScarpadError
from scarpad.geometry import Rect
from scarpad.netlist import OUTPUT_LENGTH_UM
from scarpad.studies.hand_energy import Device, spice_number

PORT = "PAD"
KINDS = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}

# kit devices that are no wiring, by their count of terminals
OTHER_DEVICES = {"rppd": 3, "cap_cmim": 2, "dantenna": 2, "dpantenna": 2}

# Magic writes L to the nanometre, so anything further off is another device
LENGTH_TOLERANCE_UM = 0.001


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass
class Network:
    cell: str
    ports: list
    resistors: list
    devices: list


@dataclass
class OutputStage:
    kind: str
    parallel: float             # ohms, every drain tied together
    fingers: dict               # device name: ohms to its drain alone

    @property
    def worst(self):
        return max(self.fingers.items(), key=lambda item: item[1])


@dataclass
class DrainResistance:
    cell: str
    stages: dict                # NMOS and PMOS: OutputStage

    def lines(self):
        rows = []
        for kind, stage in self.stages.items():
            name, ohms = stage.worst
            rows.append(f"{self.cell:12s} {kind}  {stage.parallel:8.3f} ohm over {len(stage.fingers):3d} fingers"
                        f"   worst {name:8s} {ohms:8.3f} ohm")
        return rows


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Numbered lines with SPICE continuations joined, comments dropped."""
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ScarpadError(f"{path.name}: not a text netlist") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ScarpadError(f"{path.name} line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def read_element(path, number, line, resistors, devices):
    fields = line.split()
    letter = fields[0][0].upper()
    if letter == "R" and len(fields) == 4:
        ohms = spice_number(fields[3], f"{path.name} line {number}")
        if not math.isfinite(ohms) or ohms <= 0:
            raise ScarpadError(f"{path.name} line {number}: resistance {fields[3]} is not positive")
        resistors.append(Resistor(fields[0], fields[1], fields[2], ohms))
    elif letter == "C" and len(fields) == 4:
        pass
    elif letter == "X" and any(len(fields) > count + 1 and fields[count + 1] == model
                               for model, count in OTHER_DEVICES.items()):
        pass
    elif letter == "X" and len(fields) >= 6 and fields[5] in KINDS:
        device = Device(fields[0], tuple(fields[1:5]), fields[5], " ".join(fields[6:]))
        if device.value("ng", 1.0) != 1 or device.value("m", 1.0) != 1:
            raise ScarpadError(f"{path.name} line {number}: {device.name} has several fingers or a multiplier")
        devices.append(device)
    else:
        raise ScarpadError(f"{path.name} line {number}: cannot read '{line}'")


def read_network(path):
    """Ports, resistors and MOS devices of the one subcircuit in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"extracted netlist {path} not found (run signoff extract first)")
    lines = logical_lines(path)
    if not any(line.split()[0].lower() == ".subckt" for _, line in lines):
        raise ScarpadError(f"{path.name}: no .subckt")
    cell, ports, ended = None, None, False
    resistors, devices = [], []
    for number, line in lines:
        keyword = line.split()[0].lower()
        if keyword == ".subckt" and cell is None:
            fields = line.split()
            if len(fields) < 2:
                raise ScarpadError(f"{path.name} line {number}: .subckt without a name")
            cell, ports = fields[1], fields[2:]
        elif keyword == ".ends" and cell is not None and not ended:
            ended = True
        elif keyword == ".end" and ended:
            pass
        elif cell is not None and not ended:
            read_element(path, number, line, resistors, devices)
        else:
            raise ScarpadError(f"{path.name} line {number}: cannot read '{line}'")
    if not ended:
        raise ScarpadError(f"{path.name}: .subckt {cell} has no .ends")
    return Network(cell, ports, resistors, devices)


# ----------------------------------------------------------------------------
# output devices
# ----------------------------------------------------------------------------

def on_net(node, net):
    return node == net or node.startswith(net + "__")


def on_pad(node):
    return on_net(node, PORT)


def output_drains(network):
    """Each output device's drain: the L = 0.6 um devices with one
    source/drain terminal on a PAD piece, which is then the drain."""
    drains = {kind: {} for kind in KINDS.values()}
    for device in network.devices:
        length_um = device.value("l") * 1e6
        if abs(length_um - OUTPUT_LENGTH_UM) > LENGTH_TOLERANCE_UM:
            continue
        first, _, second, _ = device.terminals
        if on_pad(first) == on_pad(second):
            continue
        drains[KINDS[device.model]][device.name] = first if on_pad(first) else second
    for kind, found in drains.items():
        if not found:
            raise ScarpadError(f"{network.cell}: no output {kind} (L = {OUTPUT_LENGTH_UM} um, "
                               f"one source/drain terminal on {PORT})")
    return drains


# ----------------------------------------------------------------------------
# resistor network
# ----------------------------------------------------------------------------

def connected(resistors, start):
    neighbours = {}
    for resistor in resistors:
        neighbours.setdefault(resistor.first, []).append(resistor.second)
        neighbours.setdefault(resistor.second, []).append(resistor.first)
    seen, queue = {start}, deque([start])
    while queue:
        for node in neighbours.get(queue.popleft(), []):
            if node not in seen:
                seen.add(node)
                queue.append(node)
    return seen


def grounded_inverse(resistors, ground, tied=()):
    """Inverse of the nodal conductance matrix with ground at 0 V and the
    tied nodes as one node, over the nodes that reach ground."""
    merged = "tied drains"
    label = {node: merged for node in tied}
    reached = connected(resistors, ground)
    index = {}
    for node in sorted(reached):
        name = label.get(node, node)
        if name != ground and name not in index:
            index[name] = len(index)
    conductance = numpy.zeros((len(index), len(index)))
    for resistor in resistors:
        if resistor.first not in reached:
            continue
        ends = [index.get(label.get(node, node)) for node in (resistor.first, resistor.second)]
        if ends[0] == ends[1]:
            continue
        for here, there in (ends, ends[::-1]):
            if here is not None:
                conductance[here, here] += 1 / resistor.ohms
                if there is not None:
                    conductance[here, there] -= 1 / resistor.ohms
    try:
        return numpy.linalg.inv(conductance), index
    except numpy.linalg.LinAlgError:
        raise ScarpadError(f"resistor network from {ground} cannot be solved") from None


def alone_and_tied(network, port, terminals, what):
    """Ohms from the port to each terminal alone, by device, and to every
    terminal tied together."""
    reached = connected(network.resistors, port)
    for name, node in terminals.items():
        if node not in reached:
            raise ScarpadError(f"{network.cell}: no resistive path from {port} to the {what} of {name} ({node})")
    inverse, index = grounded_inverse(network.resistors, port)
    alone = {name: 0.0 if node == port else float(inverse[index[node], index[node]])
             for name, node in terminals.items()}
    if port in terminals.values():
        return alone, 0.0
    inverse, index = grounded_inverse(network.resistors, port, tied=set(terminals.values()))
    merged = index["tied drains"]
    return alone, float(inverse[merged, merged])


def output_stage(network, kind, drains):
    fingers, parallel = alone_and_tied(network, PORT, drains, "drain")
    return OutputStage(kind, parallel, fingers)


def drain_resistance(path):
    network = read_network(path)
    if PORT not in network.ports:
        raise ScarpadError(f"{network.cell}: .subckt has no port {PORT}")
    drains = output_drains(network)
    return DrainResistance(network.cell, {kind: output_stage(network, kind, found) for kind, found in drains.items()})


# ----------------------------------------------------------------------------
# any pin to the devices of one size
# ----------------------------------------------------------------------------

@dataclass
class PinResistance:
    cell: str
    pin: str
    width_um: float
    length_um: float
    tied: float                 # ohms, every terminal on the pin tied together
    devices: dict               # device name: ohms to its terminal alone

    @property
    def worst(self):
        return max(self.devices.items(), key=lambda item: item[1])

    def line(self):
        name, ohms = self.worst
        return (f"{self.cell:12s} {self.pin:5s} {self.tied:8.3f} ohm to {len(self.devices):3d} devices "
                f"of {self.width_um:g}/{self.length_um:g} um   worst {name:8s} {ohms:8.3f} ohm")


def pin_terminals(network, pin, width_um, length_um):
    """The source or drain on a pin's pieces of each MOS device of one W
    and L."""
    terminals = {}
    for device in network.devices:
        if (abs(device.value("w") * 1e6 - width_um) > LENGTH_TOLERANCE_UM
                or abs(device.value("l") * 1e6 - length_um) > LENGTH_TOLERANCE_UM):
            continue
        first, _, second, _ = device.terminals
        if on_net(first, pin) and on_net(second, pin):
            raise ScarpadError(f"{network.cell}: {device.name} has both source and drain on {pin}")
        if on_net(first, pin) or on_net(second, pin):
            terminals[device.name] = first if on_net(first, pin) else second
    if not terminals:
        raise ScarpadError(f"{network.cell}: no device of W = {width_um:g} um and L = {length_um:g} um "
                           f"has its source or drain on {pin}")
    return terminals


def pin_resistance(path, pin, width_um, length_um):
    """Resistance from a pin's port to the source or drain terminals on
    that pin of every MOS device of one W and L, with the devices removed."""
    network = read_network(path)
    if pin not in network.ports:
        raise ScarpadError(f"{network.cell}: .subckt has no port {pin}")
    terminals = pin_terminals(network, pin, width_um, length_um)
    devices, tied = alone_and_tied(network, pin, terminals, "terminal")
    return PinResistance(network.cell, pin, width_um, length_um, tied, devices)


# ----------------------------------------------------------------------------
# hand estimate
# ----------------------------------------------------------------------------

# The extracted value must lie within this factor of the hand value, either
# way.  The square root of 2 is halfway, on a log scale, between agreement
# and a factor of 2.
BAND = 2 ** 0.5

# Magic's extraction gives every contact and via cut its own resistor (17 and
# 9 ohm, the typical values), and these cuts carry nearly all of the drain
# resistance.  The metal straps add only a few milliohm.
CONTACT_RESISTANCE = {"NMOS": "contact_resistance", "PMOS": "contact_resistance_psd"}


@dataclass
class HandStage:
    kind: str
    strips: int                 # drain strips, each shared by two fingers
    vias2: int                  # totals over the strips
    vias1: int
    contacts: int
    link_ohms: float            # from the PAD label to the bus centre
    parallel: float             # ohms, every strip, with the link
    worst_strip: float          # ohms, the worst strip alone, with the link


def centre_inside(shape, outer):
    x, y = (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2
    return outer.x0 <= x <= outer.x1 and outer.y0 <= y <= outer.y1


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def bus_squares(positions, feed, height):
    """Squares of a bus fed at one point that draws the same current all
    along its strips.  A uniformly loaded line of length a on one side of
    the feed and b on the other counts (a^3 + b^3) / (3 (a + b)^2)."""
    low, high = min(positions), max(positions)
    if feed <= low or feed >= high:
        return (max(low - feed, feed - high) + (high - low) / 3) / height
    left, right = feed - low, high - feed
    return (left ** 3 + right ** 3) / (3 * (left + right) ** 2) / height


def hand_stage(cell, rules, kind, bus, feed, link_ohms):
    """Cuts of each drain strip under one PAD bus, every cut of a strip in
    parallel, with the Metal3 squares along the bus from its feed point and
    the link from the PAD label."""
    via2_ohms, via1_ohms = rules.electrical("via2_resistance"), rules.electrical("via1_resistance")
    contact_ohms = rules.electrical(CONTACT_RESISTANCE[kind])
    metal3_ohms = rules.electrical("metal3_sheet_resistance")
    shapes = cell.shapes
    counts, positions, cut_ohms = [], [], []
    for metal2 in shapes["Metal2.drawing"]:
        vias2 = sum(centre_inside(via, metal2) and centre_inside(via, bus) for via in shapes["Via2.drawing"])
        if not vias2:
            continue
        vias1 = sum(centre_inside(via, metal2) for via in shapes["Via1.drawing"])
        contacts = sum(centre_inside(contact, metal2) for contact in shapes["Cont.drawing"])
        if not vias1 or not contacts:
            raise ScarpadError(f"{cell.name}: {kind} drain strip at x = {metal2.x0 / 1000} um has no Via1 or contact")
        counts.append((vias2, vias1, contacts))
        positions.append((metal2.x0 + metal2.x1) / 2)
        cut_ohms.append(via2_ohms / vias2 + via1_ohms / vias1 + contact_ohms / contacts)
    if not counts:
        raise ScarpadError(f"{cell.name}: no {kind} drain strip under the PAD bus")

    # a strip alone carries all the current along the bus to it
    height = bus.y1 - bus.y0
    worst = max(ohms + abs(x - feed) / height * metal3_ohms for ohms, x in zip(cut_ohms, positions))
    parallel = 1 / sum(1 / ohms for ohms in cut_ohms) + bus_squares(positions, feed, height) * metal3_ohms
    return HandStage(kind, len(counts), *(sum(column) for column in zip(*counts)), link_ohms,
                     parallel + link_ohms, worst + link_ohms)


# The metals over the link when PAD is raised to TopMetal2, with the via up
# to each from the one below
STACK = (("Metal4", "metal4_sheet_resistance", "Via3", "via3_resistance"),
         ("Metal5", "metal5_sheet_resistance", "Via4", "via4_resistance"),
         ("TopMetal1", "topmetal1_sheet_resistance", "TopVia1", "topvia1_resistance"),
         ("TopMetal2", "topmetal2_sheet_resistance", "TopVia2", "topvia2_resistance"))


def stack_ohms(cell, rules, link, ends, squares):
    """The stack over the link as one path beside its Metal3: up through the
    vias over one bus, along the upper metals side by side, and down over
    the other.  Every layer of the stack is taken to carry the run, which
    the via fields up to TopMetal1 feed."""
    layers = [sheet for metal, sheet, _, _ in STACK if link in cell.shapes.get(f"{metal}.drawing", [])]
    if len(layers) != len(STACK):
        raise ScarpadError(f"{cell.name}: the link is not covered by every metal from Metal4 to TopMetal2")
    path = squares / sum(1 / rules.electrical(sheet) for sheet in layers)
    for end in ends:
        area = Rect(max(link.x0, end.x0), max(link.y0, end.y0), min(link.x1, end.x1), min(link.y1, end.y1))
        for _, _, via, ohms in STACK[:3]:
            count = sum(centre_inside(cut, area) for cut in cell.shapes.get(f"{via}.drawing", []))
            if not count:
                raise ScarpadError(f"{cell.name}: no {via} over the link where it meets a PAD bus")
            path += rules.electrical(ohms) / count
    return path


def hand_drain_resistance(cell, rules):
    """Hand estimate for a drawn odrv.  draw_odrv adds the PAD pin shapes as
    NMOS bus, link and PMOS bus, and the label goes on the first, so the
    NMOS bus is fed at the label and the PMOS bus at the link's centre.  A
    link raised to TopMetal2 has its stack beside its Metal3."""
    pad = cell.pins.get(PORT)
    if pad is None or len(pad.shapes) != 3:
        raise ScarpadError(f"{cell.name}: PAD is not drawn as two buses and a link")
    nmos_bus, link, pmos_bus = pad.shapes
    label_x, label_y = (nmos_bus.x0 + nmos_bus.x1) / 2, (nmos_bus.y0 + nmos_bus.y1) / 2
    link_squares = abs((pmos_bus.y0 + pmos_bus.y1) / 2 - label_y) / (link.x1 - link.x0)
    link_ohms = link_squares * rules.electrical("metal3_sheet_resistance")
    if pad.other_layers.get("TopMetal2") == [link]:
        link_ohms = 1 / (1 / link_ohms + 1 / stack_ohms(cell, rules, link, (nmos_bus, pmos_bus), link_squares))
    return {"NMOS": hand_stage(cell, rules, "NMOS", nmos_bus, label_x, 0.0),
            "PMOS": hand_stage(cell, rules, "PMOS", pmos_bus, (link.x0 + link.x1) / 2, link_ohms)}


@dataclass
class HandPin:
    pin: str
    strips: int                 # clamp diffusion strips under the bus
    vias2: int                  # totals over the strips
    vias1: int
    contacts: int
    bus_squares: float          # Metal3 and Metal4 from the label along the bus
    ohms: float


def strip_ohms(rules, strip, bus):
    """Metal1 and Metal2 of one diffusion strip beyond its bus, which carry
    their share of the strip's current, spread along them, to the bus edge."""
    sheet = 1 / (1 / rules.electrical("metal1_sheet_resistance") + 1 / rules.electrical("metal2_sheet_resistance"))
    length = strip.y1 - strip.y0
    beyond = length - max(0, min(strip.y1, bus.y1) - max(strip.y0, bus.y0))
    return (beyond / length) ** 2 * sheet * beyond / (strip.x1 - strip.x0) / 3


def hand_pin_resistance(cell, rules, pin):
    """Hand estimate from a rail clamp's supply pin to its clamp devices.
    The label sits at the centre of the pin's first shape, which is the bus
    over the clamp's strips of that net, in Metal3 under Metal4.  Each
    strip under it that holds diffusion contacts joins it through its Via2,
    Via1 and contacts in parallel, and through its metal beyond the bus."""
    shapes = cell.shapes
    if pin not in cell.pins:
        raise ScarpadError(f"{cell.name}: no pin {pin}")
    bus = cell.pins[pin].shapes[0]
    if not any(centre_inside(metal4, bus) and centre_inside(bus, metal4) for metal4 in shapes["Metal4.drawing"]):
        raise ScarpadError(f"{cell.name}: the first shape of {pin} has no Metal4 over it")
    ohms = {name: rules.electrical(name) for name in ("via2_resistance", "via1_resistance", "contact_resistance")}

    # device Activ is the Activ that gates cross, which leaves out the rings
    devices = [activ for activ in shapes["Activ.drawing"]
               if any(overlaps(gate, activ) for gate in shapes["GatPoly.drawing"])]
    counts, positions, strip_totals = [], [], []
    for metal2 in shapes["Metal2.drawing"]:
        if not any(centre_inside(metal2, activ) for activ in devices):
            continue
        vias2 = sum(centre_inside(via, metal2) and centre_inside(via, bus) for via in shapes["Via2.drawing"])
        contacts = sum(centre_inside(contact, metal2) for contact in shapes["Cont.drawing"])
        if not vias2 or not contacts:
            continue
        vias1 = sum(centre_inside(via, metal2) for via in shapes["Via1.drawing"])
        if not vias1:
            raise ScarpadError(f"{cell.name}: {pin} strip at x = {metal2.x0 / 1000} um has no Via1")
        counts.append((vias2, vias1, contacts))
        positions.append((metal2.x0 + metal2.x1) / 2)
        strip_totals.append(ohms["via2_resistance"] / vias2 + ohms["via1_resistance"] / vias1
                            + ohms["contact_resistance"] / contacts + strip_ohms(rules, metal2, bus))
    if not counts:
        raise ScarpadError(f"{cell.name}: no diffusion strip under the first shape of {pin}")

    # bus from the label, Metal3 and Metal4 side by side
    sheet = 1 / (1 / rules.electrical("metal3_sheet_resistance") + 1 / rules.electrical("metal4_sheet_resistance"))
    squares = bus_squares(positions, (bus.x0 + bus.x1) / 2, bus.y1 - bus.y0)
    total = 1 / sum(1 / value for value in strip_totals) + squares * sheet
    return HandPin(pin, len(counts), *(sum(column) for column in zip(*counts)), squares, total)


# A rail clamp's wiring from either supply pin to its clamp devices must
# stay below this, so that the drop at its rated currents stays small.
SUPPLY_OHMS_MAX = 0.5


def supply_resistance_met(ohms):
    if not math.isfinite(ohms) or ohms < 0:
        raise ScarpadError(f"supply resistance {ohms} ohm is not a resistance")
    return ohms < SUPPLY_OHMS_MAX


def agrees(hand, extracted):
    if hand <= 0:
        raise ScarpadError(f"hand drain resistance {hand} ohm is not positive, no ratio")
    return 1 / BAND <= extracted / hand <= BAND

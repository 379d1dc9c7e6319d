# ----------------------------------------------------------------------------
# noise_hand.py    two-path hand model of the tristated odrv PAD
# ----------------------------------------------------------------------------

import math
import re
from collections import Counter
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy

from scarpad import ScarpadError
from scarpad.characterise.corners import model_header
from scarpad.characterise.runner import OPTIONS, printed_value, run_ngspice, write_spice_init
from scarpad.kit import kit_root
from scarpad.studies.drain_resistance import (PORT, Resistor, grounded_inverse, on_pad, output_drains, output_stage,
                                              read_network)
from scarpad.studies.hand_energy import CARD_MODELS, evaluate, model_parameters, section_parameters

# PSP 103's own constants, so that the thermal voltage is the card's
BOLTZMANN = 1.3806505e-23
CHARGE = 1.6021918e-19
KELVIN = 273.15

# JUNCAP2 bandgap narrowing with temperature, in V
BANDGAP_ALPHA = 7.02e-4
BANDGAP_BETA = 1108.0

# The reverse channel is fitted to the square law at this distance beyond
# the rail, in the middle of the 0.6 to 2.5 V that the swept heights reach,
# from the current there and its slope over one small step.
FIT_V = 1.5
FIT_STEP_V = 0.01

# counted bisections of a junction's current behind its series resistance
JUNCTION_STEPS = 80

# The clamp is solved on a grid of the drain's voltage beyond the shared
# rail-side node, finer than a millivolt of PAD.
GRID_STEP_V = 5e-4
GRID_TOP_V = 12.0
EXPONENT_LIMIT = 700.0

# A height counts as one where the clamp conducts when the bench or the
# hand model puts at least this share of the source's short-circuit current
# (height over the source resistance) through the clamp.
CONDUCTING_SHARE = 0.2

# the bench's source level must equal the rail plus or minus the height
SOURCE_TOLERANCE_V = 1e-3

JUNCTION_NAMES = ("idsatrbot", "idsatrsti", "idsatrgat", "phigbot", "phigsti", "phiggat",
                  "imax", "trj", "swjuncap", "rwello")
COMPONENTS = ("bot", "sti", "gat")


@dataclass(frozen=True)
class Polarity:
    name: str
    kind: str                   # the output device whose drain junction and channel clamp it
    sign: int                   # +1: PAD above the rail, -1: below
    rail: str                   # the supply pin it clamps to

    def rail_v(self, vdd):
        return vdd if self.sign > 0 else 0.0


POLARITIES = {"over": Polarity("over", "PMOS", +1, "VDD"), "under": Polarity("under", "NMOS", -1, "VSS")}
RAILS = ("VDD", "VSS")


# ----------------------------------------------------------------------------
# the two paths
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    """One drain junction as the card's JUNCAP2 gives its ideal current,
    behind the card's bulk resistances."""
    saturation_a: float
    knee_v: float               # above it the exponential goes on as its tangent (the card's IMAX)
    thermal_v: float
    series_ohm: float

    def diode_a(self, volts):
        volts = numpy.asarray(volts, dtype=float)
        exponent = numpy.minimum(volts, self.knee_v) / self.thermal_v
        below = self.saturation_a * numpy.expm1(numpy.minimum(exponent, EXPONENT_LIMIT))
        grown = (1 + (volts - self.knee_v) / self.thermal_v) * math.exp(min(self.knee_v / self.thermal_v,
                                                                             EXPONENT_LIMIT))
        return numpy.where(volts < self.knee_v, below, self.saturation_a * (grown - 1))

    def current_a(self, volts):
        """Current for volts across the junction and its series resistance."""
        volts = numpy.asarray(volts, dtype=float)
        if self.series_ohm == 0:
            return self.diode_a(volts)
        low = numpy.zeros_like(volts)
        high = numpy.maximum(volts, 0.0) / self.series_ohm
        for _ in range(JUNCTION_STEPS):
            middle = (low + high) / 2
            rising = middle < self.diode_a(volts - middle * self.series_ohm)
            low = numpy.where(rising, middle, low)
            high = numpy.where(rising, high, middle)
        return numpy.where(volts > 0, (low + high) / 2, self.diode_a(volts))


@dataclass(frozen=True)
class Channel:
    """Reverse channel by the square law, I = gain / 2 (V - threshold)^2."""
    threshold_v: float
    gain: float                 # A/V^2, all fingers

    def current_a(self, volts, series_ohm=0.0):
        """Current for volts across the channel and a resistance at its far
        side, which takes its drop off the overdrive."""
        overdrive = numpy.maximum(numpy.asarray(volts, dtype=float) - self.threshold_v, 0.0)
        if self.gain == 0:
            return numpy.zeros_like(overdrive)
        if series_ohm == 0:
            return 0.5 * self.gain * overdrive ** 2
        # sqrt(I) solves R s^2 + sqrt(2 / gain) s = overdrive
        slope = math.sqrt(2 / self.gain)
        root = (numpy.sqrt(slope ** 2 + 4 * series_ohm * overdrive) - slope) / (2 * series_ohm)
        return root ** 2


@dataclass(frozen=True)
class RailSide:
    """Wiring from the rail pin to the channels' far side and to the
    junctions' body taps, as a T: a shared part and one part each."""
    shared_ohm: float = 0.0
    far_ohm: float = 0.0
    body_ohm: float = 0.0


@dataclass(frozen=True)
class ClampPoint:
    height_v: float
    level_v: float              # PAD
    current_a: float            # through the source resistance, positive into PAD
    junction_a: float           # magnitudes
    channel_a: float

    @property
    def junction_share(self):
        total = self.junction_a + self.channel_a
        return self.junction_a / total if total > 0 else 0.0


@dataclass(frozen=True)
class Clamp:
    polarity: Polarity
    rail_v: float
    junctions: tuple            # (Junction, count)
    channel: Channel
    drain_ohm: float
    source_ohm: float
    rail_side: RailSide = RailSide()

    @cached_property
    def table(self):
        """Both path currents, the drain's distance beyond the rail and the
        height that puts it there, over a grid of the voltage from the drain
        to the shared rail-side node."""
        across = numpy.arange(0.0, GRID_TOP_V + GRID_STEP_V / 2, GRID_STEP_V)
        junction = numpy.zeros_like(across)
        for device, count in self.junctions:
            junction = junction + count * device.current_a(across)
        junction = numpy.interp(across, across + junction * self.rail_side.body_ohm, junction)
        channel = self.channel.current_a(across, self.rail_side.far_ohm)
        total = junction + channel
        drain = across + total * self.rail_side.shared_ohm
        height = drain + total * (self.drain_ohm + self.source_ohm)
        return height, drain, junction, channel

    def solve(self, height_v):
        """PAD and the clamp current for a source at the rail plus or minus
        height_v."""
        if not height_v > 0:
            raise ScarpadError(f"pulse height {height_v} V is not positive")
        heights, drain, junction, channel = self.table
        if height_v > heights[-1]:
            raise ScarpadError(f"pulse height {height_v} V lies beyond the model's grid")
        drain_v, junction_a, channel_a = (float(numpy.interp(height_v, heights, column))
                                          for column in (drain, junction, channel))
        total = junction_a + channel_a
        sign = self.polarity.sign
        return ClampPoint(height_v, self.rail_v + sign * (drain_v + total * self.drain_ohm), sign * total,
                          junction_a, channel_a)


# ----------------------------------------------------------------------------
# model card
# ----------------------------------------------------------------------------

class Card:
    """JUNCAP2 and bulk-resistance values of the kit's HV MOS card at one
    process corner."""

    def __init__(self, text, multipliers, label):
        self.text = text
        self.multipliers = multipliers
        self.label = label
        self.models = {}

    @classmethod
    def from_kit(cls, process, kit="ihp-sg13g2"):
        models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
        for name in ("sg13g2_moshv_parm.lib", "cornerMOShv.lib"):
            if not (models / name).is_file():
                raise ScarpadError(f"kit {kit} has no {name} at {models}")
        multipliers = section_parameters((models / "cornerMOShv.lib").read_text(), f"mos_{process}")
        return cls((models / "sg13g2_moshv_parm.lib").read_text(), multipliers, "sg13g2_moshv_parm.lib")

    def value(self, device, name):
        model = CARD_MODELS[device.model]
        if model not in self.models:
            self.models[model] = model_parameters(self.text, model)
        if name not in self.models[model]:
            raise ScarpadError(f"{self.label}: {model} has no JUNCAP parameter {name}")
        names = dict(self.multipliers, w=device.value("w"), l=device.value("l"), ng=device.value("ng", 1.0),
                     pre_layout=device.value("pre_layout", 1.0), rfmode=0.0)
        return evaluate(self.models[model][name], names, f"{model} {name}")


def thermal_voltage(kelvin):
    return BOLTZMANN / CHARGE * kelvin


def bandgap_shift(kelvin):
    return -BANDGAP_ALPHA * kelvin ** 2 / (BANDGAP_BETA + kelvin)


def pad_junction(card, device, temp_c):
    """The junction on the PAD side of one output finger.  Magic may put
    PAD on either source/drain terminal, so the side decides between ad, pd
    and rjundo, and as, ps and rjunso."""
    drain, _, source, _ = device.terminals
    if on_pad(drain) == on_pad(source):
        raise ScarpadError(f"{device.name}: not one source/drain terminal on {PORT}")
    area_key, perimeter_key, resistance = ("ad", "pd", "rjundo") if on_pad(drain) else ("as", "ps", "rjunso")
    values = {name: card.value(device, name) for name in JUNCTION_NAMES + (resistance,)}

    # swjuncap 3 takes the gate edge off the STI perimeter and gives it the
    # gate-edge component; the drawn W stands for the effective width
    width = device.value("w")
    switch = int(values["swjuncap"])
    if switch not in (2, 3):
        raise ScarpadError(f"{device.name}: swjuncap {switch}; the hand model knows 2 and 3")
    sizes = {"bot": device.value(area_key), "sti": device.value(perimeter_key) - (width if switch == 3 else 0.0),
             "gat": width}
    for part, size in sizes.items():
        if size < 0:
            raise ScarpadError(f"{device.name}: {part} junction size {size:g} is negative")

    reference = KELVIN + values["trj"]
    kelvin = KELVIN + temp_c
    thermal = thermal_voltage(kelvin)
    saturation, knees = 0.0, []
    for part in COMPONENTS:
        bandgap = values[f"phig{part}"]
        scale = (kelvin / reference) ** 1.5 * math.exp(
            0.5 * ((bandgap + bandgap_shift(reference)) / thermal_voltage(reference)
                   - (bandgap + bandgap_shift(kelvin)) / thermal))
        current = values[f"idsatr{part}"] * scale ** 2 * sizes[part]
        saturation += current
        if current > 0:
            knees.append(thermal * math.log(values["imax"] / current + 1))
    if saturation <= 0:
        raise ScarpadError(f"{device.name}: the card gives its junction no saturation current")
    return Junction(saturation, min(knees), thermal, values[resistance] + values["rwello"])


# ----------------------------------------------------------------------------
# reverse channel from one DC point of the card
# ----------------------------------------------------------------------------

def device_lines(devices, prefix, pad, far, gate, body):
    """The devices alone, PAD side on pad and the other side on far."""
    lines = []
    for index, device in enumerate(devices):
        drain, _, source, _ = device.terminals
        ends = (pad, far) if on_pad(drain) else (far, pad)
        lines.append(f"X{prefix}{index} {ends[0]} {gate} {ends[1]} {body} {device.model} {device.parameters}")
    return lines


def fit_deck(devices_by_polarity, corner):
    """Both output devices with gate, far side and body on their rail, the
    PAD side stepped from FIT_V beyond the rail by FIT_STEP_V."""
    lines = [f"* noise_hand    reverse-channel DC point at {corner.name}", model_header(corner), OPTIONS]
    control = []
    for name, devices in devices_by_polarity.items():
        polarity = POLARITIES[name]
        rail = polarity.rail_v(corner.vdd)
        first = rail + polarity.sign * FIT_V
        second = rail + polarity.sign * (FIT_V + FIT_STEP_V)
        lines += [f"V{name}rail {name}_rail 0 {rail:g}",
                  f"V{name}far {name}_far {name}_rail 0",
                  f"V{name}pad {name}_pad 0 {first:g}"]
        lines += device_lines(devices, name, f"{name}_pad", f"{name}_far", f"{name}_rail", f"{name}_rail")
        control += [f"dc V{name}pad {first:g} {second:g} {second - first:g}",
                    f"let {name}_first = abs(i(v{name}far)[0])",
                    f"let {name}_second = abs(i(v{name}far)[1])",
                    f'echo "{name}_first = $&{name}_first"',
                    f'echo "{name}_second = $&{name}_second"']
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def square_law(first_a, second_a, label):
    """Threshold and gain of the square law through a current and its
    slope: overdrive 2 I / g and gain g / overdrive."""
    slope = (second_a - first_a) / FIT_STEP_V
    if first_a <= 0 or slope <= 0:
        raise ScarpadError(f"{label}: channel current {first_a:g} A with slope {slope:g} A/V at {FIT_V} V "
                           f"is not above threshold")
    overdrive = 2 * first_a / slope
    return Channel(FIT_V - overdrive, slope / overdrive)


def fit_channels(devices_by_polarity, corner, folder):
    folder = Path(folder)
    init = write_spice_init(folder / "spice")
    label = f"noise_hand DC point at {corner.name}"
    text = run_ngspice(folder / "fit", fit_deck(devices_by_polarity, corner), label, init)
    return {name: square_law(printed_value(text, f"{name}_first", label),
                             printed_value(text, f"{name}_second", label), f"{label}, {name}")
            for name in devices_by_polarity}


# ----------------------------------------------------------------------------
# the clamp of an extracted odrv
# ----------------------------------------------------------------------------

def far_side(device):
    drain, _, source, _ = device.terminals
    return source if on_pad(drain) else drain


def rail_side(network, devices, rail):
    """The rail pin's wiring to the tied far sides and to the tied body
    taps of the devices, from the inverse of its conductance matrix: the
    mutual resistance is the shared part of the T."""
    groups = {"far": {far_side(device) for device in devices}, "body": {device.terminals[3] for device in devices}}
    if groups["far"] & groups["body"]:
        groups = {"far": groups["far"] | groups["body"]}
    label = {node: name for name, nodes in groups.items() if rail not in nodes for node in nodes}
    resistors = [Resistor(resistor.name, label.get(resistor.first, resistor.first),
                          label.get(resistor.second, resistor.second), resistor.ohms)
                 for resistor in network.resistors]
    inverse, index = grounded_inverse(resistors, rail)
    for name, nodes in groups.items():
        if rail not in nodes and name not in index:
            raise ScarpadError(f"{network.cell}: no resistive path from {rail} to the output devices' {name} side")

    def mutual(first, second):
        if first not in index or second not in index:
            return 0.0
        return float(inverse[index[first], index[second]])

    body = "body" if "body" in groups else "far"
    shared = mutual("far", body)
    return RailSide(shared, mutual("far", "far") - shared, mutual(body, body) - shared)


def clamp_models(netlist, corner, folder, source_ohm, card=None):
    """Both clamps of an extracted odrv: drain area, perimeter and the
    wiring on both sides from the netlist, junctions from the card,
    channels from one DC point."""
    network = read_network(netlist)
    missing = [port for port in (PORT,) + RAILS if port not in network.ports]
    if missing:
        raise ScarpadError(f"{network.cell}: .subckt has no port {', '.join(missing)}")
    card = card or Card.from_kit(corner.process)
    drains = output_drains(network)
    devices = {name: [device for device in network.devices if device.name in drains[polarity.kind]]
               for name, polarity in POLARITIES.items()}
    channels = fit_channels(devices, corner, folder)
    clamps = {}
    for name, polarity in POLARITIES.items():
        junctions = Counter(pad_junction(card, device, corner.temp) for device in devices[name])
        drain_ohm = output_stage(network, polarity.kind, drains[polarity.kind]).parallel
        clamps[name] = Clamp(polarity, polarity.rail_v(corner.vdd), tuple(junctions.items()), channels[name],
                             drain_ohm, source_ohm, rail_side(network, devices[name], polarity.rail))
    return clamps


# ----------------------------------------------------------------------------
# bench log and comparison
# ----------------------------------------------------------------------------

COPIES = ("a0", "a1")
FIGURES = ("src_v",) + tuple(f"{copy}_{unit}" for copy in COPIES for unit in ("v", "ma"))
FIGURE_LINE = re.compile(r"^(over|under)_(\S*?)_(src_v|a[01]_v|a[01]_ma)\s*=\s*(\S+)\s*$")
HEIGHT_TAG = re.compile(r"^\d+(p\d+)?$")


@dataclass(frozen=True)
class BenchPoint:
    polarity: str
    height_v: float
    copy: str                   # a0: A low, a1: A high
    level_v: float
    current_ma: float


def height_of(tag, line):
    if not HEIGHT_TAG.match(tag):
        raise ScarpadError(f"cannot read a height in '{line}'")
    return float(tag.replace("p", "."))


def read_bench_log(text, vdd):
    """The clamp levels and currents that the odrv_noise deck printed, by
    polarity, height and A level."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not re.match(r"^(over|under)_", stripped) or "=" not in stripped:
            continue
        match = FIGURE_LINE.match(stripped)
        if not match:
            raise ScarpadError(f"cannot read '{stripped}'")
        polarity, tag, figure, value = match.groups()
        key = (polarity, height_of(tag, stripped))
        try:
            number = float(value)
        except ValueError:
            raise ScarpadError(f"'{stripped}': {value} is not a number") from None
        if not math.isfinite(number):
            raise ScarpadError(f"'{stripped}': {value} is not a number")
        if figure in found.setdefault(key, {}):
            raise ScarpadError(f"{polarity} {key[1]:g} V: {figure} printed twice")
        found[key][figure] = number
    if not found:
        raise ScarpadError("the log holds no clamp figures")

    points = []
    for (polarity, height), figures in sorted(found.items()):
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing:
            raise ScarpadError(f"{polarity} {height:g} V: no {', '.join(missing)}")
        source = POLARITIES[polarity].rail_v(vdd) + POLARITIES[polarity].sign * height
        if abs(figures["src_v"] - source) > SOURCE_TOLERANCE_V:
            raise ScarpadError(f"{polarity} {height:g} V: the source sat at {figures['src_v']:g} V, "
                               f"not at {source:g} V")
        points += [BenchPoint(polarity, height, copy, figures[f"{copy}_v"], figures[f"{copy}_ma"])
                   for copy in COPIES]
    return points


@dataclass(frozen=True)
class Comparison:
    bench: BenchPoint
    hand: ClampPoint
    conducting: bool

    @property
    def hand_ma(self):
        return 1000 * self.hand.current_a

    @property
    def current_error(self):
        """Relative to the bench; infinite where the bench carries nothing."""
        if self.bench.current_ma == 0:
            return math.inf
        return abs(self.hand_ma - self.bench.current_ma) / abs(self.bench.current_ma)

    @property
    def level_error_v(self):
        return abs(self.hand.level_v - self.bench.level_v)


def compare(points, clamps):
    comparisons = []
    for point in points:
        clamp = clamps[point.polarity]
        hand = clamp.solve(point.height_v)
        short_ma = 1000 * point.height_v / clamp.source_ohm
        conducting = max(abs(point.current_ma), abs(1000 * hand.current_a)) >= CONDUCTING_SHARE * short_ma
        comparisons.append(Comparison(point, hand, conducting))
    return comparisons


@dataclass(frozen=True)
class Worst:
    current_error: float
    level_error_v: float
    conducting: int             # comparisons judged


def worst(comparisons):
    judged = [comparison for comparison in comparisons if comparison.conducting]
    if not judged:
        raise ScarpadError("the clamp conducts at none of the heights, so nothing can be compared")
    return Worst(max(comparison.current_error for comparison in judged),
                 max(comparison.level_error_v for comparison in judged), len(judged))


def misses(comparisons, current_tolerance, level_tolerance_v):
    return [comparison for comparison in comparisons if comparison.conducting
            and (comparison.current_error > current_tolerance or comparison.level_error_v > level_tolerance_v)]


# ----------------------------------------------------------------------------
# junction path against a schematic run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BodyRun:
    polarity: str
    height_v: float
    drain_v: float              # PAD's distance beyond the rail
    body_a: float               # out of the body, into its rail


def body_deck(devices_by_polarity, corner, height_v, source_ohm):
    """Each output device alone, gate and far side on their rail, body on
    a node of its own, PAD driven past the rail by height_v through the
    source resistance."""
    lines = [f"* noise_hand    body current of the output devices at {corner.name}, height {height_v:g} V",
             model_header(corner), OPTIONS]
    control = ["op"]
    for name, devices in devices_by_polarity.items():
        polarity = POLARITIES[name]
        rail = polarity.rail_v(corner.vdd)
        lines += [f"V{name}rail {name}_rail 0 {rail:g}",
                  f"V{name}far {name}_far {name}_rail 0",
                  f"V{name}body {name}_body {name}_rail 0",
                  f"V{name}source {name}_source 0 {rail + polarity.sign * height_v:g}",
                  f"R{name}source {name}_source {name}_pad {source_ohm:g}"]
        lines += device_lines(devices, name, f"{name}_pad", f"{name}_far", f"{name}_rail", f"{name}_body")
        control += [f"let {name}_drain = abs(v({name}_pad) - {rail:g})",
                    f"let {name}_body = abs(i(v{name}body))",
                    f'echo "{name}_drain = $&{name}_drain"',
                    f'echo "{name}_body = $&{name}_body"']
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def body_runs(netlist, corner, folder, height_v, source_ohm):
    network = read_network(netlist)
    drains = output_drains(network)
    devices = {name: [device for device in network.devices if device.name in drains[polarity.kind]]
               for name, polarity in POLARITIES.items()}
    folder = Path(folder)
    init = write_spice_init(folder / "spice")
    label = f"noise_hand body run at {corner.name}"
    text = run_ngspice(folder / "body", body_deck(devices, corner, height_v, source_ohm), label, init)
    return {name: BodyRun(name, height_v, printed_value(text, f"{name}_drain", label),
                          printed_value(text, f"{name}_body", label))
            for name in POLARITIES}


def junction_current(clamp, drain_v):
    """The junction path alone, all fingers, at drain_v beyond the rail."""
    return float(sum(count * junction.current_a(drain_v) for junction, count in clamp.junctions))

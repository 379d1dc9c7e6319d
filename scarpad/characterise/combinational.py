# ----------------------------------------------------------------------------
# combinational.py    one-input cells: delay, slew, energy, capacitance
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms, crossing, integral, settled, slew
from scarpad.characterise.runner import deck_head, printed_value, run_ngspice

# thresholds of every Liberty file, as fractions of the supply
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SLEW_DERATE = 0.6

START_NS = 1.0
SETTLE_NS = 10.0
SETTLE_TOLERANCE = 0.01

# settling time of a grid point after its input ramp
SETTLE_BASE_NS = 1.0
SETTLE_NS_PER_PF = 25.0


@dataclass(frozen=True)
class OneInputCell:
    name: str
    input: str
    output: str
    function: str
    inverting: bool

    def __post_init__(self):
        expected = f"!{self.input}" if self.inverting else self.input
        if self.function != expected:
            sense = "inverting" if self.inverting else "non-inverting"
            raise ScarpadError(f"{self.name}: function {self.function!r} is not that of a {sense} cell "
                               f"from {self.input} ({expected!r})")


def ramp_ns(slew_ns):
    """Full-swing length of the straight ramp whose derated slew is slew_ns."""
    return slew_ns * SLEW_DERATE / (SLEW_HIGH - SLEW_LOW)


def port_nodes(ports, cell):
    nodes = {cell.input: "in", cell.output: "out", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ScarpadError(f"{cell.name}: no node for port {', '.join(missing)}")
    return " ".join(nodes[port] for port in ports)


def time_step_ps(slew_ns):
    """Largest time step: a fiftieth of the input ramp, from 1 to 5 ps."""
    return min(5.0, max(1.0, ramp_ns(slew_ns) * 1000 / 50))


def settle_ns(load_pf):
    """Time left for the output to settle after the input ramp.  In the
    grid runs of hinv_x2 and hbuf_x4 the output came within 0.1 % of its
    rail in at most 0.75 of this, at both corners."""
    return SETTLE_BASE_NS + SETTLE_NS_PER_PF * load_pf


def edge_times(slew_ns, settle=SETTLE_NS):
    ramp = ramp_ns(slew_ns)
    window = ramp + settle
    first = START_NS
    second = first + window
    return ramp, first, second, second + window


def transient_deck(cell, ports, netlist, corner, slew_ns, load_pf):
    ramp, first, second, stop = edge_times(slew_ns, settle_ns(load_pf))
    return "\n".join(deck_head(f"{cell.name} at {corner.name}, input slew {slew_ns:g} ns, load {load_pf:g} pF",
                                corner, f".include {netlist}") + [
        f"VIN in 0 pwl(0 0 {first:g}n 0 {first + ramp:g}n {{vdd}} {second:g}n {{vdd}} {second + ramp:g}n 0)",
        f"XDUT {port_nodes(ports, cell)} {cell.name}",
        f"CLOAD out 0 {load_pf:g}p",
        ".control",
        "set wr_singlescale",
        f"tran {time_step_ps(slew_ns):g}p {stop + 0.5:g}n",
        "wrdata wave.txt v(in) v(out) i(vvdd) i(vin)",
        ".endc",
        ".end", ""])


def leakage_deck(cell, ports, netlist, corner, level):
    return "\n".join(deck_head(f"{cell.name} at {corner.name}, leakage with {cell.input} = {level}",
                                corner, f".include {netlist}") + [
        f"VIN in 0 {'{vdd}' if level else '0'}",
        f"XDUT {port_nodes(ports, cell)} {cell.name}",
        ".control",
        "op",
        "let leak_power = -i(vvdd) * v(vdd)",
        "print leak_power",
        ".endc",
        ".end", ""])


def measure_edge(wave, vdd, input_direction, start, stop, label):
    """Delay, derated slew, supply energy and input charge of one edge."""
    time = wave.time
    output_direction = -input_direction if label.inverting else input_direction
    try:
        t_in = crossing(time, wave["in"], DELAY_LEVEL * vdd, input_direction, start, stop)
        t_out = crossing(time, wave["out"], DELAY_LEVEL * vdd, output_direction, start, stop)
        transition = slew(time, wave["out"], SLEW_LOW * vdd, SLEW_HIGH * vdd, output_direction, start, stop)
    except ScarpadError as error:
        raise ScarpadError(f"{label.text}: {error}") from None
    final = vdd if output_direction == 1 else 0.0
    if not settled(time, wave["out"], final, SETTLE_TOLERANCE * vdd, stop):
        raise ScarpadError(f"{label.text}: output has not settled by {stop * 1e9:.4g} ns, the end of its window")
    supply = -vdd * integral(time, wave["vdd_current"], start, stop)
    charge = -input_direction * integral(time, wave["in_current"], start, stop)
    return {"delay": t_out - t_in, "slew": transition / SLEW_DERATE, "energy": supply,
            "charge": charge, "window": stop - start, "output_direction": output_direction}


@dataclass(frozen=True)
class Label:
    text: str
    inverting: bool


def grid_point(cell, ports, netlist, corner, slew_ns, load_pf, init, folder):
    """Both edges of one grid point, from one transient run."""
    text = f"{cell.name} {cell.input}->{cell.output} at {corner.name}, slew {slew_ns:g} ns, load {load_pf:g} pF"
    run_ngspice(folder, transient_deck(cell, ports, netlist, corner, slew_ns, load_pf), text, init)
    wave = Waveforms(folder / "wave.txt", ["in", "out", "vdd_current", "in_current"])
    ramp, first, second, stop = edge_times(slew_ns, settle_ns(load_pf))
    label = Label(text, cell.inverting)
    rising = measure_edge(wave, corner.vdd, 1, first * 1e-9, second * 1e-9, label)
    falling = measure_edge(wave, corner.vdd, -1, second * 1e-9, stop * 1e-9, label)
    return {"input_rise": rising, "input_fall": falling}


def leakage_point(cell, ports, netlist, corner, level, init, folder):
    text = f"{cell.name} leakage at {corner.name} with {cell.input} = {level}"
    log = run_ngspice(folder, leakage_deck(cell, ports, netlist, corner, level), text, init)
    return printed_value(log, "leak_power", text)

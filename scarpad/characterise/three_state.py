# ----------------------------------------------------------------------------
# three_state.py    output driver: data, enable and disable arcs
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from scarpad import ScarpadError
from scarpad.characterise.combinational import (DELAY_LEVEL, SLEW_DERATE, SLEW_HIGH, SLEW_LOW, Label,
                                                measure_edge, ramp_ns)
from scarpad.characterise.measure import Waveforms, crossing, integral, slew
from scarpad.characterise.runner import deck_head, printed_value, run_ngspice

START_NS = 1.0
QUIET_NS = 2.0
PAD_RAMP_NS = 1.0
DISABLE_STEP_PS = 10.0
DISABLE_START_NS = 0.2
DISABLE_WINDOW_NS = 1.0
DISABLE_HOLD_SHARE = 0.1
DISABLE_CURRENT_SHARE = 0.1
PAD_SWEEP_MARGIN_V = 0.1
PAD_SWEEP_STEP_V = 0.01

# The block's RC netlist makes each step costly.  At 0.1 ns into 30 pF the
# delays, slews and supply energy of reltol=1e-3 agree with 1e-4 within 0.1 %.
OPTIONS = ".option method=gear reltol=1e-3"


@dataclass(frozen=True)
class ThreeStateDriver:
    name: str
    data: str
    enable: str
    output: str
    pull_up_gate: str       # inner node that turns the output PMOS off when high
    pull_down_gate: str     # inner node that turns the output NMOS off when low


def settle_ns(load_pf):
    """Time for PAD to settle within 1 % of the supply after an edge, long
    enough for the heaviest load at the slow corner."""
    return 4.0 + 0.3 * load_pf


def time_step_ps(load_pf):
    """Largest time step, from 10 to 100 ps with the load.  The input ramps
    are straight lines between breakpoints, so only PAD's edge, which grows
    with the load, needs the resolution."""
    return min(100.0, max(10.0, 4.0 * load_pf))


def port_line(cell, ports, copy=""):
    nodes = {cell.data: f"a{copy}", cell.enable: "oe", cell.output: f"pad{copy}", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ScarpadError(f"{cell.name}: no node for port {', '.join(missing)}")
    return f"XDUT{copy} {' '.join(nodes[port] for port in ports)} {cell.name}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


HIGH, LOW = "{vdd}", "0"


def deck(cell, ports, netlist, corner, title, sources, load_pf, tail):
    lines = deck_head(f"{cell.name} at {corner.name}, {title}", corner, f".include {netlist}", OPTIONS)
    lines += sources + [port_line(cell, ports)]
    if load_pf is not None:
        lines.append(f"CLOAD pad 0 {load_pf:g}p")
    return "\n".join(lines + tail + [".end", ""])


# ----------------------------------------------------------------------------
# data arcs: A to PAD with OE high
# ----------------------------------------------------------------------------

def data_times(slew_ns, load_pf):
    ramp = ramp_ns(slew_ns)
    window = ramp + settle_ns(load_pf)
    first = START_NS
    second = first + window
    return ramp, first, second, second + window


def data_point(cell, ports, netlist, corner, slew_ns, load_pf, init, folder):
    """A rises then falls with OE high: delay, slew, energy and A charge."""
    text = f"{cell.name} {cell.data}->{cell.output} at {corner.name}, slew {slew_ns:g} ns, load {load_pf:g} pF"
    ramp, first, second, stop = data_times(slew_ns, load_pf)
    sources = [f"VA a 0 {pwl([(0, LOW), (first, LOW), (first + ramp, HIGH), (second, HIGH), (second + ramp, LOW)])}",
               f"VOE oe 0 {HIGH}"]
    tail = [".control", "set wr_singlescale", f"tran {time_step_ps(load_pf):g}p {stop + 0.5:g}n",
            "wrdata wave.txt v(a) v(pad) i(vvdd) i(va)", ".endc"]
    run_ngspice(folder, deck(cell, ports, netlist, corner, f"A slew {slew_ns:g} ns, load {load_pf:g} pF",
                             sources, load_pf, tail), text, init)
    wave = Waveforms(folder / "wave.txt", ["in", "out", "vdd_current", "in_current"])
    label = Label(text, False)
    return {"rise": measure_edge(wave, corner.vdd, 1, first * 1e-9, second * 1e-9, label),
            "fall": measure_edge(wave, corner.vdd, -1, second * 1e-9, stop * 1e-9, label)}


# ----------------------------------------------------------------------------
# enable and disable arcs: OE to PAD
# ----------------------------------------------------------------------------

def enable_times(slew_ns, load_pf):
    """OE rises with A high, falls, A falls while PAD floats, and OE rises
    again; each enable starts with PAD at the other rail.  The disable of
    this run only sets PAD free, and disables are timed in runs of their
    own."""
    ramp = ramp_ns(slew_ns)
    enable = ramp + settle_ns(load_pf)
    rise = START_NS
    first_off = rise + enable
    data_fall = first_off + ramp + QUIET_NS
    fall = data_fall + ramp + QUIET_NS
    return {"ramp": ramp, "rise": rise, "first_off": first_off, "data_fall": data_fall, "fall": fall,
            "stop": fall + enable}


def disable_edge(wave, vdd, start, stop, gate, current, direction, label):
    """OE at 50 % falling to the output device's drain current at 10 % of
    its value before the edge, and the derated slew of that device's gate."""
    before = wave[current][0]
    if before == 0:
        raise ScarpadError(f"{label}: no drain current before the edge")
    try:
        t_enable = crossing(wave.time, wave["in"], DELAY_LEVEL * vdd, -1, start, stop)
        t_off = crossing(wave.time, wave[current] / before, DISABLE_CURRENT_SHARE, -1, t_enable, stop)
        transition = slew(wave.time, wave[gate], SLEW_LOW * vdd, SLEW_HIGH * vdd, direction, start, stop)
    except ScarpadError as error:
        raise ScarpadError(f"{label}: {error}") from None
    return {"delay": t_off - t_enable, "slew": transition / SLEW_DERATE}


def enable_point(cell, ports, netlist, corner, slew_ns, load_pf, init, folder):
    text = f"{cell.name} {cell.enable}->{cell.output} at {corner.name}, slew {slew_ns:g} ns, load {load_pf:g} pF"
    times = enable_times(slew_ns, load_pf)
    ramp = times["ramp"]
    oe = pwl([(0, LOW), (times["rise"], LOW), (times["rise"] + ramp, HIGH),
              (times["first_off"], HIGH), (times["first_off"] + ramp, LOW),
              (times["fall"], LOW), (times["fall"] + ramp, HIGH)])
    a = pwl([(0, HIGH), (times["data_fall"], HIGH), (times["data_fall"] + ramp, LOW)])
    sources = [f"VA a 0 {a}", f"VOE oe 0 {oe}"]
    tail = [".ic v(pad)=0", ".control", "set wr_singlescale",
            f"tran {time_step_ps(load_pf):g}p {times['stop'] + 0.5:g}n",
            "wrdata wave.txt v(oe) v(pad) i(vvdd) i(voe)", ".endc"]
    run_ngspice(folder, deck(cell, ports, netlist, corner, f"OE slew {slew_ns:g} ns, load {load_pf:g} pF",
                             sources, load_pf, tail), text, init)
    wave = Waveforms(folder / "wave.txt", ["in", "out", "vdd_current", "in_current"])
    vdd, ns = corner.vdd, 1e-9
    return {
        "rise": measure_edge(wave, vdd, 1, times["rise"] * ns, times["first_off"] * ns, Label(text, False)),
        "fall": measure_edge(wave, vdd, 1, times["fall"] * ns, times["stop"] * ns, Label(text, True)),
    }


def disable_point(cell, ports, netlist, corner, slew_ns, load_pf, init, folder):
    """OE falls on two copies, one with A low and one with A high, each
    with PAD held by a source at 10 % of the supply from A's rail, which
    reads the output device's current.  PAD does not move, so the load has
    no part and no junction current adds to the reading.  The run is short,
    with a step fine enough for the gates' own edges."""
    text = f"{cell.name} {cell.enable}->{cell.output} disable at {corner.name}, slew {slew_ns:g} ns, load {load_pf:g} pF"
    ramp = ramp_ns(slew_ns)
    stop = DISABLE_START_NS + ramp + DISABLE_WINDOW_NS
    lines = deck_head(f"{cell.name} at {corner.name}, disable, OE slew {slew_ns:g} ns, load {load_pf:g} pF",
                      corner, f".include {netlist}", OPTIONS)
    lines += [f"VOE oe 0 {pwl([(0, HIGH), (DISABLE_START_NS, HIGH), (DISABLE_START_NS + ramp, LOW)])}",
              f"VA0 a0 0 {LOW}",
              f"VA1 a1 0 {HIGH}", port_line(cell, ports, "0"), port_line(cell, ports, "1"),
              f"VHOLD0 pad0 0 {{{DISABLE_HOLD_SHARE:g} * vdd}}", f"VHOLD1 pad1 0 {{{1 - DISABLE_HOLD_SHARE:g} * vdd}}",
              ".control", "set wr_singlescale", f"tran {DISABLE_STEP_PS:g}p {stop + 0.1:g}n",
              f"wrdata wave.txt v(oe) v(xdut0.{cell.pull_down_gate}) v(xdut1.{cell.pull_up_gate}) i(voe) "
              f"i(vhold0) i(vhold1)",
              ".endc", ".end", ""]
    run_ngspice(folder, "\n".join(lines), text, init)
    wave = Waveforms(folder / "wave.txt", ["in", "pull_down", "pull_up", "in_current", "drain_0", "drain_1"])
    # the NMOS lets go of a low PAD as its gate falls, the PMOS of a high one as its gate rises
    return {0: disable_edge(wave, corner.vdd, 0.0, stop * 1e-9, "pull_down", "drain_0", -1, text),
            1: disable_edge(wave, corner.vdd, 0.0, stop * 1e-9, "pull_up", "drain_1", 1, text),
            "charge": integral(wave.time, wave["in_current"], 0.0, stop * 1e-9) / 2}


# ----------------------------------------------------------------------------
# PAD capacitance with OE low, and leakage
# ----------------------------------------------------------------------------

def pad_charge_point(cell, ports, netlist, corner, init, folder):
    """Charge into PAD from an ideal ramp with OE low, both ways."""
    text = f"{cell.name} {cell.output} charge at {corner.name} with {cell.enable} low"
    first = START_NS
    second = first + PAD_RAMP_NS + QUIET_NS
    stop = second + PAD_RAMP_NS + QUIET_NS
    ramp = pwl([(0, LOW), (first, LOW), (first + PAD_RAMP_NS, HIGH), (second, HIGH),
                (second + PAD_RAMP_NS, LOW)])
    sources = [f"VA a 0 {LOW}", f"VOE oe 0 {LOW}", f"VPAD pad 0 {ramp}"]
    tail = [".control", "set wr_singlescale", f"tran 50p {stop + 0.5:g}n",
            "wrdata wave.txt i(vpad)", ".endc"]
    run_ngspice(folder, deck(cell, ports, netlist, corner, "PAD ramp with OE low", sources, None, tail), text, init)
    wave = Waveforms(folder / "wave.txt", ["pad_current"])
    ns = 1e-9
    return {"rise": -integral(wave.time, wave["pad_current"], first * ns, second * ns),
            "fall": integral(wave.time, wave["pad_current"], second * ns, stop * ns)}


def floating_level(voltage, pad_current, supply_current):
    """PAD's own level with OE low, where the current that a source on PAD
    must deliver crosses zero, and the supply current there, both by linear
    interpolation between the sweep's points."""
    voltage, pad_current, supply_current = (np.asarray(column, dtype=float)
                                            for column in (voltage, pad_current, supply_current))
    if not np.all(np.diff(voltage) > 0) or not np.all(np.isfinite(pad_current)):
        raise ScarpadError("PAD sweep does not rise steadily or holds a value that is not finite")
    changes = np.nonzero(np.sign(pad_current[:-1]) != np.sign(pad_current[1:]))[0]
    if len(changes) == 0:
        raise ScarpadError(f"PAD current keeps one sign from {voltage[0]:g} to {voltage[-1]:g} V, "
                           f"so PAD has no floating level in the sweep")
    index = changes[0]
    share = pad_current[index] / (pad_current[index] - pad_current[index + 1])
    level = voltage[index] + share * (voltage[index + 1] - voltage[index])
    current = supply_current[index] + share * (supply_current[index + 1] - supply_current[index])
    return float(level), float(current)


def leakage_point(cell, ports, netlist, corner, data, enable, init, folder):
    """Supply power in one input state.  With OE low PAD floats on
    picoamperes, so an operating point leaves its level, and with it the
    leakage, to the solver's tolerance; PAD is swept by a source instead,
    its own level is where that source delivers none, and PAD is held
    there for the operating point."""
    text = f"{cell.name} leakage at {corner.name} with {cell.data} = {data}, {cell.enable} = {enable}"
    level = {0: LOW, 1: HIGH}
    sources = [f"VA a 0 {level[data]}", f"VOE oe 0 {level[enable]}"]
    title = f"leakage, A = {data}, OE = {enable}"
    if enable:
        tail = [".control", "op", "let leak_power = -i(vvdd) * v(vdd)", "print leak_power", ".endc"]
        log = run_ngspice(folder, deck(cell, ports, netlist, corner, title, sources, None, tail), text, init)
        return printed_value(log, "leak_power", text)
    sweep = (f"dc vpad {-PAD_SWEEP_MARGIN_V:g} {corner.vdd + PAD_SWEEP_MARGIN_V:g} {PAD_SWEEP_STEP_V:g}")
    tail = [".control", sweep, "set wr_singlescale", "let supply = -(i(vvdd) + i(vpad))",
            "wrdata sweep.txt i(vpad) supply", ".endc"]
    run_ngspice(folder / "sweep", deck(cell, ports, netlist, corner, title, sources + ["VPAD pad 0 0"], None, tail),
                text, init)
    wave = Waveforms(folder / "sweep" / "sweep.txt", ["pad_current", "supply_current"])
    try:
        level, _ = floating_level(wave.time, wave["pad_current"], wave["supply_current"])
    except ScarpadError as error:
        raise ScarpadError(f"{text}: {error}") from None

    # The sweep's currents scatter by some tenths of a picoampere from point
    # to point, so the power is taken from an operating point at that level,
    # counting what the PAD source delivers as well, which makes it hardly
    # depend on where in the sweep's scatter the level fell.
    tail = [".control", "op", "let leak_power = -i(vvdd) * v(vdd) - i(vpad) * v(pad)", "print leak_power",
            ".endc"]
    log = run_ngspice(folder, deck(cell, ports, netlist, corner, title, sources + [f"VPAD pad 0 {level:.6f}"],
                                   None, tail), text, init)
    return printed_value(log, "leak_power", text)

# ----------------------------------------------------------------------------
# sequential.py    flip-flop: clock-to-Q, setup, hold, pulse width
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from scarpad import ScarpadError
from scarpad.characterise.bisect import STEPS, bisect
from scarpad.characterise.combinational import (DELAY_LEVEL, SETTLE_TOLERANCE, SLEW_DERATE, SLEW_HIGH,
                                                SLEW_LOW, ramp_ns, time_step_ps)
from scarpad.characterise.measure import Waveforms, crossing, integral, settled, slew
from scarpad.characterise.runner import Session, deck_head, printed_value, run_ngspice

# a constraint is met while clock-to-Q stays within this share of its own
# value with the data far from the clock edge
PUSH_OUT = 1.10
CONSTRAINT_LOAD_PF = 0.008
START_NS = 1.0
CONSTRAINT_WINDOW_NS = 6.0
SEARCH_STEP_PS = 20
SETTLE_NS_DATA = 4.0

# a search step after the reference ends this many times the reference's
# settling time, and a margin, after its last input ramp
TAIL_SHARE = 2.0
TAIL_MARGIN_NS = 0.5


@dataclass(frozen=True)
class FlipFlop:
    name: str
    clock: str
    data: str
    output: str
    slave: str          # inner node that holds the inverse of the output
    master: str         # inner node that follows the data while the clock is low


def settle_ns(load_pf):
    """Time for Q to settle after a clock ramp.  In the grid runs Q came
    within 0.1 % of its rail in at most 0.77 of this, and took 29 ns into
    300 fF at the slow corner."""
    return 2.0 + 120.0 * load_pf


def clock_step_ps(slew_ns, load_pf):
    """Largest time step of a clock-to-Q run: that of the clock ramp, or
    3 ps and 75 ps per pF for the slower Q edge of a heavier load."""
    return max(time_step_ps(slew_ns), 3.0 + 75.0 * load_pf)


def ports_line(cell, ports):
    nodes = {cell.clock: "clk", cell.data: "d", cell.output: "q", "VDD": "vdd", "VSS": "vss"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ScarpadError(f"{cell.name}: no node for port {', '.join(missing)}")
    return f"XDUT {' '.join(nodes[port] for port in ports)} {cell.name}"


def state_lines(cell, corner, q, master=None):
    """Node sets that put the latches into a state: q is the output level
    (0 or 1); master, where given, the level of the master node."""
    level = {0: "0", 1: f"{corner.vdd:g}"}
    lines = [f".nodeset v(q)={level[q]} v(xdut.{cell.slave})={level[1 - q]}"]
    if master is not None:
        lines.append(f".nodeset v(xdut.{cell.master})={level[master]}")
    return lines


def deck(cell, ports, netlist, corner, title, clock, data, load_pf, states, params=()):
    return "\n".join(deck_head(f"{cell.name} at {corner.name}, {title}", corner, f".include {netlist}")
                     + [*params, f"VCLK clk 0 {clock}", f"VD d 0 {data}", ports_line(cell, ports),
                        f"CLOAD q 0 {load_pf:g}p"] + states + [""])


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


LOW, HIGH = "0", "{vdd}"


# ----------------------------------------------------------------------------
# clock to Q, energy and clock pin capacitance on the row grid
# ----------------------------------------------------------------------------

def clock_to_q_point(cell, ports, netlist, corner, slew_ns, load_pf, init, folder):
    """Q rises on one rising clock edge and falls on the next."""
    ramp = ramp_ns(slew_ns)
    settle = settle_ns(load_pf)
    t1 = START_NS
    t2 = t1 + ramp + settle
    t3 = t2 + ramp + 1.0
    t4 = t3 + 2.0
    stop = t4 + ramp + settle
    clock = pwl([(0, LOW), (t1, LOW), (t1 + ramp, HIGH), (t2, HIGH), (t2 + ramp, LOW), (t4, LOW), (t4 + ramp, HIGH)])
    data = pwl([(0, HIGH), (t3, HIGH), (t3 + 0.1, LOW)])
    text = f"{cell.name} {cell.clock}->{cell.output} at {corner.name}, slew {slew_ns:g} ns, load {load_pf:g} pF"
    body = deck(cell, ports, netlist, corner, f"clock slew {slew_ns:g} ns, load {load_pf:g} pF", clock, data,
                load_pf, state_lines(cell, corner, 0, 1))
    step = clock_step_ps(slew_ns, load_pf)
    body += "\n".join([".control", "set wr_singlescale", f"tran {step:g}p {stop + 0.5:g}n",
                       "wrdata wave.txt v(clk) v(q) i(vvdd) i(vclk)", ".endc", ".end", ""])
    run_ngspice(folder, body, text, init)
    wave = Waveforms(folder / "wave.txt", ["clk", "q", "vdd_current", "clk_current"])
    vdd = corner.vdd
    result = {}
    for edge, start, end, direction in (("rise", t1, t2, 1), ("fall", t4, stop, -1)):
        start_s, end_s = start * 1e-9, end * 1e-9
        try:
            t_clock = crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, 1, start_s, end_s)
            t_q = crossing(wave.time, wave["q"], DELAY_LEVEL * vdd, direction, start_s, end_s)
            transition = slew(wave.time, wave["q"], SLEW_LOW * vdd, SLEW_HIGH * vdd, direction, start_s, end_s)
        except ScarpadError as error:
            raise ScarpadError(f"{text}, Q {edge}: {error}") from None
        if not settled(wave.time, wave["q"], vdd if direction == 1 else 0.0, SETTLE_TOLERANCE * vdd, end_s):
            raise ScarpadError(f"{text}, Q {edge}: Q has not settled by the end of its window")
        result[edge] = {"delay": t_q - t_clock, "slew": transition / SLEW_DERATE,
                        "energy": -vdd * integral(wave.time, wave["vdd_current"], start_s, end_s),
                        "window": end_s - start_s,
                        "clock_charge": -integral(wave.time, wave["clk_current"], start_s, end_s)}
    fall_start, fall_end = t2 * 1e-9, (t3 - 0.5) * 1e-9
    result["clock_fall_charge"] = integral(wave.time, wave["clk_current"], fall_start, fall_end)
    return result


# ----------------------------------------------------------------------------
# constraints by bisection
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    """Timing of one search step in ns: its deck parameters (name and
    value in ns), the start of the launching clock edge, the end of its
    last input ramp, and the end of its longest window."""
    parameters: tuple
    launch: float
    last_edge: float
    stop: float

    def end(self, tail):
        """Window end, tail after the last input ramp and never past stop."""
        return min(self.stop, self.last_edge + tail)


def settling_time(wave, vdd, window, direction, launch):
    """Time from the launching clock edge until Q stays within the settling
    tolerance of the rail that it moved to, to the end of the window."""
    start, stop = window
    target = vdd if direction == 1 else 0.0
    inside = (wave.time >= start) & (wave.time <= stop)
    time = wave.time[inside]
    away = np.nonzero(np.abs(wave["q"][inside] - target) > SETTLE_TOLERANCE * vdd)[0]
    if len(away) == 0 or away[-1] + 1 >= len(time):
        raise ScarpadError(f"Q does not settle at {target:g} V before {stop:.4g} s")
    return time[away[-1] + 1] - launch(wave, window)


def step_commands(step, end, wave_file):
    """ngspice commands of one step.  alterparam takes one assignment and
    drops any after it without a word, so each parameter has its own."""
    return (["set wr_singlescale"]
            + [f"alterparam {name}={value * 1e-9:.6e}" for name, value in step.parameters]
            + ["reset", f"tran {SEARCH_STEP_PS}p {end + 0.5:g}n", f"wrdata {wave_file} v(clk) v(q)"])


def edge_search(folder, body, text, init, low, high, step_at, vdd, direction, launch):
    """Bisect a deck parameter in one ngspice session.  The step at high is
    the reference and runs its longest window.  Every other step ends
    TAIL_SHARE times the reference's settling time, and TAIL_MARGIN_NS,
    after its last input ramp.  A shorter run gives the same time points up
    to its end, because its largest step stays SEARCH_STEP_PS."""
    results = {}
    with Session(folder, body, text, init) as session:
        def run(value, end):
            step, count = step_at(value), len(results)
            session.run(step_commands(step, end, f"step{count}.txt"))
            wave = Waveforms(folder / f"step{count}.txt", ["clk", "q"])
            window = (step.launch * 1e-9, end * 1e-9)
            results[value] = follows(wave, vdd, window, direction, lambda w: launch(w, window))
            return wave, window

        wave, window = run(high, step_at(high).stop)
        reference = results[high]
        if reference is None:
            raise ScarpadError(f"{text}: Q does not follow even at {high:g} ns")
        settling = float(settling_time(wave, vdd, window, direction, launch)) * 1e9
        tail = TAIL_SHARE * settling + TAIL_MARGIN_NS

        def delay(value):
            if value not in results:
                run(value, step_at(value).end(tail))
            return results[value]

        tolerance = (high - low) / 2 ** STEPS
        value = bisect(lambda v: delay(v) is not None and delay(v) <= PUSH_OUT * reference,
                       low, high, tolerance, name=text)
    return {"value": value, "reference": reference, "steps": len(results), "tail": tail}


def follows(wave, vdd, window, direction, launch):
    """Clock-to-Q from the launching clock edge, or None where Q does not
    cross or does not settle at the far rail by the end of the window."""
    try:
        t_edge = launch(wave)
        moved = crossing(wave.time, wave["q"], DELAY_LEVEL * vdd, direction, *window) - t_edge
    except ScarpadError:
        return None
    target = vdd if direction == 1 else 0.0
    return moved if settled(wave.time, wave["q"], target, SETTLE_TOLERANCE * vdd, window[1]) else None


def rising_clock(wave, window, vdd):
    return crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, 1, *window)


def edges_step(clock, data, clock_ramp, data_ramp, stop):
    """Step of a clock and a data edge, moved earlier by whole largest
    steps until the first edge starts less than one step after START_NS.
    The quiet lead before a late edge costs as much as the edges, and a
    move by whole steps keeps the time points in phase with the edges, so
    that the run is the same."""
    largest = SEARCH_STEP_PS / 1000
    shift = largest * math.floor((min(clock, data) - START_NS) / largest)
    return Step((("tc", clock - shift), ("td", data - shift)), clock - shift,
                max(clock + clock_ramp, data + data_ramp) - shift, stop - shift)


def constraint_search(cell, ports, netlist, corner, kind, data_rises, clock_slew_ns, data_slew_ns, init, folder):
    """Setup or hold of a rising or falling data edge, the least value at
    which clock-to-Q stays within PUSH_OUT of its value far from the edge."""
    clock_ramp, data_ramp = ramp_ns(clock_slew_ns), ramp_ns(data_slew_ns)
    span = clock_ramp + data_ramp
    low, high = -span - 1.0, span + 2.0
    t_clock = START_NS + high + data_ramp + 1.0
    clock_half = t_clock + clock_ramp / 2
    stop = t_clock + clock_ramp + CONSTRAINT_WINDOW_NS

    # setup: data settles before the edge and Q follows it; hold: Q takes
    # the old data and the data moves after the edge
    if kind == "setup":
        q_start = 0 if data_rises else 1
        data_start = HIGH if not data_rises else LOW
    else:
        q_start = 1 if data_rises else 0
        data_start = LOW if data_rises else HIGH
    data_end = HIGH if data_start == LOW else LOW
    q_direction = 1 if q_start == 0 else -1
    text = (f"{cell.name} {kind} of {'rising' if data_rises else 'falling'} {cell.data} at {corner.name}, "
            f"clock slew {clock_slew_ns:g} ns, data slew {data_slew_ns:g} ns")
    body = deck(cell, ports, netlist, corner, text, f"pwl(0 {LOW} {{tc}} {LOW} {{tc+{clock_ramp * 1e-9:g}}} {HIGH})",
                f"pwl(0 {data_start} {{td}} {data_start} {{td+{data_ramp * 1e-9:g}}} {data_end})",
                CONSTRAINT_LOAD_PF, state_lines(cell, corner, q_start, 1 if data_start == HIGH else 0),
                params=[".param tc=1e-9 td=1e-9"]) + ".end\n"

    def step_at(value):
        offset = -value if kind == "setup" else value
        return edges_step(t_clock, clock_half + offset - data_ramp / 2, clock_ramp, data_ramp, stop)

    vdd = corner.vdd
    return edge_search(folder, body, text, init, low, high, step_at, vdd, q_direction,
                       lambda wave, window: rising_clock(wave, window, vdd))


def pulse_width_search(cell, ports, netlist, corner, high_pulse, clock_slew_ns, init, folder):
    """Least clock pulse, high or low, at 50 % of the supply, after which Q
    still follows D within PUSH_OUT of its clock-to-Q with a long pulse."""
    ramp = ramp_ns(clock_slew_ns)
    low, high = 0.001, 2 * ramp + 4.0
    t_first = START_NS + 1.0
    text = (f"{cell.name} {'high' if high_pulse else 'low'} clock pulse at {corner.name}, "
            f"clock slew {clock_slew_ns:g} ns")
    # A pulse narrower than the ramp is a triangle whose top is lower than
    # the supply; the corners are written so that their times never fall.
    first, ramp_s = t_first * 1e-9, ramp * 1e-9
    top_time = f"{{{first:g}+min({ramp_s:g},({ramp_s:g}+tw)/2)}}"
    top_end = f"{{{first:g}+max(tw,({ramp_s:g}+tw)/2)+1e-15}}"
    top = f"min(1,({ramp_s:g}+tw)/(2*{ramp_s:g}))"
    end = f"{{{first:g}+tw+{ramp_s:g}+2e-15}}"
    if high_pulse:
        clock = f"pwl(0 0 {first:g} 0 {top_time} {{vdd*{top}}} {top_end} {{vdd*{top}}} {end} 0)"
        states = state_lines(cell, corner, 0, 1)
    else:
        clock = (f"pwl(0 {{vdd}} {first:g} {{vdd}} {top_time} {{vdd*(1-{top})}} {top_end} {{vdd*(1-{top})}} "
                 f"{end} {{vdd}})")
        states = state_lines(cell, corner, 0, 0)
    body = deck(cell, ports, netlist, corner, text, clock, "{vdd}", CONSTRAINT_LOAD_PF, states,
                params=[".param tw=1e-9"]) + ".end\n"

    vdd = corner.vdd

    def launch(wave, window):
        # the rising clock edge that launches Q: the first for a high pulse,
        # the one after the fall for a low pulse
        if high_pulse:
            return rising_clock(wave, window, vdd)
        fall = crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, -1, *window)
        return crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, 1, fall, window[1])

    def step_at(width):
        return Step((("tw", width),), t_first, t_first + width + 2 * ramp,
                    t_first + high + 2 * ramp + CONSTRAINT_WINDOW_NS)

    return edge_search(folder, body, text, init, low, high, step_at, vdd, 1, launch)


# ----------------------------------------------------------------------------
# leakage and data pin capacitance
# ----------------------------------------------------------------------------

def leakage_state(cell, ports, netlist, corner, clock, data, q, init, folder):
    """Supply power in one state of clock, data and output."""
    text = f"{cell.name} leakage at {corner.name} with {cell.clock}={clock} {cell.data}={data} {cell.output}={q}"
    master = data if not clock else q
    body = deck(cell, ports, netlist, corner, text, HIGH if clock else LOW, HIGH if data else LOW, 0.0,
                state_lines(cell, corner, q, master))
    body += "\n".join([".control", "op", "let leak_power = -i(vvdd) * v(vdd)", "print leak_power", "print v(q)",
                       ".endc", ".end", ""])
    log = run_ngspice(folder, body, text, init)
    level = printed_value(log, "v(q)", text)
    if abs(level - (corner.vdd if q else 0.0)) > SETTLE_TOLERANCE * corner.vdd:
        raise ScarpadError(f"{text}: the operating point put Q at {level:g} V")
    return printed_value(log, "leak_power", text)


def data_charge(cell, ports, netlist, corner, slew_ns, init, folder):
    """Charge that the data source gives on a rising and a falling ramp,
    with the clock low so that the master follows."""
    ramp = ramp_ns(slew_ns)
    t1, t2 = START_NS, START_NS + ramp + SETTLE_NS_DATA
    stop = t2 + ramp + SETTLE_NS_DATA
    text = f"{cell.name} {cell.data} capacitance at {corner.name}"
    body = deck(cell, ports, netlist, corner, text, LOW, pwl([(0, LOW), (t1, LOW), (t1 + ramp, HIGH), (t2, HIGH),
                                                              (t2 + ramp, LOW)]), CONSTRAINT_LOAD_PF,
                state_lines(cell, corner, 0, 0))
    body += "\n".join([".control", "set wr_singlescale", f"tran {time_step_ps(slew_ns):g}p {stop + 0.5:g}n",
                       "wrdata wave.txt i(vd)", ".endc", ".end", ""])
    run_ngspice(folder, body, text, init)
    wave = Waveforms(folder / "wave.txt", ["data_current"])
    rise = -integral(wave.time, wave["data_current"], t1 * 1e-9, t2 * 1e-9)
    fall = integral(wave.time, wave["data_current"], t2 * 1e-9, stop * 1e-9)
    return {"rise": rise / corner.vdd, "fall": fall / corner.vdd}


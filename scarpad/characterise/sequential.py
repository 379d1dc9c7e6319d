# ----------------------------------------------------------------------------
# sequential.py    flip-flop: clock-to-Q, setup, hold, pulse width
# ----------------------------------------------------------------------------

from dataclasses import dataclass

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


@dataclass(frozen=True)
class FlipFlop:
    name: str
    clock: str
    data: str
    output: str
    slave: str          # inner node that holds the inverse of the output
    master: str         # inner node that follows the data while the clock is low


def settle_ns(load_pf):
    """Time for Q to settle after a clock edge, long enough for the slave
    node to swing a large load at the slow corner."""
    return 6.0 + 150.0 * load_pf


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
    step = max(time_step_ps(slew_ns), settle * 1000 / 2000)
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

def edge_search(folder, body, text, init, stop, low, high, parameter, measure):
    """Bisect a deck parameter in one ngspice session.  measure(wave) gives
    clock-to-Q of a step, or None where Q failed to follow."""
    results = {}
    with Session(folder, body, text, init) as session:
        def delay(value):
            if value not in results:
                step = len(results)
                session.run(["set wr_singlescale", f"alterparam {parameter(value)}", "reset",
                             f"tran {SEARCH_STEP_PS}p {stop + 0.5:g}n", f"wrdata step{step}.txt v(clk) v(q)"])
                results[value] = measure(Waveforms(folder / f"step{step}.txt", ["clk", "q"]))
            return results[value]

        reference = delay(high)
        if reference is None:
            raise ScarpadError(f"{text}: Q does not follow even at {high:g} ns")
        tolerance = (high - low) / 2 ** STEPS
        value = bisect(lambda v: delay(v) is not None and delay(v) <= PUSH_OUT * reference,
                       low, high, tolerance, name=text)
    return {"value": value, "reference": reference, "steps": len(results)}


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
    body = deck(cell, ports, netlist, corner, text, pwl([(0, LOW), (t_clock, LOW), (t_clock + clock_ramp, HIGH)]),
                f"pwl(0 {data_start} {{td}} {data_start} {{td+{data_ramp * 1e-9:g}}} {data_end})",
                CONSTRAINT_LOAD_PF, state_lines(cell, corner, q_start, 1 if data_start == HIGH else 0),
                params=[".param td=1e-9"]) + ".end\n"

    vdd = corner.vdd
    window = (t_clock * 1e-9, stop * 1e-9)

    def parameter(value):
        offset = -value if kind == "setup" else value
        return f"td={(clock_half + offset - data_ramp / 2) * 1e-9:.6e}"

    def measure(wave):
        return follows(wave, vdd, window, q_direction,
                       lambda w: crossing(w.time, w["clk"], DELAY_LEVEL * vdd, 1, *window))

    return edge_search(folder, body, text, init, stop, low, high, parameter, measure)


def pulse_width_search(cell, ports, netlist, corner, high_pulse, clock_slew_ns, init, folder):
    """Least clock pulse, high or low, at 50 % of the supply, after which Q
    still follows D within PUSH_OUT of its clock-to-Q with a long pulse."""
    ramp = ramp_ns(clock_slew_ns)
    low, high = 0.001, 2 * ramp + 4.0
    t_first = START_NS + 1.0
    stop = t_first + high + 2 * ramp + CONSTRAINT_WINDOW_NS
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
    window = (t_first * 1e-9, stop * 1e-9)

    def launch(wave):
        # the rising clock edge that launches Q: the first for a high pulse,
        # the one after the fall for a low pulse
        if high_pulse:
            return crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, 1, *window)
        fall = crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, -1, *window)
        return crossing(wave.time, wave["clk"], DELAY_LEVEL * vdd, 1, fall, window[1])

    return edge_search(folder, body, text, init, stop, low, high, lambda width: f"tw={width * 1e-9:.6e}",
                       lambda wave: follows(wave, vdd, window, 1, launch))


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


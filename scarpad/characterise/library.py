# ----------------------------------------------------------------------------
# library.py    characterise the cells, write one Liberty file per corner
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise import combinational as comb
from scarpad.characterise import constant
from scarpad.characterise import sequential as seq
from scarpad.characterise import three_state as tri
from scarpad.characterise.corners import load_corners
from scarpad.characterise.liberty import Cell, Pin, Power, Table, Timing, cell_text, library_text
from scarpad.characterise.runner import run_pool, write_spice_init

ROOT = Path(__file__).resolve().parent.parent.parent

# row-cell grid: input slew (ns) by load (pF)
ROW_SLEWS = [0.05, 0.15, 0.4, 1.0, 2.5]
ROW_LOADS = [0.002, 0.008, 0.03, 0.1, 0.3]
ROW_TEMPLATES = {
    "delay_5x5": ("lu_table_template", "input_net_transition", "total_output_net_capacitance",
                  ROW_SLEWS, ROW_LOADS),
    "energy_5x5": ("power_lut_template", "input_transition_time", "total_output_net_capacitance",
                   ROW_SLEWS, ROW_LOADS),
}

# flip-flop constraints: data slew by clock slew, and clock pulses by clock slew
CONSTRAINT_SLEWS = [0.05, 0.4, 2.5]
SEQUENTIAL_TEMPLATES = {
    "constraint_3x3": ("lu_table_template", "constrained_pin_transition", "related_pin_transition",
                       CONSTRAINT_SLEWS, CONSTRAINT_SLEWS),
    "pulse_3": ("lu_table_template", "constrained_pin_transition", None, CONSTRAINT_SLEWS, None),
}
DATA_CAPACITANCE_SLEW = 0.4

# output-driver grid: points of the kit's own Liberty for its 30 mA driver
DRIVER_SLEWS = [0.1, 0.64, 2.5]
DRIVER_LOADS = [2.0, 6.0, 14.0, 30.0]
DRIVER_TEMPLATES = {
    "delay_3x4": ("lu_table_template", "input_net_transition", "total_output_net_capacitance",
                  DRIVER_SLEWS, DRIVER_LOADS),
    "energy_3x4": ("power_lut_template", "input_transition_time", "total_output_net_capacitance",
                   DRIVER_SLEWS, DRIVER_LOADS),
}

# pin capacitance is taken at the middle of the grid
MIDDLE = (2, 2)
DRIVER_MIDDLE = (1, 2)

CELLS = {
    "hinv_x2": comb.OneInputCell("hinv_x2", "A", "Y", "!A", inverting=True),
    "hbuf_x4": comb.OneInputCell("hbuf_x4", "A", "X", "A", inverting=False),
    "htie": constant.TieCell("htie", high="HI", low="LO"),
    "hdff_x1": seq.FlipFlop("hdff_x1", "CLK", "D", "Q", slave="s1", master="m1"),
    **{name: constant.FillCell(name) for name in ("hfill_1", "hfill_2", "hfill_4")},
    **{name: tri.ThreeStateDriver(name, "A", "OE", "PAD", pull_up_gate="pg", pull_down_gate="ng")
       for name in ("odrv_dmin", "odrv_d1u", "odrv_d5u")},
}


def subcircuit_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ScarpadError(f"{name}: extracted netlist {netlist} not found (run signoff extract first)")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ScarpadError(f"{name}: {netlist} has no .subckt {name}")
    return match.group(1).split()


def lef_area(lef, name):
    lef = Path(lef)
    if not lef.is_file():
        raise ScarpadError(f"{name}: LEF {lef} not found")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise ScarpadError(f"{name}: {lef} has no SIZE")
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise ScarpadError(f"{name}: {lef} SIZE {match.group(1)} BY {match.group(2)} is not two numbers") from None


def one_input_tasks(cell, corner, netlist, work, init):
    netlist = Path(netlist).resolve()
    work = Path(work).resolve()
    ports = subcircuit_ports(netlist, cell.name)
    tasks = []
    for row, slew_ns in enumerate(ROW_SLEWS):
        for column, load_pf in enumerate(ROW_LOADS):
            folder = work / corner.name / cell.name / f"grid_{row}_{column}"
            tasks.append(((cell.name, corner.name, "grid", row, column), comb.grid_point,
                          (cell, ports, str(netlist), corner, slew_ns, load_pf, init, folder)))
    for level in (0, 1):
        folder = work / corner.name / cell.name / f"leakage_{level}"
        tasks.append(((cell.name, corner.name, "leakage", level), comb.leakage_point,
                      (cell, ports, str(netlist), corner, level, init, folder)))
    return tasks


def grid_table(template, quantity, point_at, leak_power, output_rises, vdd, slews=ROW_SLEWS, loads=ROW_LOADS):
    """A table on a grid: delay or slew in ns, or internal energy in pJ,
    which is the supply energy less leakage over the window and, on a
    rising output, the energy left in the load."""
    rows = []
    for row in range(len(slews)):
        values = []
        for column, load_pf in enumerate(loads):
            point = point_at(row, column)
            if quantity == "energy":
                energy = point["energy"] - leak_power * point["window"]
                if output_rises:
                    energy -= load_pf * 1e-12 * vdd ** 2
                values.append(energy * 1e12)
            else:
                values.append(point[quantity] * 1e9)
        rows.append(values)
    return Table(template, slews, loads, rows)


def one_input_cell(cell, corner, results, area):
    """Liberty cell from the grid and leakage results of one corner."""
    vdd = corner.vdd
    key = (cell.name, corner.name)
    leak = {level: results[key + ("leakage", level)] for level in (0, 1)}
    output_rises = "input_fall" if cell.inverting else "input_rise"
    output_falls = "input_rise" if cell.inverting else "input_fall"
    final_input = {"input_rise": 1, "input_fall": 0}

    def table(template, edge, quantity):
        return grid_table(template, quantity, lambda row, column: results[key + ("grid", row, column)][edge],
                          leak[final_input[edge]], edge == output_rises, vdd)

    timing = Timing(cell.input, "negative_unate" if cell.inverting else "positive_unate", {
        "cell_rise": table("delay_5x5", output_rises, "delay"),
        "rise_transition": table("delay_5x5", output_rises, "slew"),
        "cell_fall": table("delay_5x5", output_falls, "delay"),
        "fall_transition": table("delay_5x5", output_falls, "slew"),
    })
    power = Power(cell.input, {
        "rise_power": table("energy_5x5", output_rises, "energy"),
        "fall_power": table("energy_5x5", output_falls, "energy"),
    })
    middle = results[(cell.name, corner.name, "grid") + MIDDLE]
    rise_cap = middle["input_rise"]["charge"] / vdd * 1e12
    fall_cap = middle["input_fall"]["charge"] / vdd * 1e12
    input_pin = Pin(cell.input, "input", {"capacitance": (rise_cap + fall_cap) / 2,
                                         "rise_capacitance": rise_cap, "fall_capacitance": fall_cap,
                                         "max_transition": ROW_SLEWS[-1]})
    output_pin = Pin(cell.output, "output", {"function": cell.function, "max_capacitance": ROW_LOADS[-1]},
                     timings=[timing], powers=[power])
    when = {0: f"!{cell.input}", 1: cell.input}
    leakage = [(when[level], leak[level] * 1e12) for level in (0, 1)]
    return Cell(cell.name, area, [input_pin, output_pin], leakage)


def task_context(cell, corner, netlist, work):
    """The arguments that every run of a cell at a corner shares, the key
    of its results and its run folder."""
    netlist = Path(netlist).resolve()
    ports = subcircuit_ports(netlist, cell.name)
    return (cell, ports, str(netlist), corner), (cell.name, corner.name), Path(work).resolve() / corner.name / cell.name


def flip_flop_tasks(cell, corner, netlist, work, init):
    common, key, work = task_context(cell, corner, netlist, work)
    tasks = []
    for row, slew_ns in enumerate(ROW_SLEWS):
        for column, load_pf in enumerate(ROW_LOADS):
            tasks.append((key + ("grid", row, column), seq.clock_to_q_point,
                          common + (slew_ns, load_pf, init, work / f"grid_{row}_{column}")))
    for kind in ("setup", "hold"):
        for rises in (True, False):
            for row, data_slew in enumerate(CONSTRAINT_SLEWS):
                for column, clock_slew in enumerate(CONSTRAINT_SLEWS):
                    edge = "rise" if rises else "fall"
                    tasks.append((key + (kind, edge, row, column), seq.constraint_search,
                                  common + (kind, rises, clock_slew, data_slew, init,
                                            work / f"{kind}_{edge}_{row}_{column}")))
    for high in (True, False):
        for row, clock_slew in enumerate(CONSTRAINT_SLEWS):
            pulse = "high" if high else "low"
            tasks.append((key + ("pulse", pulse, row), seq.pulse_width_search,
                          common + (high, clock_slew, init, work / f"pulse_{pulse}_{row}")))
    for clock in (0, 1):
        for data in (0, 1):
            for q in (0, 1):
                tasks.append((key + ("leakage", clock, data, q), seq.leakage_state,
                              common + (clock, data, q, init, work / f"leakage_{clock}{data}{q}")))
    tasks.append((key + ("data_capacitance",), seq.data_charge,
                  common + (DATA_CAPACITANCE_SLEW, init, work / "data_capacitance")))
    return tasks


def flip_flop_cell(cell, corner, results, area):
    """Liberty cell of a rising-edge flip-flop from its results at one corner."""
    vdd = corner.vdd
    key = (cell.name, corner.name)

    def leakage(clock, data, q):
        return results[key + ("leakage", clock, data, q)]

    # after Q rises the clock and data are high; after it falls the data is low
    after = {"rise": leakage(1, 1, 1), "fall": leakage(1, 0, 0)}

    def table(template, edge, quantity):
        return grid_table(template, quantity, lambda row, column: results[key + ("grid", row, column)][edge],
                          after[edge], edge == "rise", vdd)

    def constraint_table(kind, edge):
        rows = [[results[key + (kind, edge, row, column)]["value"] for column in range(len(CONSTRAINT_SLEWS))]
                for row in range(len(CONSTRAINT_SLEWS))]
        return Table("constraint_3x3", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rows)

    def pulse_table(pulse):
        return Table("pulse_3", CONSTRAINT_SLEWS, None,
                     [[results[key + ("pulse", pulse, row)]["value"] for row in range(len(CONSTRAINT_SLEWS))]])

    clock_to_q = Timing(cell.clock, "non_unate", {
        "cell_rise": table("delay_5x5", "rise", "delay"),
        "rise_transition": table("delay_5x5", "rise", "slew"),
        "cell_fall": table("delay_5x5", "fall", "delay"),
        "fall_transition": table("delay_5x5", "fall", "slew"),
    }, kind="rising_edge")
    power = Power(cell.clock, {"rise_power": table("energy_5x5", "rise", "energy"),
                               "fall_power": table("energy_5x5", "fall", "energy")})
    setup = Timing(cell.clock, None, {"rise_constraint": constraint_table("setup", "rise"),
                                      "fall_constraint": constraint_table("setup", "fall")}, kind="setup_rising")
    hold = Timing(cell.clock, None, {"rise_constraint": constraint_table("hold", "rise"),
                                     "fall_constraint": constraint_table("hold", "fall")}, kind="hold_rising")
    pulse = Timing(cell.clock, None, {"rise_constraint": pulse_table("high"),
                                      "fall_constraint": pulse_table("low")}, kind="min_pulse_width")

    middle = results[key + ("grid",) + MIDDLE]
    clock_rise = middle["rise"]["clock_charge"] / vdd * 1e12
    clock_fall = middle["clock_fall_charge"] / vdd * 1e12
    data = results[key + ("data_capacitance",)]
    data_rise, data_fall = data["rise"] * 1e12, data["fall"] * 1e12
    clock_pin = Pin(cell.clock, "input", {"clock": True, "capacitance": (clock_rise + clock_fall) / 2,
                                         "rise_capacitance": clock_rise, "fall_capacitance": clock_fall,
                                         "max_transition": ROW_SLEWS[-1]}, timings=[pulse])
    data_pin = Pin(cell.data, "input", {"capacitance": (data_rise + data_fall) / 2, "rise_capacitance": data_rise,
                                       "fall_capacitance": data_fall, "max_transition": ROW_SLEWS[-1]},
                   timings=[setup, hold])
    output_pin = Pin(cell.output, "output", {"function": "IQ", "max_capacitance": ROW_LOADS[-1]},
                     timings=[clock_to_q], powers=[power])
    level = {0: "!", 1: ""}
    states = [(f"{level[c]}{cell.clock}&{level[d]}{cell.data}&{level[q]}{cell.output}", leakage(c, d, q) * 1e12)
              for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return Cell(cell.name, area, [clock_pin, data_pin, output_pin], states,
                flip_flop={"clocked_on": cell.clock, "next_state": cell.data})


def tie_tasks(cell, corner, netlist, work, init):
    common, key, work = task_context(cell, corner, netlist, work)
    return [(key + ("operating_point",), constant.tie_point, common + (init, work / "operating_point"))]


def tie_cell(cell, corner, results, area):
    """Liberty cell of a tie cell: constant outputs, no arcs, one leakage."""
    point = results[(cell.name, corner.name, "operating_point")]
    pins = [Pin(cell.high, "output", {"function": "1"}), Pin(cell.low, "output", {"function": "0"})]
    return Cell(cell.name, area, pins, [(None, point["leakage"] * 1e12)])


def fill_cell(cell, area):
    """Liberty cell of a fill cell: its area, and no pin but the supplies,
    which this library leaves out."""
    return Cell(cell.name, area, [], [])


def driver_tasks(cell, corner, netlist, dc_netlist, work, init):
    """Runs of a three-state driver; leakage on the capacitance-only
    netlist dc_netlist, whose node order is stable between extractions."""
    common, key, work = task_context(cell, corner, netlist, work)
    tasks = []
    for row, slew_ns in enumerate(DRIVER_SLEWS):
        for column, load_pf in enumerate(DRIVER_LOADS):
            tasks.append((key + ("data", row, column), tri.data_point,
                          common + (slew_ns, load_pf, init, work / f"data_{row}_{column}")))
            tasks.append((key + ("enable", row, column), tri.enable_point,
                          common + (slew_ns, load_pf, init, work / f"enable_{row}_{column}")))
        tasks.append((key + ("disable", row), tri.disable_point, common + (slew_ns, init, work / f"disable_{row}")))
    tasks.append((key + ("pad_charge",), tri.pad_charge_point, common + (init, work / "pad_charge")))
    dc_netlist = Path(dc_netlist).resolve()
    if subcircuit_ports(dc_netlist, cell.name) != common[1]:
        raise ScarpadError(f"{cell.name}: {dc_netlist} has other ports than {netlist}")
    for data in (0, 1):
        for enable in (0, 1):
            tasks.append((key + ("leakage", data, enable), tri.leakage_point,
                          (cell, common[1], str(dc_netlist), corner, data, enable, init,
                           work / f"leakage_{data}{enable}")))
    return tasks


def served_keys(key):
    """Table entries that the result of a run serves.  A disable run holds
    PAD with a source, so the load has no part in it, and its one run at a
    slew serves every load of the table."""
    if key[2] == "disable" and len(key) == 4:
        return [key + (column,) for column in range(len(DRIVER_LOADS))]
    return [key]


def driver_cell(cell, corner, results, area):
    """Liberty cell of a three-state driver: data arcs with the output
    enabled, enable arcs that start at the other rail, disable arcs to the
    turn-off of the output device that held PAD."""
    vdd = corner.vdd
    key = (cell.name, corner.name)

    def leakage(data, enable):
        return results[key + ("leakage", data, enable)]

    # enabled, after the output has risen or fallen
    after = {"rise": leakage(1, 1), "fall": leakage(0, 1)}

    def table(group, template, edge, quantity):
        return grid_table(template, quantity, lambda row, column: results[key + (group, row, column)][edge],
                          after[edge], edge == "rise", vdd, DRIVER_SLEWS, DRIVER_LOADS)

    def disable_table(data, quantity):
        rows = [[results[key + ("disable", row, column)][data][quantity] * 1e9
                 for column in range(len(DRIVER_LOADS))] for row in range(len(DRIVER_SLEWS))]
        return Table("delay_3x4", DRIVER_SLEWS, DRIVER_LOADS, rows)

    def edge_tables(group):
        return {"cell_rise": table(group, "delay_3x4", "rise", "delay"),
                "rise_transition": table(group, "delay_3x4", "rise", "slew"),
                "cell_fall": table(group, "delay_3x4", "fall", "delay"),
                "fall_transition": table(group, "delay_3x4", "fall", "slew")}

    def energy_tables(group):
        return {"rise_power": table(group, "energy_3x4", "rise", "energy"),
                "fall_power": table(group, "energy_3x4", "fall", "energy")}

    data_arc = Timing(cell.data, "positive_unate", edge_tables("data"))
    enable_arc = Timing(cell.enable, "positive_unate", edge_tables("enable"), kind="three_state_enable")
    # a disable from low is a rise to Z, from high a fall to Z; its
    # transition is the turn-off edge of the gate that released PAD
    disable_arc = Timing(cell.enable, "negative_unate", {
        "cell_rise": disable_table(0, "delay"),
        "rise_transition": disable_table(0, "slew"),
        "cell_fall": disable_table(1, "delay"),
        "fall_transition": disable_table(1, "slew"),
    }, kind="three_state_disable")
    powers = [Power(cell.data, energy_tables("data")), Power(cell.enable, energy_tables("enable"))]

    data_point = results[key + ("data",) + DRIVER_MIDDLE]
    enable_point = results[key + ("enable",) + DRIVER_MIDDLE]
    data_rise = data_point["rise"]["charge"] / vdd * 1e12
    data_fall = data_point["fall"]["charge"] / vdd * 1e12
    enable_rise = (enable_point["rise"]["charge"] + enable_point["fall"]["charge"]) / 2 / vdd * 1e12
    enable_fall = results[key + ("disable",) + DRIVER_MIDDLE]["charge"] / vdd * 1e12
    pad = results[key + ("pad_charge",)]
    pad_rise, pad_fall = pad["rise"] / vdd * 1e12, pad["fall"] / vdd * 1e12

    def input_pin(name, rise, fall):
        return Pin(name, "input", {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                   "fall_capacitance": fall, "max_transition": DRIVER_SLEWS[-1]})

    output_pin = Pin(cell.output, "output", {"function": cell.data, "three_state": f"!{cell.enable}",
                                             "capacitance": (pad_rise + pad_fall) / 2,
                                             "rise_capacitance": pad_rise, "fall_capacitance": pad_fall,
                                             "max_capacitance": DRIVER_LOADS[-1]},
                     timings=[data_arc, enable_arc, disable_arc], powers=powers)
    level = {0: "!", 1: ""}
    states = [(f"{level[data]}{cell.data}&{level[enable]}{cell.enable}", leakage(data, enable) * 1e12)
              for data in (0, 1) for enable in (0, 1)]
    return Cell(cell.name, area, [input_pin(cell.data, data_rise, data_fall),
                                  input_pin(cell.enable, enable_rise, enable_fall), output_pin], states)


def characterise(names, out, work, extracted, lef_dir, jobs=None):
    corners = load_corners()
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise ScarpadError(f"no characterisation recipe for {', '.join(unknown)}")
    work, out = Path(work), Path(out)
    init = write_spice_init(work / "spice")
    keyed = []
    for corner in corners:
        for name in names:
            recipe = CELLS[name]
            netlist = Path(extracted) / f"{name}.spice"
            if isinstance(recipe, constant.FillCell):
                continue
            if isinstance(recipe, seq.FlipFlop):
                keyed += flip_flop_tasks(recipe, corner, netlist, work, init)
            elif isinstance(recipe, constant.TieCell):
                keyed += tie_tasks(recipe, corner, netlist, work, init)
            elif isinstance(recipe, tri.ThreeStateDriver):
                keyed += driver_tasks(recipe, corner, netlist, Path(extracted) / "dc" / f"{name}.spice", work, init)
            else:
                keyed += one_input_tasks(recipe, corner, netlist, work, init)
    results = run_pool([(function, arguments) for _, function, arguments in keyed], jobs or os.cpu_count())
    by_key = {served: result for (key, _, _), result in zip(keyed, results) for served in served_keys(key)}
    records = cpu_records(work, {Path(arguments[-1]) for _, _, arguments in keyed})

    written = []
    for corner in corners:
        for name in names:
            recipe, area = CELLS[name], lef_area(Path(lef_dir) / f"{name}.lef", name)
            if isinstance(recipe, constant.FillCell):
                cell = fill_cell(recipe, area)
            elif isinstance(recipe, seq.FlipFlop):
                cell = flip_flop_cell(recipe, corner, by_key, area)
            elif isinstance(recipe, constant.TieCell):
                cell = tie_cell(recipe, corner, by_key, area)
            elif isinstance(recipe, tri.ThreeStateDriver):
                cell = driver_cell(recipe, corner, by_key, area)
            else:
                cell = one_input_cell(recipe, corner, by_key, area)
            path = fragment_path(out, corner, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(cell_text(cell))
            written.append(path)
    return written, records


# ----------------------------------------------------------------------------
# core time from the runner's records
# ----------------------------------------------------------------------------

GRID_INDEX = re.compile(r"(_\d+)+$")


def run_kind(folder_name):
    """Kind of a run from its folder's name, less its grid indices."""
    return GRID_INDEX.sub("", folder_name)


def cpu_records(work, folders=None):
    """Core seconds and run count by (cell, corner, kind) from the
    cpu_seconds records under work/CORNER/CELL/RUN, sub-runs included;
    folders, where given, limits them to those run folders."""
    work = Path(work)
    if folders is None:
        folders = {path for path in work.glob("*/*/*") if path.is_dir()}
    records = {}
    for folder in sorted(folders):
        files = sorted(Path(folder).rglob("cpu_seconds"))
        if not files:
            raise ScarpadError(f"run folder {folder} holds no cpu_seconds record")
        seconds = 0.0
        for path in files:
            try:
                seconds += float(path.read_text())
            except ValueError:
                raise ScarpadError(f"{path}: {path.read_text().strip()!r} is not a number of seconds") from None
        corner, cell, run = Path(folder).resolve().relative_to(work.resolve()).parts
        key = (cell, corner, run_kind(run))
        count, total = records.get(key, (0, 0.0))
        records[key] = (count + len(files), total + seconds)
    return records


def cpu_lines(records):
    """Table of core seconds by cell, corner and kind, with totals."""
    lines = [f"{'cell':12s} {'corner':6s} {'kind':18s} {'runs':>5s} {'core s':>9s}"]
    by_cell = {}
    for (cell, corner, kind), (count, seconds) in sorted(records.items()):
        lines.append(f"{cell:12s} {corner:6s} {kind:18s} {count:5d} {seconds:9.1f}")
        by_cell[cell] = by_cell.get(cell, 0.0) + seconds
    for cell, seconds in sorted(by_cell.items()):
        lines.append(f"{cell:12s} {'all':6s} {'all':18s} {'':5s} {seconds:9.1f}  ({seconds / 60:.2f} core-minutes)")
    total = sum(by_cell.values())
    lines.append(f"{'total':12s} {'':6s} {'':18s} {'':5s} {total:9.1f}  ({total / 60:.2f} core-minutes)")
    return lines


def fragment_path(out, corner, name):
    return Path(out) / "cells" / corner.liberty_name / f"{name}.lib"


def assemble(out):
    """One Liberty file per corner from the cell groups that characterise
    wrote, every cell with a recipe in the order of CELLS."""
    written = []
    for corner in load_corners():
        missing = [name for name in CELLS if not fragment_path(out, corner, name).is_file()]
        if missing:
            raise ScarpadError(f"{corner.liberty_name}: {', '.join(missing)} not characterised "
                               f"(no {fragment_path(out, corner, missing[0])})")
        texts = [fragment_path(out, corner, name).read_text() for name in CELLS]
        path = Path(out) / f"{corner.liberty_name}.lib"
        path.write_text(library_text(corner, texts, {**ROW_TEMPLATES, **SEQUENTIAL_TEMPLATES, **DRIVER_TEMPLATES}))
        written.append(path)
    return written

# ----------------------------------------------------------------------------
# library.py    characterise the cells, write one Liberty file per corner
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise import combinational as comb
from scarpad.characterise.corners import load_corners
from scarpad.characterise.liberty import Cell, Pin, Power, Table, Timing, library_text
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

# pin capacitance is taken at the middle of the grid
MIDDLE = (2, 2)

CELLS = {
    "hinv_x2": comb.OneInputCell("hinv_x2", "A", "Y", "!A", inverting=True),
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
    return float(match.group(1)) * float(match.group(2))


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


def one_input_cell(cell, corner, results, area):
    """Liberty cell from the grid and leakage results of one corner."""
    vdd = corner.vdd
    leak = {level: results[(cell.name, corner.name, "leakage", level)] for level in (0, 1)}
    output_rises = "input_fall" if cell.inverting else "input_rise"
    output_falls = "input_rise" if cell.inverting else "input_fall"
    final_input = {"input_rise": 1, "input_fall": 0}

    def table(template, edge, quantity):
        rows = []
        for row in range(len(ROW_SLEWS)):
            values = []
            for column, load_pf in enumerate(ROW_LOADS):
                point = results[(cell.name, corner.name, "grid", row, column)][edge]
                if quantity == "delay":
                    values.append(point["delay"] * 1e9)
                elif quantity == "slew":
                    values.append(point["slew"] * 1e9)
                else:
                    energy = point["energy"] - leak[final_input[edge]] * point["window"]
                    if point["output_direction"] == 1:
                        energy -= load_pf * 1e-12 * vdd ** 2
                    values.append(energy * 1e12)
            rows.append(values)
        return Table(template, ROW_SLEWS, ROW_LOADS, rows)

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
            keyed += one_input_tasks(CELLS[name], corner, Path(extracted) / f"{name}.spice", work, init)
    results = run_pool([(function, arguments) for _, function, arguments in keyed], jobs or os.cpu_count())
    by_key = {key: result for (key, _, _), result in zip(keyed, results)}

    # core time per cell, from each run's own record
    seconds = {name: 0.0 for name in names}
    for key, _, arguments in keyed:
        seconds[key[0]] += float((Path(arguments[-1]) / "cpu_seconds").read_text())

    written = []
    for corner in corners:
        cells = [one_input_cell(CELLS[name], corner, by_key, lef_area(Path(lef_dir) / f"{name}.lef", name))
                 for name in names]
        path = out / f"{corner.liberty_name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library_text(corner, cells, ROW_TEMPLATES))
        written.append(path)
    return written, seconds

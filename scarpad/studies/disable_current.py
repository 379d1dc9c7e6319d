# ----------------------------------------------------------------------------
# disable_current.py    odrv disable timed by the drain current
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from scarpad import ScarpadError
from scarpad.liberty_read import read_liberty, table_index, table_values

WAVE_FILE = "odrv_disable.txt"
POINTS = ("mid", "heavy")
EDGES = ("from_low", "from_high")
ENABLE_LEVEL = 0.5
CURRENT_SHARE = 0.1

# a disable from low is the rise table, from high the fall table
TABLES = {"from_low": "cell_rise", "from_high": "cell_fall"}

# The disables from low and from high differ by 18 to 27 % at the compared
# points, so a swapped edge must fall outside a band narrower than that.
DISABLE_BAND = 1.05


# ----------------------------------------------------------------------------
# bench waveforms
# ----------------------------------------------------------------------------

def read_vectors(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"waveform file {path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ScarpadError(f"{path}: {len(lines)} lines, expected a header and at least two rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise ScarpadError(f"{path}: a vector name repeats in the header")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ScarpadError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise ScarpadError(f"{path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ScarpadError(f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise ScarpadError(f"{path}: no time column")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ScarpadError(f"{path}: time runs backwards")
    return columns


def vector(vectors, name, label):
    if name not in vectors:
        raise ScarpadError(f"{label}: no vector {name}")
    return vectors[name]


def first_crossing(time, values, level, after):
    """First time at or after `after` at which values fall through level,
    by linear interpolation, or None."""
    for index in range(len(time) - 1):
        high, low = values[index], values[index + 1]
        if high > level >= low:
            when = time[index] + (high - level) * (time[index + 1] - time[index]) / (high - low)
            if when >= after:
                return when
    return None


def disable_delay(time, enable, current, vdd, label):
    """Time from OE falling through 50 % of the supply to the drain current
    falling to 10 % of its value at the run's start, in seconds."""
    t_enable = first_crossing(time, enable, ENABLE_LEVEL * vdd, time[0])
    if t_enable is None:
        raise ScarpadError(f"{label}: OE does not fall through {ENABLE_LEVEL * vdd:.4g} V")
    before = current[0]
    if before == 0:
        raise ScarpadError(f"{label}: no drain current before the edge")
    share = [value / before for value in current]
    early = first_crossing(time, share, CURRENT_SHARE, time[0])
    if early is not None and early < t_enable:
        raise ScarpadError(f"{label}: drain current falls to {CURRENT_SHARE:.0%} at {early * 1e9:.4g} ns, "
                           f"before OE reaches {ENABLE_LEVEL:.0%} at {t_enable * 1e9:.4g} ns")
    t_off = first_crossing(time, share, CURRENT_SHARE, t_enable)
    if t_off is None:
        raise ScarpadError(f"{label}: drain current never falls to {CURRENT_SHARE:.0%} of "
                           f"{before * 1e3:.4g} mA after OE falls")
    return t_off - t_enable


def bench_delays(path, vdd):
    """Disable delay of every point and edge of the odrv_disable bench, in ns."""
    vectors = read_vectors(path)
    time = vectors["time"]
    delays = {}
    for point in POINTS:
        enable = vector(vectors, f"v(oe_{point})", path)
        for edge in EDGES:
            name = f"{point}_{edge}"
            current = vector(vectors, f"i(v{name})", path)
            delays[f"{name}_ns"] = 1e9 * disable_delay(time, enable, current, vdd, f"{path} {name}")
    return delays


# ----------------------------------------------------------------------------
# the Liberty's disable tables
# ----------------------------------------------------------------------------

@dataclass
class DisableTable:
    slews: list             # ns, rows
    loads: list             # pF, columns
    values: list            # ns


def disable_tables(path, cell_name):
    """The disable table of each edge of a cell in a Liberty file."""
    library = read_liberty(path)
    name = f"{Path(path).name} {cell_name}"
    cell = library.child("cell", cell_name)
    if cell is None:
        raise ScarpadError(f"{name}: no such cell")
    found = [timing for pin in cell.children("pin") for timing in pin.children("timing")
             if timing.attributes.get("timing_type") == "three_state_disable"]
    if len(found) != 1:
        raise ScarpadError(f"{name}: {len(found)} three_state_disable arcs, expected one")
    tables = {}
    for edge, kind in TABLES.items():
        table = found[0].child(kind)
        if table is None:
            raise ScarpadError(f"{name}: the disable arc has no {kind}")
        template = library.child("lu_table_template", table.arguments[0] if table.arguments else None)
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2")) if template else None
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise ScarpadError(f"{name}: {kind} is not indexed by input slew and load")
        tables[edge] = DisableTable(table_index(table, "index_1", name), table_index(table, "index_2", name),
                                    table_values(table, name))
    return tables


def grid_points(table):
    """Row and column of the table's middle, and of its fastest slew into
    its largest load."""
    return {"mid": (len(table.slews) // 2, len(table.loads) // 2), "heavy": (0, len(table.loads) - 1)}


def disable_agrees(liberty, simulated):
    if liberty <= 0:
        raise ScarpadError(f"Liberty disable delay {liberty} is not positive")
    return liberty / DISABLE_BAND <= simulated <= liberty * DISABLE_BAND


# ----------------------------------------------------------------------------
# post script of the bench
# ----------------------------------------------------------------------------

def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder or not supply:
            raise ScarpadError("SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them for a post script")
        try:
            vdd = float(supply)
        except ValueError:
            raise ScarpadError(f"SIGNOFF_VDD '{supply}' is not a number") from None
        delays = bench_delays(Path(folder) / WAVE_FILE, vdd)
    except ScarpadError as error:
        print(f"odrv_disable: {error}", file=sys.stderr)
        return 1
    for name, value in delays.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

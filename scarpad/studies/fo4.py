# ----------------------------------------------------------------------------
# fo4.py    fanout-of-four delay from a Liberty file's tables
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from scarpad import ScarpadError
from scarpad.liberty_read import read_liberty, table_index, table_values

STEPS = 30
CONVERGED = 1e-4


@dataclass
class Fo4:
    load: float             # pF
    slew: float             # ns, the stage's own transition, averaged
    rise: float             # ns
    fall: float             # ns

    @property
    def delay(self):
        return (self.rise + self.fall) / 2


def interpolate(table, index_1, index_2, x, y, name):
    """Bilinear value of a table at (x, y), inside its index range only."""
    for value, index, what in ((x, index_1, "input slew"), (y, index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise ScarpadError(f"{name}: {what} {value:.4g} lies outside the table, {index[0]:g} to {index[-1]:g}")
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x) if x < index_1[-1] else len(index_1) - 2
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y) if y < index_2[-1] else len(index_2) - 2
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def fo4(path, cell_name, input_pin, output_pin):
    """Delay of the cell into four copies of its own input, at the slew
    that the cell itself gives, found by fixed-point steps."""
    library = read_liberty(path)
    name = f"{path} {cell_name}"
    cell = library.child("cell", cell_name)
    if cell is None:
        raise ScarpadError(f"{name}: no such cell")
    pin_in, pin_out = cell.child("pin", input_pin), cell.child("pin", output_pin)
    if pin_in is None or pin_out is None:
        raise ScarpadError(f"{name}: no pin {input_pin if pin_in is None else output_pin}")
    if "capacitance" not in pin_in.attributes:
        raise ScarpadError(f"{name}: pin {input_pin} has no capacitance")
    load = 4 * float(pin_in.attributes["capacitance"])
    timing = next((group for group in pin_out.children("timing")
                   if group.attributes.get("related_pin") == input_pin), None)
    if timing is None:
        raise ScarpadError(f"{name}: no timing from {input_pin} to {output_pin}")
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timing.child(kind)
        if group is None:
            raise ScarpadError(f"{name}: no {kind}")
        index_1 = table_index(group, "index_1", name)
        index_2 = table_index(group, "index_2", name)
        tables[kind] = (table_values(group, name), index_1, index_2)

    def at(kind, slew):
        table, index_1, index_2 = tables[kind]
        return interpolate(table, index_1, index_2, slew, load, f"{name} {kind}")

    slew = tables["cell_rise"][1][0]
    for _ in range(STEPS):
        following = (at("rise_transition", slew) + at("fall_transition", slew)) / 2
        if abs(following - slew) <= CONVERGED * slew:
            return Fo4(load, following, at("cell_rise", following), at("cell_fall", following))
        slew = following
    raise ScarpadError(f"{name}: slew has not settled after {STEPS} steps")

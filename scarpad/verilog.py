# ----------------------------------------------------------------------------
# verilog.py    cell models with specify delays from the Liberty
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from scarpad import ScarpadError
from scarpad.liberty_read import read_liberty, table_values

ROOT = Path(__file__).resolve().parent.parent
FUNCTIONS = ROOT / "verilog" / "functions"


DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def timing_arcs(library, cell_name, name):
    """{(timing type, related pin, pin): {table kind: rows}} of one cell,
    or None where the library has no such cell."""
    cell = library.child("cell", cell_name)
    if cell is None:
        return None
    arcs = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            wanted = CONSTRAINT_TABLES if kind in ("setup_rising", "hold_rising", "min_pulse_width") \
                else DELAY_TABLES
            tables = {table: timing.child(table) for table in wanted}
            if related is None or None in tables.values():
                raise ScarpadError(f"{name}: {cell_name}/{pin.arguments[0]} has a {kind} timing group without "
                                   f"related_pin or {' or '.join(wanted)}")
            arcs[(kind, related, pin.arguments[0])] = {table: table_values(group, name)
                                                      for table, group in tables.items()}
    return arcs


def middle(values):
    return values[len(values) // 2][len(values[0]) // 2]


def flat(rows):
    return [entry for row in rows for entry in row]


def within_every_corner(value, per_corner, key, tables):
    """The value, moved into the range that every corner's tables share;
    where the corners share none, the typical value as it is."""
    low = max(min(min(flat(arcs[key][table])) for table in tables) for arcs in per_corner.values())
    high = min(max(max(flat(arcs[key][table])) for table in tables) for arcs in per_corner.values())
    if low > high:
        return value
    return min(max(value, low), high)


def specify_lines(cell_name, libraries, data_pin=None):
    """Delays at the middle of the typical tables, checked against the
    range of every corner's table; constraints likewise, the larger of the
    rising and falling data edge."""
    per_corner = {Path(path).name: timing_arcs(read_liberty(path), cell_name, Path(path).name)
                  for path in libraries}
    present = [name for name, arcs in per_corner.items() if arcs is not None]
    if not present:
        return []
    if len(present) != len(per_corner):
        absent = ", ".join(name for name, arcs in per_corner.items() if arcs is None)
        raise ScarpadError(f"{cell_name}: in {', '.join(present)} but not in {absent}")
    typical = per_corner[Path(libraries[0]).name]
    for name, arcs in per_corner.items():
        if set(arcs) != set(typical):
            raise ScarpadError(f"{cell_name}: {name} has arcs {sorted(arcs)}, the typical library {sorted(typical)}")
    if not typical:
        return []

    def checked_middle(key, table):
        kind, related, pin = key
        value = middle(typical[key][table])
        for name, arcs in per_corner.items():
            entries = flat(arcs[key][table])
            if not min(entries) <= value <= max(entries):
                raise ScarpadError(f"{cell_name}: {kind} of {pin} from {related}: {table} {value} ns "
                                   f"lies outside the table of {name}")
        return f"{value:.3f}"

    lines = ["", "  specify"]
    for key, tables in typical.items():
        kind, related, pin = key
        what = f"{cell_name}: {kind} of {pin} from {related}"
        if kind in ("combinational", "rising_edge"):
            delays = [checked_middle(key, table) for table in DELAY_TABLES]
            if kind == "combinational":
                lines.append(f"    ({related} => {pin}) = ({', '.join(delays)});")
            else:
                if data_pin is None:
                    raise ScarpadError(f"{what}: no data pin for the edge path")
                lines.append(f"    (posedge {related} => ({pin} +: {data_pin})) = ({', '.join(delays)});")
            continue
        if kind in ("three_state_enable", "three_state_disable"):
            enable_key = ("three_state_enable", related, pin)
            disable_key = ("three_state_disable", related, pin)
            if enable_key not in typical or disable_key not in typical:
                raise ScarpadError(f"{what}: a three-state output needs both the enable and the disable arc")
            if kind == "three_state_disable":
                continue
            # The disable tables hardly move with the load, so the middle of
            # the typical table can miss the slow corner's range: each delay
            # is moved into the range that every corner's table shares.
            rise, fall, to_z_from_low, to_z_from_high = (
                f"{within_every_corner(middle(typical[arc][table]), per_corner, arc, (table,)):.3f}"
                for arc, table in ((enable_key, "cell_rise"), (enable_key, "cell_fall"),
                                   (disable_key, "cell_rise"), (disable_key, "cell_fall")))
            # six delays: 0-1 and 1-0 as the enable, then 0-z, z-1, 1-z, z-0
            delays = [rise, fall, to_z_from_low, rise, to_z_from_high, fall]
            lines.append(f"    ({related} => {pin}) = ({', '.join(delays)});")
            continue
        if kind == "min_pulse_width":
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                value = within_every_corner(middle(tables[table]), per_corner, key, (table,))
                lines.append(f"    $width({edge} {related}, {value:.3f});")
            continue
        value = max(middle(tables[table]) for table in CONSTRAINT_TABLES)
        value = within_every_corner(value, per_corner, key, CONSTRAINT_TABLES)
        if kind == "setup_rising":
            lines.append(f"    $setup({pin}, posedge {related}, {value:.3f});")
        elif kind == "hold_rising":
            lines.append(f"    $hold(posedge {related}, {pin}, {value:.3f});")
        else:
            raise ScarpadError(f"{what}: no Verilog form for this timing type")
    lines.append("  endspecify")
    return lines


def next_state_pin(library_path, cell_name):
    cell = read_liberty(library_path).child("cell", cell_name)
    flip_flop = cell.child("ff") if cell is not None else None
    return flip_flop.attributes.get("next_state") if flip_flop is not None else None


def cell_model(cell_name, libraries, functions=FUNCTIONS):
    source = Path(functions) / f"{cell_name}.v"
    if not source.is_file():
        raise ScarpadError(f"{cell_name}: function body {source} not found")
    body = source.read_text()
    if len(re.findall(r"\bendmodule\b", body)) != 1:
        raise ScarpadError(f"{cell_name}: {source} must hold exactly one module")
    names = ", ".join(Path(path).name for path in libraries)
    shown = source.relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    header = f"// generated by scarpad.verilog from {shown} and {names}; do not edit\n"
    specify = specify_lines(cell_name, libraries, next_state_pin(libraries[0], cell_name))
    if specify:
        body = re.sub(r"^(\s*)endmodule\b", "\n".join(specify) + "\n\\1endmodule", body, count=1, flags=re.MULTILINE)
    return header + body


def write_models(cells, libraries, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell_name in cells:
        path = out / f"{cell_name}.v"
        path.write_text(cell_model(cell_name, libraries))
        written.append(path)
    return written

# ----------------------------------------------------------------------------
# hdff.py    rising-edge master-slave D flip-flop, Metal1 only
# ----------------------------------------------------------------------------

from scarpad import ScarpadError
from scarpad.geometry import Rect, centred
from scarpad.template import RowTemplate

# Columns on the Metal2 pitch, left to right: ("D", NMOS net, PMOS net) is a
# diffusion, ("G", net) a gate shared by both devices, ("E",) a break in the
# Activ that may hold a poly jumper.  xn, xp, yn and yp are the uncontacted
# middle nodes of the two clocked feedback inverters.
COLUMNS = [
    ("E",), ("E",),
    ("D", "D", "VDD"), ("G", "CN"), ("D", "M1", "xp"), ("G", "M2"), ("D", "xn", "M1"),
    ("G", "CP"), ("D", "VSS", "D"), ("E",), ("D", "VSS", "VDD"), ("G", "M1"),
    ("D", "M2", "M2"), ("E",), ("D", "M2", "VDD"), ("G", "CP"), ("D", "S1", "yp"),
    ("G", "S2"), ("D", "yn", "S1"), ("G", "CN"), ("D", "VSS", "M2"), ("E",),
    ("D", "VSS", "VDD"), ("G", "S1"), ("D", "S2", "S2"), ("E",),
    ("D", "CP", "CP"), ("G", "CN"), ("D", "VSS", "VDD"), ("G", "CLK"), ("D", "CN", "CN"),
]

# Metal1 on the track grid, top row first (y = 4.20 down to 0.84), one
# character per column.  The map was found with tools/route_hdff.py.
ROUTES = [
    "..+AAAADD.+BB.+SSSS.B.+.QPP.+NN",
    "AAAADDDDBBBB...S....B...QP.NNN.",
    "ADDDDBBBB..B.SSS.BBBBQQQQP.N...",
    "A..........BBBBBBBNNNNNNNNNN...",
    "AAANNNNNNNNNNNNNNNNPPPPPPP.....",
    "..AAAAAAAAAAPPPPPPPPQQQQQP.....",
    ".D.A.B.PPPPPPS...QQQQ.SSQP.N.K.",
    ".D.A.BBBBBBB.SSS...SSSS.QP.NNN.",
    ".DDAA...-.-BBBBSSSSS-.-.QPP.-NN",
]
NETS = {"D": "D", "A": "M1", "B": "M2", "S": "S1", "Q": "S2", "N": "CN", "P": "CP", "K": "CLK"}

# poly jumpers in Activ breaks: column -> (net, lowest row, highest row)
JUMPERS = {1: ("D", 2, 6), 13: ("S1", 2, 6), 21: ("S2", 3, 6), 25: ("CP", 4, 6)}

# pins and their nets; Q is the slave latch node
PIN_NETS = {"CLK": "CLK", "D": "D", "Q": "S2"}

# pin pads: pin -> (net, column, row)
PINS = {"CLK": ("CLK", 29, 2), "D": ("D", 1, 2), "Q": ("S2", 20, 3)}

INTERNAL = {"xn", "xp", "yn", "yp"}
SUPPLIES = {"VSS", "VDD"}
FIRST_ROW = 2                   # track of the lowest route row
CONTACT_ROWS = range(2, 7)      # rows where poly may be contacted
NMOS_ROW, PMOS_ROW = 0, 8


def outside_pads(bar, step, start, end, pin_cells, pad_of):
    """The part of a bar from start to end (one step along x or y) that
    lies outside the pads at its pin-cell ends."""
    x0, y0, x1, y1 = bar.x0, bar.y0, bar.x1, bar.y1
    if start in pin_cells:
        pad = pad_of(*start)
        x0, y0 = (pad.x1, y0) if step == (1, 0) else (x0, pad.y1)
    if end in pin_cells:
        pad = pad_of(*end)
        x1, y1 = (pad.x0, y1) if step == (1, 0) else (x1, pad.y0)
    if x0 >= x1 or y0 >= y1:
        raise ScarpadError(f"hdff_x1: the bar from {start} to {end} lies wholly in pads")
    return Rect(x0, y0, x1, y1)


def draw_hdff_x1(rules):
    t = RowTemplate(rules)
    sites = len(COLUMNS) + 1
    cell = t.new_cell("hdff_x1", sites)
    t.bars(cell)
    pitch_x, pitch_y = t.site, t.track
    half = t.contact // 2
    wire = rules["metal1_width"] // 2
    endcap = half + t.metal_endcap
    length = rules["gate_length_hv_nmos"]
    nmos = (t.nmos_bottom, t.nmos_bottom + rules["hdff_nmos_width"])
    pmos = (t.pmos_top - rules["hdff_pmos_width"], t.pmos_top)

    def x_of(column):
        return (column + 1) * pitch_x

    def y_of(row):
        return (row + FIRST_ROW) * pitch_y

    # grid cells by net, row 0 at the bottom
    grid = {}
    for row, text in enumerate(reversed(ROUTES)):
        if len(text) != len(COLUMNS):
            raise ScarpadError(f"hdff_x1: route row {row} has {len(text)} columns, not {len(COLUMNS)}")
        for column, mark in enumerate(text):
            if mark in NETS:
                grid[(column, row)] = NETS[mark]
    pin_cells = {(column, row) for _, column, row in PINS.values()}
    for net, column, row in PINS.values():
        grid[(column, row)] = net

    # Activ runs: a break column ends a run unless both sides hold one net
    for band, index in ((nmos, 1), (pmos, 2)):
        run = None
        for column, entry in enumerate(COLUMNS):
            kind = entry[0]
            present = kind == "G" or (kind == "D" and bool(entry[index]))
            if kind == "E":
                left, right = COLUMNS[column - 1], COLUMNS[column + 1] if column + 1 < len(COLUMNS) else None
                present = (run is not None and right is not None and right[0] == "D"
                           and left[0] == "D" and left[index] == right[index])
            if present and run is None:
                run = column
            if run is not None and (not present or column == len(COLUMNS) - 1):
                last = column if present else column - 1
                cell.add("Activ.drawing", Rect(x_of(run) - half - t.activ_enclosure, band[0],
                                               x_of(last) + half + t.activ_enclosure, band[1]))
                run = None

    # gates
    for column, entry in enumerate(COLUMNS):
        if entry[0] == "G":
            x = x_of(column)
            cell.add("GatPoly.drawing", Rect(x - length // 2, nmos[0] - rules["gate_endcap"],
                                             x + length - length // 2, pmos[1] + rules["gate_endcap"]))
    for column, (net, low, high) in JUMPERS.items():
        if COLUMNS[column][0] != "E":
            raise ScarpadError(f"hdff_x1: jumper in column {column}, which is not a break")
        x = x_of(column)
        reach = half + t.poly_enclosure
        cell.add("GatPoly.drawing", Rect(x - reach, y_of(low) - reach, x + reach, y_of(high) + reach))

    # diffusion contacts, and supplies strapped to their rails
    for column, entry in enumerate(COLUMNS):
        if entry[0] != "D":
            continue
        x = x_of(column)
        for net, row, rail in ((entry[1], NMOS_ROW, 0), (entry[2], PMOS_ROW, t.height)):
            if not net or net in INTERNAL:
                continue
            y = y_of(row)
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))
            if net in SUPPLIES:
                low, high = (rail, y + endcap) if rail == 0 else (y - endcap, rail)
                cell.add_wire(Rect(x - wire, low, x + wire, high))
            elif grid.get((column, row)) != net:
                raise ScarpadError(f"hdff_x1: {net} contact at column {column} has no route")

    # poly contacts: every route cell over poly of its own net in a contact row
    contacts = set()
    for (column, row), net in grid.items():
        entry = COLUMNS[column]
        jumper = JUMPERS.get(column)
        own_gate = entry[0] == "G" and entry[1] == net
        own_jumper = jumper is not None and jumper[0] == net and jumper[1] <= row <= jumper[2]
        if row in CONTACT_ROWS and (own_gate or own_jumper):
            cell.add("Cont.drawing", centred(x_of(column), y_of(row), t.contact, t.contact))
            contacts.add((column, row))

    # Metal1: a square on each cell, bars between neighbours of one net, and
    # end caps along x at contacts; pin cells are left to their pads
    pad_x, pad_y = rules["pin_width"], rules["pin_pad_height"]

    def pad_of(column, row):
        return centred(x_of(column), y_of(row), pad_x, pad_y)

    for (column, row), net in grid.items():
        x, y = x_of(column), y_of(row)
        if (column, row) not in pin_cells:
            reach = endcap if (column, row) in contacts or row in (NMOS_ROW, PMOS_ROW) else wire
            cell.add_wire(Rect(x - reach, y - wire, x + reach, y + wire))
        for step in ((1, 0), (0, 1)):
            neighbour = (column + step[0], row + step[1])
            if grid.get(neighbour) != net:
                continue
            bar = Rect(x - wire, y - wire, x_of(neighbour[0]) + wire, y_of(neighbour[1]) + wire)
            if (column, row) in pin_cells or neighbour in pin_cells:
                # the obstruction stops at the pad, which must stay free for a Via1
                cell.add("Metal1.drawing", bar)
                cell.obstructions.append(outside_pads(bar, step, (column, row), neighbour, pin_cells, pad_of))
            else:
                cell.add_wire(bar)

    # pins: pads that hold a Via1 with its end caps
    for pin, (net, column, row) in PINS.items():
        direction = "OUTPUT" if pin == "Q" else "INPUT"
        x, y = x_of(column), y_of(row)
        if pin == "CLK":
            cell.add("Cont.drawing", centred(x, y, t.contact, t.contact))
        cell.add_pin(pin, direction, centred(x, y, pad_x, pad_y))
    return cell

# ----------------------------------------------------------------------------
# rings.py    guard-ring closure, contacts and straps
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from scarpad import ScarpadError
from scarpad.blocks.description import description_path, read_description
from scarpad.layers import Layers

TAP_KINDS = ("ptap", "ntap")
DEVICE_KINDS = ("nmos", "pmos")

# metal stack, bottom up, each metal with the via below it
METAL_STACK = [
    ("Metal1",    None),
    ("Metal2",    "Via1"),
    ("Metal3",    "Via2"),
    ("Metal4",    "Via3"),
    ("Metal5",    "Via4"),
    ("TopMetal1", "TopVia1"),
    ("TopMetal2", "TopVia2"),
]
LABEL_PURPOSES = ("text", "pin")
LAYER_NAMES = (
    ["Activ.drawing", "pSD.drawing", "NWell.drawing", "GatPoly.drawing", "Cont.drawing"]
    + [f"{metal}.{purpose}" for metal, _ in METAL_STACK for purpose in ("drawing", *LABEL_PURPOSES)]
    + [f"{via}.drawing" for _, via in METAL_STACK if via]
)


@dataclass(frozen=True)
class RingSpec:
    name: str
    tap: str
    device: str
    rail: str
    max_step: int
    box: tuple = None       # nm; the device's Activ lies in it, or anywhere when None

    def __post_init__(self):
        if self.tap not in TAP_KINDS:
            raise ScarpadError(f"ring {self.name}: tap kind {self.tap!r} is not one of {', '.join(TAP_KINDS)}")
        if self.device not in DEVICE_KINDS:
            raise ScarpadError(f"ring {self.name}: device kind {self.device!r} is not one of {', '.join(DEVICE_KINDS)}")
        if not isinstance(self.max_step, int) or self.max_step <= 0:
            raise ScarpadError(f"ring {self.name}: contact step {self.max_step!r} is not a positive length in nm")


def described_ring_specs(gds, cell, layers):
    """The rings of a cell, from the description that its generator wrote
    beside its GDS, so that a block of any name is checked."""
    rings = read_description(description_path(Path(gds)), cell, layers.table)
    return [RingSpec(ring.name, ring.tap, ring.device, ring.rail, ring.max_step, ring.box) for ring in rings]


def um(nm):
    return f"{nm / 1000:.4f}"


def at(point):
    return f"({point[0] / 1000:.3f}, {point[1] / 1000:.3f}) um"


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------

@dataclass
class RingResult:
    spec: RingSpec
    contacts: int = 0
    worst_step: float | None = None
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def fail(self, text, point):
        self.problems.append(f"{text} at {at(point)}")

    @property
    def message(self):
        step = f"worst step {um(self.worst_step)} um" if self.worst_step is not None else "no step"
        words = f"{self.contacts} contacts, {step}"
        if self.passed:
            return words
        return f"{words}: {', '.join(self.problems)}"


@dataclass
class RingReport:
    cell: str
    results: list

    @property
    def passed(self):
        return all(result.passed for result in self.results)

    @property
    def worst(self):
        """The ring with the largest contact step, the first of equals."""
        stepped = [result for result in self.results if result.worst_step is not None]
        return max(stepped, key=lambda result: result.worst_step, default=None)

    def lines(self):
        lines = [f"{self.cell:12s} {result.spec.name:16s} {'pass' if result.passed else 'FAIL'}  {result.message}"
                 for result in self.results]
        worst = self.worst
        if worst is None:
            lines.append(f"{self.cell:12s} worst step: no ring has a contact step")
        else:
            lines.append(f"{self.cell:12s} worst step {um(worst.worst_step)} um on {worst.spec.name}")
        return lines


# ----------------------------------------------------------------------------
# layout reading
# ----------------------------------------------------------------------------

class CellShapes:
    """Flat regions and texts of one cell, by the kit's layer names."""

    def __init__(self, gds, cell_name, layers):
        self.numbers = {name: layers[name] for name in LAYER_NAMES}
        gds = Path(gds)
        if not gds.is_file():
            raise ScarpadError(f"layout {gds} not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unknown error"
            raise ScarpadError(f"layout {gds}: cannot read ({reason})") from None
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise ScarpadError(f"layout {gds}: database unit {self.layout.dbu} um, the check needs 0.001 um")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise ScarpadError(f"layout {gds}: no cell {cell_name}")
        self.cache = {}

    def _shapes(self, name):
        layer, datatype = self.numbers[name]
        index = self.layout.find_layer(layer, datatype)
        return None if index is None else self.cell.begin_shapes_rec(index)

    def region(self, name):
        if name not in self.cache:
            shapes = self._shapes(name)
            self.cache[name] = db.Region() if shapes is None else db.Region(shapes).merged()
        return self.cache[name]

    def texts(self, name):
        shapes = self._shapes(name)
        return db.Texts() if shapes is None else db.Texts(shapes)


def tap_activ(cell_shapes, kind):
    activ = cell_shapes.region("Activ.drawing")
    psd = cell_shapes.region("pSD.drawing")
    nwell = cell_shapes.region("NWell.drawing")
    if kind == "ptap":
        return (activ & psd) - nwell
    return (activ & nwell) - psd


def device_activ(cell_shapes, kind):
    activ = cell_shapes.region("Activ.drawing")
    psd = cell_shapes.region("pSD.drawing")
    nwell = cell_shapes.region("NWell.drawing")
    if kind == "nmos":
        channel_side = activ - psd - nwell
    else:
        channel_side = activ & psd & nwell
    return channel_side.overlapping(cell_shapes.region("GatPoly.drawing"))


# ----------------------------------------------------------------------------
# loop geometry
# ----------------------------------------------------------------------------

def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def rectangle(points):
    polygon = db.Polygon(list(points))
    return polygon.bbox() if polygon.is_box() else None


def loop_position(x, y, loop):
    """Distance along the loop, anticlockwise from its lower left corner."""
    x0, y0, x1, y1 = loop
    width, height = x1 - x0, y1 - y0
    x, y = min(max(x, x0), x1), min(max(y, y0), y1)
    distances = {"bottom": y - y0, "right": x1 - x, "top": y1 - y, "left": x - x0}
    side = min(distances, key=distances.get)
    if side == "bottom":
        return x - x0
    if side == "right":
        return width + (y - y0)
    if side == "top":
        return width + height + (x1 - x)
    return 2 * width + height + (y1 - y)


def loop_point(position, loop):
    x0, y0, x1, y1 = loop
    width, height = x1 - x0, y1 - y0
    position %= 2 * (width + height)
    if position <= width:
        return x0 + position, y0
    position -= width
    if position <= height:
        return x1, y0 + position
    position -= height
    if position <= width:
        return x1 - position, y1
    return x0, y1 - (position - width)


def widest_step(positions, length):
    """Largest gap between neighbours along the loop, with its midpoint."""
    positions = sorted(positions)
    steps = [(following - position, position) for position, following in zip(positions, positions[1:])]
    steps.append((length - positions[-1] + positions[0], positions[-1]))
    step, start = max(steps, key=lambda pair: pair[0])
    return step, start + step / 2


# ----------------------------------------------------------------------------
# ring checks
# ----------------------------------------------------------------------------

def find_ring(cell_shapes, spec, result):
    """The one tap polygon whose hole holds a device, or None after failing."""
    taps = tap_activ(cell_shapes, spec.tap)
    devices = device_activ(cell_shapes, spec.device)
    if spec.box is not None:
        devices = devices.interacting(db.Region(db.Box(*spec.box)))
    rings = []
    for polygon in taps.each():
        if any(not devices.inside(hole_region(polygon, index)).is_empty() for index in range(polygon.holes())):
            rings.append(polygon)

    if not rings:
        if devices.is_empty():
            box = cell_shapes.cell.bbox()
            where = "in the cell" if spec.box is None else f"in its described box at {at(spec.box[:2])}"
            result.fail(f"no closed {spec.tap} ring around the {spec.device}, and no {spec.device} Activ under "
                        f"GatPoly {where}", (box.left, box.bottom))
        else:
            box = devices.bbox()
            result.fail(f"no closed {spec.tap} ring around the {spec.device}", (box.left, box.bottom))
        return None
    if len(rings) > 1:
        corners = " and ".join(at((ring.bbox().left, ring.bbox().bottom)) for ring in rings)
        result.fail(f"{len(rings)} closed {spec.tap} rings around the {spec.device} ({corners})",
                    (rings[0].bbox().left, rings[0].bbox().bottom))
        return None

    ring = rings[0]
    corner = (ring.bbox().left, ring.bbox().bottom)
    if ring.holes() != 1:
        result.fail(f"{spec.tap} ring has {ring.holes()} holes, not 1", corner)
        return None
    if rectangle(ring.each_point_hull()) is None or rectangle(ring.each_point_hole(0)) is None:
        result.fail(f"{spec.tap} ring is not a rectangular annulus, so its loop cannot be measured", corner)
        return None
    return ring


def check_contacts(cell_shapes, ring, spec, result):
    outer = ring.bbox()
    hole = rectangle(ring.each_point_hole(0))
    loop = ((outer.left + hole.left) / 2, (outer.bottom + hole.bottom) / 2,
            (outer.right + hole.right) / 2, (outer.top + hole.top) / 2)
    length = 2 * (loop[2] - loop[0] + loop[3] - loop[1])

    contacts = cell_shapes.region("Cont.drawing").inside(db.Region(ring))
    result.contacts = contacts.count()
    if contacts.is_empty():
        result.fail("no contact on the ring", (outer.left, outer.bottom))
        return contacts

    positions = []
    for contact in contacts.each():
        box = contact.bbox()
        positions.append(loop_position((box.left + box.right) / 2, (box.bottom + box.top) / 2, loop))
    result.worst_step, middle = widest_step(positions, length)
    if result.worst_step > spec.max_step:
        result.fail(f"contact step {um(result.worst_step)} um over {um(spec.max_step)} um", loop_point(middle, loop))
    return contacts


def check_metal1_cover(cell_shapes, ring, result):
    uncovered = db.Region(ring) - cell_shapes.region("Metal1.drawing")
    if not uncovered.is_empty():
        box = next(uncovered.each()).bbox()
        result.fail("Metal1 does not cover the whole loop", (box.center().x, box.center().y))


def follow_net(cell_shapes, seed):
    """Metal joined to the seed Metal1 through the vias, level by level."""
    metals = [cell_shapes.region(f"{metal}.drawing") for metal, _ in METAL_STACK]
    vias = [None if via is None else cell_shapes.region(f"{via}.drawing") for _, via in METAL_STACK]
    net = [seed] + [db.Region() for _ in METAL_STACK[1:]]
    while True:
        before = [level.count() for level in net]
        for upper in range(1, len(METAL_STACK)):
            joined = vias[upper].overlapping(net[upper - 1]) + vias[upper].overlapping(net[upper])
            net[upper] = (net[upper] + metals[upper].overlapping(joined)).merged()
            net[upper - 1] = (net[upper - 1] + metals[upper - 1].overlapping(joined)).merged()
        if [level.count() for level in net] == before:
            return net


def check_strap(cell_shapes, ring, contacts, spec, result):
    seed = cell_shapes.region("Metal1.drawing").overlapping(contacts)
    net = follow_net(cell_shapes, seed)

    labels = []
    for (metal, _), metal_net in zip(METAL_STACK, net):
        for purpose in LABEL_PURPOSES:
            for text in cell_shapes.texts(f"{metal}.{purpose}").interacting(metal_net).each():
                labels.append((text.string, (text.x, text.y)))

    if not any(name == spec.rail for name, _ in labels):
        box = ring.bbox()
        result.fail(f"ring Metal1 does not reach a {spec.rail} label", (box.left, box.bottom))
    for name, point in labels:
        if name != spec.rail:
            result.fail(f"ring Metal1 reaches label {name}, not {spec.rail}", point)


def check_ring(cell_shapes, spec):
    result = RingResult(spec)
    ring = find_ring(cell_shapes, spec, result)
    if ring is None:
        return result
    contacts = check_contacts(cell_shapes, ring, spec, result)
    check_metal1_cover(cell_shapes, ring, result)
    if not contacts.is_empty():
        check_strap(cell_shapes, ring, contacts, spec, result)
    return result


def check_rings(gds, cell, specs, layers=None):
    """Every ring of the specs in one cell of a GDS file."""
    if not specs:
        raise ScarpadError(f"cell {cell}: no rings to check")
    cell_shapes = CellShapes(gds, cell, layers or Layers())
    return RingReport(cell, [check_ring(cell_shapes, spec) for spec in specs])

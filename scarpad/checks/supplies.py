# ----------------------------------------------------------------------------
# supplies.py    block-cell supply pins reached by metal alone
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from scarpad import ScarpadError
from scarpad.geometry import Rect

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
        ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"), ("TopVia2", "TopMetal1", "TopMetal2"))
SUPPLIES = ("VDD", "VSS")

# DEF orientations as KLayout rotation codes
ORIENTATIONS = {"N": db.Trans.R0, "S": db.Trans.R180, "W": db.Trans.R90, "E": db.Trans.R270,
                "FN": db.Trans.M90, "FS": db.Trans.M0, "FW": db.Trans.M45, "FE": db.Trans.M135}

PLACEMENT = re.compile(r"\+\s*(?:FIXED|PLACED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)")


@dataclass
class BlockPins:
    width: int
    height: int
    pins: dict                      # supply: [(layer, Rect)]


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


@dataclass
class SupplyReport:
    design: str
    checked: int = 0
    lines: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.checked > 0 and not self.problems

    def text(self):
        verdict = "pass" if self.passed else "FAIL"
        return "\n".join(self.lines + self.problems
                         + [f"{self.design}: {verdict}, {self.checked} supply pins of block cells checked, "
                            f"{len(self.problems)} not reached by metal"])


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise ScarpadError(f"{where}: '{text}' is not a number") from None


def read_block_pins(lef_dir):
    """Size and supply pin shapes of every CLASS BLOCK macro in a folder
    that has supply pins."""
    paths = sorted(Path(lef_dir).glob("*.lef"))
    if not paths:
        raise ScarpadError(f"no LEF files in {lef_dir}")
    blocks = {}
    for path in paths:
        text = path.read_text(errors="replace")
        for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            name, body = match.groups()
            if not re.search(r"^\s*CLASS\s+BLOCK\b", body, re.M):
                continue
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
            if not size:
                raise ScarpadError(f"{path.name}: block {name} has no SIZE")
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(VDD|VSS)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
                layer = None
                for line in pin.group(2).splitlines():
                    found = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
                    if found:
                        layer = found.group(1)
                    rect = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
                    if rect:
                        if layer not in METALS:
                            raise ScarpadError(f"{path.name}: block {name} pin {pin.group(1)} on {layer}, "
                                               f"not a metal")
                        x0, y0, x1, y1 = (nm(value, path.name) for value in rect.groups())
                        pins.setdefault(pin.group(1), []).append((layer, Rect(x0, y0, x1, y1)))
            # a block with no supply pin (the bond pad, the seal ring) has nothing to trace
            if not pins:
                continue
            missing = [supply for supply in SUPPLIES if supply not in pins]
            if missing:
                raise ScarpadError(f"{path.name}: block {name} has no {' or '.join(missing)} pin shape")
            blocks[name] = BlockPins(nm(size.group(1), path.name), nm(size.group(2), path.name), pins)
    if not blocks:
        raise ScarpadError(f"no CLASS BLOCK macro with supply pins in the LEF files of {lef_dir}")
    return blocks


def read_components(def_path, cells):
    """Placed components of the given cells in a DEF file."""
    def_path = Path(def_path)
    if not def_path.is_file():
        raise ScarpadError(f"DEF {def_path} not found")
    text = def_path.read_text(errors="replace")
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;\s*$(.*?)^\s*END\s+COMPONENTS\s*$", text, re.M | re.S)
    if not units or not section:
        raise ScarpadError(f"{def_path.name}: no UNITS or COMPONENTS section")
    scale = 1000 / int(units.group(1))

    # a component may run over several lines up to its semicolon
    statements = [" ".join(part.split()) for part in section.group(2).split(";") if part.strip()]
    if len(statements) != int(section.group(1)):
        raise ScarpadError(f"{def_path.name}: COMPONENTS says {section.group(1)}, {len(statements)} found")
    components = []
    for statement in statements:
        words = statement.split()
        if len(words) < 3 or words[0] != "-":
            raise ScarpadError(f"{def_path.name}: unreadable component '{statement[:60]}'")
        if words[2] not in cells:
            continue
        placement = PLACEMENT.search(statement)
        if not placement or placement.group(3) not in ORIENTATIONS:
            raise ScarpadError(f"{def_path.name}: no placement of component {words[1]}")
        x, y, orient = placement.groups()
        components.append(Component(words[1], words[2], round(int(x) * scale), round(int(y) * scale), orient))
    return components


# ----------------------------------------------------------------------------
# trace
# ----------------------------------------------------------------------------

def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise ScarpadError(f"layout {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ScarpadError(f"layout {gds.name}: cannot read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ScarpadError(f"layout {gds.name}: {len(tops)} top cells, not one")
    if layout.dbu != 0.001:
        raise ScarpadError(f"layout {gds.name}: database unit {layout.dbu} um, not 0.001")
    return layout, tops[0]


def metal_netlist(layout, top, layers):
    """Nets of the metals and vias alone, over the flattened top cell."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        number, datatype = layers[f"{name}.drawing"]
        return l2n.make_layer(layout.layer(number, datatype), name)

    metals = {name: layer(name) for name in METALS}
    mim = layer("MIM")
    for via_name, lower, upper in VIAS:
        via = layer(via_name)
        if via_name == "TopVia1":
            # a TopVia1 over MIM lands on the capacitor, not on Metal5
            via = via - mim
            l2n.register(via, "TopVia1_off_mim")
        l2n.connect(metals[lower], via)
        l2n.connect(via, metals[upper])
    for region in metals.values():
        l2n.connect(region)
    l2n.extract_netlist()
    return l2n, metals


def supply_labels(layout, top, layers):
    """Supply labels on metal of the top cell itself, before it is
    flattened: (supply, metal, x, y in um)."""
    labels = []
    for name in METALS:
        for purpose in ("text", "pin"):
            index = layout.find_layer(*layers[f"{name}.{purpose}"])
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string in SUPPLIES:
                    labels.append((shape.text_string, name, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return labels


def supply_nets(labels, l2n, metals, design):
    """Net of each supply, from its labels."""
    found = {}
    for supply, metal, x, y in labels:
        net = l2n.probe_net(metals[metal], db.DPoint(x, y))
        if net is None:
            raise ScarpadError(f"{design}: label {supply} on {metal} lies on no metal")
        found.setdefault(supply, set()).add(net.cluster_id)
    for supply in SUPPLIES:
        if supply not in found:
            raise ScarpadError(f"{design}: no {supply} label on metal in the top cell")
        if len(found[supply]) > 1:
            raise ScarpadError(f"{design}: the {supply} labels lie on {len(found[supply])} metal nets, not one")
    return {supply: ids.pop() for supply, ids in found.items()}


def placed_box(component, block):
    """Transformation of a block placed as a DEF component: its outline's
    lower left corner lies at the component's location."""
    rotation = db.Trans(ORIENTATIONS[component.orient], 0, 0)
    outline = rotation * db.Box(0, 0, block.width, block.height)
    return db.Trans(component.x - outline.left, component.y - outline.bottom) * rotation


def trace_supplies(gds, def_path, lef_dir, layers):
    """Every VDD and VSS pin shape of every block-cell component of a routed
    block, probed for the block's own supply net over metal and vias alone."""
    blocks = read_block_pins(lef_dir)
    components = read_components(def_path, blocks)
    layout, top = read_layout(gds)
    design = top.name
    report = SupplyReport(design)
    if not components:
        raise ScarpadError(f"{Path(def_path).name}: no component of a block cell "
                           f"({', '.join(sorted(blocks))}), so there is nothing to trace")

    # instances before flattening, by cell and transformation
    placed = {(instance.cell.name, str(instance.trans)) for instance in top.each_inst()
              if instance.cell.name in blocks}
    missing = [component for component in components
               if (component.cell, str(placed_box(component, blocks[component.cell]))) not in placed]
    for component in missing:
        report.problems.append(f"{component.name} ({component.cell}) at ({component.x / 1000:.3f}, "
                               f"{component.y / 1000:.3f}) {component.orient}: no such instance in {design}")

    labels = supply_labels(layout, top, layers)
    l2n, metals = metal_netlist(layout, top, layers)
    nets = supply_nets(labels, l2n, metals, design)
    for component in components:
        if component in missing:
            continue
        trans = placed_box(component, blocks[component.cell])
        for supply in SUPPLIES:
            for layer, rect in blocks[component.cell].pins[supply]:
                centre = trans * db.Point((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2)
                net = l2n.probe_net(metals[layer], db.DPoint(centre.x / 1000, centre.y / 1000))
                where = f"{component.name} {supply} at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) on {layer}"
                report.checked += 1
                if net is None or net.cluster_id != nets[supply]:
                    report.problems.append(f"{where}: does not reach the {design} {supply} by metal")
                else:
                    report.lines.append(f"{where}: reaches the {design} {supply}")
    return report

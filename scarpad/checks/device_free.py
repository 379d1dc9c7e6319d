# ----------------------------------------------------------------------------
# device_free.py    ports and nets of cells that hold no device
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from scarpad import ScarpadError
from scarpad.checks.schematic import subcircuit_lines

# element letters of devices; C and R lines of an extraction are its wiring
DEVICE_LETTERS = "XMDQJ"
SUBSTRATE_NODES = ("0", "untied_substrate")
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)", re.M)
LEF_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)


@dataclass
class Finding:
    cell: str
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        if self.passed:
            return [f"{self.cell}: no device, ports and LEF pins agree"]
        return [f"{self.cell}: {problem}" for problem in self.problems]


def subcircuit_ports(path, cell):
    """Ports of the .subckt line of a cell."""
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ScarpadError(f"{cell}: {Path(path).name} has no .subckt {cell}")


def elements(path, cell):
    """(name, nodes) of every element line of the subcircuit."""
    found = []
    for line in subcircuit_lines(path, cell):
        words = line.split()
        if words[0].startswith("."):
            raise ScarpadError(f"{cell}: {Path(path).name}: unexpected line '{line}'")
        if words[0][0].upper() in "CR":
            if len(words) < 4:
                raise ScarpadError(f"{cell}: {Path(path).name}: garbled line '{line}'")
            found.append((words[0], words[1:3]))
        else:
            found.append((words[0], []))
    return found


def lef_pins(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"{cell}: LEF {path} not found")
    text = path.read_text()
    if LEF_MACRO.findall(text) != [cell]:
        raise ScarpadError(f"{cell}: {path.name} does not hold exactly the macro {cell}")
    return LEF_PIN.findall(text)


def check_cell(cell, schematic, extracted, lef):
    """A cell with no device: the same ports in the schematic, the
    extraction and the LEF, no device in either netlist, and, where there
    are ports, no piece of metal that is joined to none of them."""
    finding = Finding(cell)
    for path in (schematic, extracted):
        if not Path(path).is_file():
            raise ScarpadError(f"{cell}: netlist {path} not found")
    wanted = subcircuit_ports(schematic, cell)
    found = subcircuit_ports(extracted, cell)
    pins = lef_pins(lef, cell)
    if found != wanted:
        finding.problems.append(f"extracted ports {found} differ from the schematic's {wanted}")
    if sorted(pins) != sorted(wanted):
        finding.problems.append(f"LEF pins {sorted(pins)} differ from the schematic's ports {sorted(wanted)}")
    for label, path in (("schematic", schematic), ("extraction", extracted)):
        devices = [name for name, _ in elements(path, cell) if name[0].upper() in DEVICE_LETTERS]
        if devices:
            finding.problems.append(f"the {label} holds devices {', '.join(devices[:3])}")
    if wanted:
        known = set(wanted) | set(SUBSTRATE_NODES)
        loose = sorted({node for _, nodes in elements(extracted, cell) for node in nodes if node not in known})
        if loose:
            finding.problems.append(f"metal joined to no port: {', '.join(loose[:3])}")
    return finding

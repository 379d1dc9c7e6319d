# ----------------------------------------------------------------------------
# schematic.py    MOS gates of a hand-written schematic
# ----------------------------------------------------------------------------

from pathlib import Path

from scarpad import ScarpadError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RAILS = ("VDD", "VSS")


def subcircuit_lines(path, cell):
    """Lines of one .subckt, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"{cell}: schematic {path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise ScarpadError(f"{cell}: {path.name} has no complete .subckt {cell}")


def mos_gates(path, cell):
    """{device: gate net} of every MOS of the subcircuit."""
    gates = {}
    for line in subcircuit_lines(path, cell):
        words = line.split()
        models = [index for index, word in enumerate(words) if word in MOS_MODELS]
        if not models:
            continue
        if models[0] != 5:
            raise ScarpadError(f"{cell}: {Path(path).name}: MOS line '{line}' has not four nodes before its model")
        gates[words[0]] = words[2]
    return gates


def rail_gates(path, cell):
    """MOS devices whose gate is a rail, as 'device: gate'."""
    gates = mos_gates(path, cell)
    if not gates:
        raise ScarpadError(f"{cell}: {Path(path).name} holds no MOS device")
    return [f"{device}: {gate}" for device, gate in gates.items() if gate in RAILS]

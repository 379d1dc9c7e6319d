# ----------------------------------------------------------------------------
# build.py    draw every cell and write GDS and LEF
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

from scarpad.blocks.odrv import VARIANTS, draw_variants
from scarpad.layers import Layers
from scarpad.lef import write_block_lef, write_cell_lef, write_site_lef
from scarpad.rows import ROW_CELLS
from scarpad.kit import DEFAULT_KIT
from scarpad.netlist import write_odrv_netlist
from scarpad.rules import RULE_TABLE, load_rules


def replace_atomically(path, write):
    """Write through a temporary file, so that a failure leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def draw_all(rules):
    return {name: draw(rules) for name, draw in ROW_CELLS.items()}


def draw_blocks(rules):
    return draw_variants(rules)


def build(out="build", rule_table=None, kit=None):
    rules = load_rules(rule_table or RULE_TABLE, kit=kit)
    layers = Layers(kit or DEFAULT_KIT)
    cells = draw_all(rules)
    out = Path(out)
    for name, cell in cells.items():
        replace_atomically(out / "gds" / f"{name}.gds", lambda path, cell=cell: cell.write_gds(path, layers))
        replace_atomically(out / "lef" / f"{name}.lef", lambda path, cell=cell: write_cell_lef(cell, path))
    replace_atomically(out / "lef" / "scarpad_hv_site.lef", lambda path: write_site_lef(rules, path))
    blocks = draw_blocks(rules)
    for name, cell in blocks.items():
        replace_atomically(out / "gds" / f"{name}.gds", lambda path, cell=cell: cell.write_gds(path, layers))
        replace_atomically(out / "lef" / f"{name}.lef", lambda path, cell=cell: write_block_lef(cell, path))
    for name, (fingers, width, _) in VARIANTS.items():
        replace_atomically(out / "schematics" / f"{name}.spice",
                           lambda path, name=name, fingers=fingers, width=width:
                           write_odrv_netlist(path, name, fingers, width))
    return {**cells, **blocks}

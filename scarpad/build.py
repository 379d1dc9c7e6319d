# ----------------------------------------------------------------------------
# build.py    draw every cell and write GDS and LEF
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

from scarpad.blocks.bondpad import LEF_METALS, draw_bondpad
from scarpad.blocks.description import description_path, write_description
from scarpad.blocks.igg import DEFAULTS as IGG, draw_igg
from scarpad.blocks.odrv import VARIANTS, draw_variants
from scarpad.blocks.rclamp import DEFAULTS as RCLAMP, draw_rclamp
from scarpad.blocks.sealring import DEFAULTS as SEALRING, draw_sealring
from scarpad.layers import Layers
from scarpad.lef import write_block_lef, write_cell_lef, write_site_lef
from scarpad.rows import ROW_CELLS
from scarpad.kit import DEFAULT_KIT
from scarpad.netlist import write_igg_netlist, write_odrv_netlist, write_rclamp_netlist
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
    """Every delivered block cell, each on the row grid."""
    return {**draw_variants(rules), "rclamp": draw_rclamp(rules, "rclamp", **RCLAMP),
            "igg": draw_igg(rules, "igg", **IGG)}


# PAD reaches TopMetal2 through the metals between
ODRV_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def write_block_layout(cell, rules, layers, gds):
    """GDS of a block and the description of its guard rings beside it."""
    replace_atomically(gds, lambda path: cell.write_gds(path, layers))
    replace_atomically(description_path(gds),
                       lambda path: write_description(cell, rules["ring_contact_pitch"], path))


def write_odrv_views(cell, rules, fingers, width, layers, gds, lef, spice):
    """GDS, ring description, LEF and schematic of one output driver."""
    write_block_layout(cell, rules, layers, gds)
    replace_atomically(lef, lambda path: write_block_lef(cell, path, ODRV_METALS))
    replace_atomically(spice, lambda path: write_odrv_netlist(path, cell.name, fingers, width))


def write_rclamp_views(cell, rules, parameters, layers, gds, lef, spice):
    """GDS, ring description, LEF and schematic of a rail clamp; it draws up
    to TopMetal1."""
    metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
    write_block_layout(cell, rules, layers, gds)
    replace_atomically(lef, lambda path: write_block_lef(cell, path, metals))
    replace_atomically(spice, lambda path: write_rclamp_netlist(path, rules, cell.name, **parameters))


def write_igg_views(cell, rules, parameters, layers, gds, lef, spice):
    """GDS, ring description, LEF and schematic of an input clamp."""
    write_block_layout(cell, rules, layers, gds)
    replace_atomically(lef, lambda path: write_block_lef(cell, path))
    replace_atomically(spice, lambda path: write_igg_netlist(path, rules, cell.name, **parameters))


def write_pad_views(cell, layers, gds, lef):
    """GDS and LEF of the bond pad or the seal ring.  Metal1 is obstructed
    only where it is drawn, because the seal ring spans the whole die."""
    replace_atomically(gds, lambda path: cell.write_gds(path, layers))
    replace_atomically(lef, lambda path: write_block_lef(cell, path, LEF_METALS, whole_metal1=False))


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
    for name in VARIANTS:
        fingers, width, _ = VARIANTS[name]
        write_odrv_views(blocks[name], rules, fingers, width, layers, out / "gds" / f"{name}.gds",
                         out / "lef" / f"{name}.lef", out / "schematics" / f"{name}.spice")
    write_rclamp_views(blocks["rclamp"], rules, RCLAMP, layers, out / "gds" / "rclamp.gds", out / "lef" / "rclamp.lef",
                       out / "schematics" / "rclamp.spice")
    write_igg_views(blocks["igg"], rules, IGG, layers, out / "gds" / "igg.gds", out / "lef" / "igg.lef",
                    out / "schematics" / "igg.spice")
    pads = {"bondpad": draw_bondpad(rules), "sealring": draw_sealring(rules, "sealring", **SEALRING)}
    for name, cell in pads.items():
        write_pad_views(cell, layers, out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef")
    return {**cells, **blocks, **pads}

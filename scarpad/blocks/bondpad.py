# ----------------------------------------------------------------------------
# bondpad.py    TopMetal2 bond pad with a TopMetal1 exit
# ----------------------------------------------------------------------------

from scarpad.blocks.primitives import grown, ring_sides, via_field
from scarpad.geometry import CellLayout, Rect

STACK_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
LEF_METALS = STACK_METALS + ("TopMetal2",)


def ring_via_fields(cell, layer, outer, width, size, pitch, enclosure):
    """Vias in a ring of a width inside outer: full rows along the bottom
    and top, and the sides between them kept a via space clear of those."""
    gap = pitch - size
    areas = [Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width),
             Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1),
             Rect(outer.x0, outer.y0 + width + gap, outer.x0 + width, outer.y1 - width - gap),
             Rect(outer.x1 - width, outer.y0 + width + gap, outer.x1, outer.y1 - width - gap)]
    return sum(via_field(cell, layer, grown(area, -enclosure), size, pitch) for area in areas)


def draw_bondpad(rules, name="bondpad"):
    size = rules["pad_size"]
    stack = rules["pad_stack_width"]
    exit_width, exit_length = rules["pad_exit_width"], rules["pad_exit_length"]
    cell = CellLayout(name, size, exit_length + size)

    # pad, marker and opening; the exit leaves the bottom edge
    pad = Rect(0, exit_length, size, exit_length + size)
    cell.add_pin("PAD", "INOUT", pad, layer="TopMetal2")
    cell.add("dfpad.drawing", pad)
    cell.add("Passiv.drawing", grown(pad, -rules["pad_passiv_enclosure"]))

    # Metal1 to TopMetal1 ring under the pad edge
    sides = ring_sides(grown(pad, -stack), stack)
    for metal in STACK_METALS[:-1]:
        for side in sides:
            cell.add(f"{metal}.drawing", side)
    middle = size // 2
    exit_rect = Rect(middle - exit_width // 2, 0, middle + exit_width - exit_width // 2, exit_length)
    for rect in sides + [exit_rect]:
        cell.add_pin_layer("PAD", rect, "TopMetal1")

    # vias of the stack; TopVia2 in one row, inset from both ring edges
    via_size, via_pitch, via_enclosure = rules["via1_size"], rules["via_pitch"], rules["via_endcap"]
    for via in ("Via1", "Via2", "Via3", "Via4"):
        ring_via_fields(cell, f"{via}.drawing", pad, stack, via_size, via_pitch, via_enclosure)
    ring_via_fields(cell, "TopVia1.drawing", pad, stack, rules["topvia1_size"], rules["topvia1_pitch"],
                    rules["topvia1_enclosure"])
    ring_via_fields(cell, "TopVia2.drawing", pad, stack, rules["topvia2_size"], rules["topvia2_pitch"],
                    rules["pad_topvia2_inset"])
    return cell

# ----------------------------------------------------------------------------
# predriver.py    NAND, NOR and inverter that drive the odrv gates
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from scarpad.blocks.primitives import bounding, snap_down, spread
from scarpad.geometry import Rect, centred

UNITS = 3

# channel tracks from the NMOS row up
TRACKS = ["NG", "A", "OEB", "OE", "PG"]


@dataclass
class Group:
    name: str
    gates: list
    nmos: list
    pmos: list
    nmos_width: int
    pmos_width: int


def repeated(unit, count):
    """Diffusion nets of a unit repeated, sharing the end diffusions."""
    nets = list(unit)
    for _ in range(count - 1):
        nets += unit[1:]
    return nets


def groups(rules):
    return [
        Group("inv", ["OE"], ["VSS", "OEB"], ["VDD", "OEB"],
              rules["predriver_inv_nmos_width"], rules["predriver_inv_pmos_width"]),
        Group("nand", ["OE", "A", "A", "OE"] * UNITS,
              repeated(["VSS", "n1", "PG", "n1", "VSS"], UNITS),
              repeated(["VDD", "PG", "VDD", "PG", "VDD"], UNITS),
              rules["predriver_nand_nmos_width"], rules["predriver_nand_pmos_width"]),
        Group("nor", ["OEB", "A", "A", "OEB"] * UNITS,
              repeated(["VSS", "NG", "VSS", "NG", "VSS"], UNITS),
              repeated(["VDD", "n2", "NG", "n2", "VDD"], UNITS),
              rules["predriver_nor_nmos_width"], rules["predriver_nor_pmos_width"]),
    ]


@dataclass
class Predriver:
    tracks: dict = field(default_factory=dict)      # net: Metal2 track
    vss_rail: Rect = None
    vdd_rail: Rect = None
    outline: Rect = None                            # every drawn shape


def draw_predriver(cell, dim, rules, x0, y0):
    """Pre-driver with its VSS rail centred at y0 and its first Activ at x0."""
    length = rules["gate_length_hv_nmos"]
    half = dim.contact // 2
    via_half = dim.via1 // 2
    stub = dim.via1 + 2 * rules["via1_metal1_enclosure"]
    bar_half = rules["bar_half_height"]
    rail_half = rules["rail_width"] // 2
    psd_gate = rules["psd_gate_enclosure"]
    nwell_pmos = rules["nwell_enclosure_pmos"]
    group_space = 2 * rules["activ_edge_space"]
    drawn = []

    def add(layer, rect):
        drawn.append(cell.add(layer, rect))
        return rect

    # heights: gate contacts sit just below their via on the channel track
    all_groups = groups(rules)
    contact_below_via = half + via_half
    nmos_top = y0 + rules["nmos_bottom"] + max(g.nmos_width for g in all_groups)
    first_track = nmos_top + rules["poly_contact_space_activ"] + half + contact_below_via
    track_y = {net: first_track + index * dim.m2_pitch for index, net in enumerate(TRACKS)}
    pmos_bottom = track_y[TRACKS[-1]] + via_half + dim.via_endcap + dim.m1_space
    pmos_top = pmos_bottom + max(g.pmos_width for g in all_groups)
    ntap_y = pmos_top + psd_gate + rules["psd_space_ntap"] + bar_half

    # fingers, group by group
    vias = {}
    x = x0
    for group in all_groups:
        count = len(group.gates)
        diffusion = 2 * dim.contact_gate + dim.contact
        outer = dim.activ_enclosure + dim.contact + dim.contact_gate
        group_x1 = x + 2 * outer + (count - 1) * diffusion + count * length
        nmos = add("Activ.drawing", Rect(x, nmos_top - group.nmos_width, group_x1, nmos_top))
        pmos = add("Activ.drawing", Rect(x, pmos_bottom, group_x1, pmos_bottom + group.pmos_width))
        centres = [x + dim.activ_enclosure + half + k * (diffusion + length) for k in range(count + 1)]

        # shared gates, each contacted under its track
        for index, net in enumerate(group.gates):
            gate_x0 = centres[index] + half + dim.contact_gate
            gate_x = gate_x0 + length // 2
            add("GatPoly.drawing", Rect(gate_x0, nmos.y0 - dim.endcap, gate_x0 + length, pmos.y1 + dim.endcap))
            contact_y = track_y[net] - contact_below_via
            add("Cont.drawing", centred(gate_x, contact_y, dim.contact, dim.contact))
            add("Metal1.drawing", Rect(gate_x - stub // 2, contact_y - half - dim.m1_endcap,
                                       gate_x + stub - stub // 2, track_y[net] + via_half + dim.via_endcap))
            vias.setdefault(net, []).append((gate_x, track_y[net]))

        # diffusions: supplies run to their rail, channel nets to their
        # track, the series nodes to a track over their own row
        for row, activ, nets in (("nmos", nmos, group.nmos), ("pmos", pmos, group.pmos)):
            rows = spread(activ.y0 + dim.activ_enclosure, activ.y1 - dim.activ_enclosure,
                          dim.contact, dim.contact_pitch)
            middle = snap_down((activ.y0 + activ.y1) // 2)
            for centre, net in zip(centres, nets):
                for y in rows:
                    add("Cont.drawing", centred(centre, y, dim.contact, dim.contact))
                low = rows[0] - half - dim.m1_endcap
                high = rows[-1] + half + dim.m1_endcap
                if net == "VSS":
                    low = y0
                elif net == "VDD":
                    high = ntap_y
                elif net in track_y:
                    if row == "nmos":
                        high = track_y[net] + via_half + dim.via_endcap
                    else:
                        low = track_y[net] - via_half - dim.via_endcap
                    vias.setdefault(net, []).append((centre, track_y[net]))
                else:
                    vias.setdefault(net, []).append((centre, middle))
                add("Metal1.drawing", Rect(centre - stub // 2, low, centre + stub - stub // 2, high))
        x = group_x1 + group_space
    right = x - group_space

    # Metal2 tracks
    pre = Predriver()
    end = via_half + dim.via_endcap
    for net, points in vias.items():
        for point in sorted(set(points)):
            add("Via1.drawing", centred(point[0], point[1], dim.via1, dim.via1))
        xs = [point[0] for point in points]
        y = points[0][1]
        pre.tracks[net] = add("Metal2.drawing", Rect(min(xs) - end, y - dim.m2_width // 2,
                                                     max(xs) + end, y + dim.m2_width - dim.m2_width // 2))

    # tie bars and rails
    add("Activ.drawing", Rect(x0, y0 - bar_half, right, y0 + bar_half))
    add("pSD.drawing", Rect(x0 - dim.psd_tap, y0 - bar_half - dim.psd_tap,
                            right + dim.psd_tap, y0 + bar_half + dim.psd_tap))
    add("Activ.drawing", Rect(x0, ntap_y - bar_half, right, ntap_y + bar_half))
    for y in (y0, ntap_y):
        for cx in spread(x0 + dim.activ_enclosure, right - dim.activ_enclosure, dim.contact, dim.via_pitch):
            add("Cont.drawing", centred(cx, y, dim.contact, dim.contact))
    pre.vss_rail = add("Metal1.drawing", Rect(x0, y0 - rail_half, right, y0 + rail_half))
    pre.vdd_rail = add("Metal1.drawing", Rect(x0, ntap_y - rail_half, right, ntap_y + rail_half))

    # PMOS implant and well
    add("pSD.drawing", Rect(x0 - psd_gate, pmos_bottom - psd_gate,
                            right + psd_gate, ntap_y - bar_half - rules["psd_space_ntap"]))
    add("NWell.drawing", Rect(x0 - dim.nwell_ntap, pmos_bottom - nwell_pmos,
                              right + dim.nwell_ntap, ntap_y + bar_half + dim.nwell_ntap))
    pre.outline = bounding(drawn)
    return pre

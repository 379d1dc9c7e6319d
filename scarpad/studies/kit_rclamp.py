# ----------------------------------------------------------------------------
# kit_rclamp.py    rclamp beside the kit's 3.3 V supply pad clamp
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from scarpad import ScarpadError
from scarpad.blocks.rclamp import DEFAULTS
from scarpad.characterise.corners import load_corners
from scarpad.characterise.library import lef_area
from scarpad.characterise.measure import Waveforms
from scarpad.netlist import RCLAMP_LENGTH_UM, TRIGGER_INVERTER
from scarpad.studies.hand_energy import spice_number
from scarpad.studies.kit_odrv import (KIT_CONFIG, PROJECT_CONFIG, RAIL_CLAMP_CELLS, ROOT, agree, cell_box,
                                      deck_parameter, extract_results, figures, heading, kit_io_folder,
                                      rst_table, signoff, simulate, wrap)
from scarpad.studies.trigger_tau import hand_time_constant, simulated_time_constant, trigger_of

COMMAND = "make study"
GENERATOR = "scarpad/studies/kit_rclamp.py"

# cells, benches and corners
CORNERS     = ("tt", "ss")
WAVE_CORNER = "tt"
KIT_PAD     = "sg13g2_IOPadIOVdd"
EDGE_DECK   = "benches/kit/kit_rclamp_edge.sp"
HOLD_DECK   = "benches/kit/kit_rclamp_hold.sp"
EDGE_DECKS  = ("benches/rclamp_edge.sp", EDGE_DECK)
HOLD_MA     = (50, 100, 200, 400)

# rclamp runs with its wiring as signoff/scarpad.toml extracts it, and with
# capacitance only through the kit configuration, like the kit's clamp cell
EXTRACTIONS = {
    "rc": "resistance and capacitance",
    "c": "capacitance only",
    "kit": "clamp capacitance only, trigger cells resistance and capacitance",
}
CAPACITANCE_ONLY = {"rclamp_parasitics": "c"}
WAVE_FILE   = "rclamp_edge_wave.txt"
WAVE_COLUMNS = ("clamp_ma", "trigger_v", "vdd_v")
CSV_COLUMNS  = ("time_ns",) + WAVE_COLUMNS
EDGE_NS     = 10

# The wave bench repeats the rclamp_edge condition on a finer grid, so its
# current at 10 ns must agree with that bench to this fraction.
END_POINT_TOLERANCE = 0.005

# The kit edge bench raises gmin past the antenna diode's stall.  gmin times
# the clamp gate voltage bounds what it can add, and that bound must stay
# below this fraction of each figure of the bench.
GMIN_SHARE = 0.001


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def deck_option(path, name):
    """Value of one option set on a '.option' line of a deck."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"deck {path} not found")
    found = re.findall(rf"^\.options?\b.*?\b{re.escape(name)}\s*=\s*(\S+)", path.read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ScarpadError(f"deck {path} sets {name} {len(found)} times, expected once")
    return spice_number(found[0], f"{path.name} {name}")


def gmin_share(gmin, gate_v, figure_a, label):
    """Share of a figure that gmin across the antenna diode can carry at
    most; refused above GMIN_SHARE."""
    if figure_a == 0:
        raise ScarpadError(f"{label}: the figure is 0, so no share of it can be bounded")
    share = abs(gmin * gate_v / figure_a)
    if share > GMIN_SHARE:
        raise ScarpadError(f"{label}: gmin {gmin:g} S at {gate_v:.4g} V carries up to {100 * share:.3g} % "
                           f"of {figure_a:.4g} A, more than {100 * GMIN_SHARE:g} %")
    return share


def placed_box(gds, pad_name, cell_names):
    """Bounding box (x0, y0, x1, y1) in um of the placements of the cells in
    the top level of a pad, each placed once."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise ScarpadError(f"GDS {gds} not found")
    try:
        library = gdstk.read_gds(str(gds))
    except OSError as error:
        raise ScarpadError(f"GDS {gds}: cannot read ({error})") from None
    pad = next((cell for cell in library.cells if cell.name == pad_name), None)
    if pad is None:
        raise ScarpadError(f"GDS {gds}: no cell {pad_name}")
    boxes = []
    for name in cell_names:
        placed = [reference for reference in pad.references
                  if (reference.cell if isinstance(reference.cell, str) else reference.cell.name) == name]
        if len(placed) != 1:
            raise ScarpadError(f"GDS {gds}: {pad_name} places {name} {len(placed)} times, expected once")
        box = placed[0].bounding_box()
        if box is None:
            raise ScarpadError(f"GDS {gds}: {name} has no shapes")
        boxes.append(box)
    scale = library.unit / 1e-6
    return (min(box[0][0] for box in boxes) * scale, min(box[0][1] for box in boxes) * scale,
            max(box[1][0] for box in boxes) * scale, max(box[1][1] for box in boxes) * scale)


# ----------------------------------------------------------------------------
# the study
# ----------------------------------------------------------------------------

@dataclass
class Clamp:
    name: str
    extraction: str         # key of EXTRACTIONS
    area_um2: float
    edge_ma: float          # at 10 ns into the edge
    peak_ua: float          # over the 1 ms ramp
    edge_leak_na: float     # 10 us after the edge
    ramp_leak_na: float     # 0.1 ms after the ramp
    hold_v: dict            # forced mA: VDD at 100 ns

    @property
    def density(self):
        """Edge current in uA per um2 of area."""
        return 1000 * self.edge_ma / self.area_um2

    def held_v(self, supply_v, source_ohm):
        """The supply at the cell at 10 ns, past the source resistance."""
        return supply_v - source_ohm * 1e-3 * self.edge_ma


def run_study():
    started = time.monotonic()
    found = {"date": date.today().isoformat()}

    # Extraction of the kit cells; a cell that fails makes signoff exit 1,
    # so each cell's own line is read instead of the status.
    _, output = signoff(["extract", KIT_CONFIG, *RAIL_CLAMP_CELLS])
    found["extract"] = extract_results(output, RAIL_CLAMP_CELLS)
    for cell, reason in found["extract"].items():
        if reason is not None:
            raise ScarpadError(f"signoff extract {KIT_CONFIG} {cell}: {reason}")

    # areas
    gds = kit_io_folder() / "gds" / "sg13g2_io.gds"
    found["kit_boxes"] = {cell: cell_box(gds, cell) for cell in RAIL_CLAMP_CELLS}
    found["pad_region"] = placed_box(gds, KIT_PAD, RAIL_CLAMP_CELLS)
    kit_area = sum(width * height for width, height in found["kit_boxes"].values())
    rclamp_area = lef_area(ROOT / "lef" / "rclamp.lef", "rclamp")

    # trigger of rclamp, by hand and by ngspice
    found["trigger"] = trigger_of(ROOT / "build" / "extracted" / "rclamp.spice")
    found["tau_hand"] = hand_time_constant(found["trigger"])
    found["tau_simulated"] = simulated_time_constant(found["trigger"], ROOT / "build" / "studies" / "trigger_tau")

    # benches at both corners
    found["gmin"] = deck_option(ROOT / EDGE_DECK, "gmin")
    sources = {deck: deck_parameter(ROOT / deck, "rsource") for deck in EDGE_DECKS}
    if len(set(sources.values())) != 1:
        raise ScarpadError(f"rsource differs between the edge decks: {sources}")
    found["rsource"] = sources[EDGE_DECKS[0]]
    found["supply"] = {corner.name: corner.vdd for corner in load_corners()}
    found["clamps"], found["gate"], found["shares"] = {}, {}, {}
    found["hold_gmin"] = deck_option(ROOT / HOLD_DECK, "gmin")
    holds = [f"hold_{current}ma_v" for current in HOLD_MA]
    for corner in CORNERS:
        clamps = []
        for extraction, config, defines in (("rc", PROJECT_CONFIG, None), ("c", KIT_CONFIG, CAPACITANCE_ONLY)):
            label = f"{corner}, rclamp with {EXTRACTIONS[extraction]}"
            edge = figures(simulate(config, "rclamp_edge", corner, defines)[0], ["clamp_ma", "leak_na"],
                           f"rclamp_edge {label}")
            ramp = figures(simulate(config, "rclamp_ramp", corner, defines)[0], ["peak_ua", "leak_na"],
                           f"rclamp_ramp {label}")
            hold = figures(simulate(config, "rclamp_hold", corner, defines)[0], holds, f"rclamp_hold {label}")
            clamps.append(Clamp("rclamp", extraction, rclamp_area, edge["clamp_ma"], ramp["peak_ua"], edge["leak_na"],
                                ramp["leak_na"], {current: hold[f"hold_{current}ma_v"] for current in HOLD_MA}))

        kit_edge = figures(simulate(KIT_CONFIG, "kit_rclamp_edge", corner)[0],
                           ["kit_clamp_ma", "kit_leak_na", "kit_gate_edge_v", "kit_gate_settle_v"],
                           f"kit_rclamp_edge {corner}")
        kit_ramp = figures(simulate(KIT_CONFIG, "kit_rclamp_ramp", corner)[0], ["kit_peak_ua", "kit_leak_na"],
                           f"kit_rclamp_ramp {corner}")
        kit_hold = figures(simulate(KIT_CONFIG, "kit_rclamp_hold", corner)[0],
                           [f"kit_{name}" for name in holds] + [f"kit_gate_{current}ma_v" for current in HOLD_MA],
                           f"kit_rclamp_hold {corner}")
        kit = Clamp("kit clamp", "kit", kit_area, kit_edge["kit_clamp_ma"], kit_ramp["kit_peak_ua"],
                    kit_edge["kit_leak_na"], kit_ramp["kit_leak_na"],
                    {current: kit_hold[f"kit_hold_{current}ma_v"] for current in HOLD_MA})
        found["clamps"][corner] = (*clamps, kit)

        found["gate"][corner] = (kit_edge["kit_gate_edge_v"], kit_edge["kit_gate_settle_v"])
        found["shares"][corner] = (
            gmin_share(found["gmin"], kit_edge["kit_gate_edge_v"], 1e-3 * kit.edge_ma, f"kit_rclamp_edge {corner} edge"),
            gmin_share(found["gmin"], kit_edge["kit_gate_settle_v"], 1e-9 * kit.edge_leak_na,
                       f"kit_rclamp_edge {corner} leakage"),
            max(gmin_share(found["hold_gmin"], kit_hold[f"kit_gate_{current}ma_v"], 1e-3 * current,
                           f"kit_rclamp_hold {corner} at {current} mA") for current in HOLD_MA))

    # waveforms of rclamp on the edge, held to rclamp_edge at 10 ns
    text, folder = simulate(KIT_CONFIG, "rclamp_edge_wave", WAVE_CORNER)
    found["wave"] = Waveforms(folder / WAVE_FILE, WAVE_COLUMNS)
    ends = figures(text, ["wave_clamp_ma", "wave_time_ns"], f"rclamp_edge_wave {WAVE_CORNER}")
    agree(ends["wave_time_ns"], EDGE_NS, 1e-6, "rclamp_edge_wave sample time")
    agree(ends["wave_clamp_ma"], found["clamps"][WAVE_CORNER][0].edge_ma, END_POINT_TOLERANCE,
          "rclamp_edge_wave current at 10 ns")

    found["minutes"] = (time.monotonic() - started) / 60
    return found


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def edge_csv(wave, run_date):
    lines = [f"# written by {GENERATOR} ({COMMAND}, {run_date}): rclamp on the 10 ns supply edge at {WAVE_CORNER}",
             ",".join(CSV_COLUMNS)]
    for index, seconds in enumerate(wave.time):
        values = [round(wave[column][index], 5) + 0.0 for column in WAVE_COLUMNS]
        lines.append(",".join([f"{seconds * 1e9:.2f}"] + [f"{value:.5f}" for value in values]))
    return "\n".join(lines) + "\n"


def report_text(found):
    corners = "tt (3.3 V, 25 °C) and ss (3.0 V, 125 °C)"
    boxes = found["kit_boxes"]
    x0, y0, x1, y1 = found["pad_region"]
    box_text = ", ".join(f"``{cell}`` {width:.2f} × {height:.2f} µm" for cell, (width, height) in boxes.items())
    project_area = found["clamps"][CORNERS[0]][0].area_um2
    trigger, hand, simulated = found["trigger"], found["tau_hand"], found["tau_simulated"]
    squares = sum(device.squares for device in trigger.resistors)
    mim_area = sum(device.area_um2 for device in trigger.capacitors)
    inverter = {kind: count * width for kind, count, width in TRIGGER_INVERTER}
    kit_area = found["clamps"][CORNERS[0]][-1].area_um2
    short = {"rc": "rc", "c": "c", "kit": "c and rc"}
    parts = [
        f".. written by {GENERATOR} ({COMMAND}), not by hand",
        ".. ---------------------------------------------------------------------------",
        ".. study_rclamp_kit.rst    rclamp beside the kit's 3.3 V supply pad clamp",
        ".. ---------------------------------------------------------------------------",
        "",
        "=" * 46,
        "rclamp beside the Kit's 3.3 V Supply Pad Clamp",
        "=" * 46,
        "",
        f"The figures below were made by ``{COMMAND}`` on {found['date']}, which took "
        f"{found['minutes']:.1f} minutes of wall time for this study.",
        "",
        heading("1. Comparison"),
        "",
        "The project's rail clamp ``rclamp`` is compared with the rail clamp of the kit's 3.3 V supply "
        f"pad ``{KIT_PAD}``. Both are RC-triggered: a resistor from the supply charges a trigger node, "
        "an inverter drives the gate of a wide NMOS from the supply to ground, and the NMOS conducts "
        "until the trigger node has followed the supply. The two are built as given in the following "
        "table.",
        "",
        rst_table(["part", "rclamp", f"{KIT_PAD}"], [
            ["resistor", f"{len(trigger.resistors)} rppd, {squares:.0f} squares", "``sg13g2_RCClampResistor``, "
             "26 rppd of 1 µm by 20 µm in series"],
            ["capacitor", f"{len(trigger.capacitors)} cap_cmim units, {mim_area:.0f} µm² in all",
             "NMOS gate of 126 µm by 9.5 µm in ``sg13g2_RCClampInverter``"],
            ["inverter", f"{inverter['p']:g} µm PMOS and {inverter['n']:g} µm NMOS, L = {RCLAMP_LENGTH_UM:g} µm",
             "350 µm PMOS and 108 µm NMOS, L = 0.5 µm"],
            ["clamp NMOS", f"{DEFAULTS['fingers'] * DEFAULTS['width']:g} µm, L = {RCLAMP_LENGTH_UM:g} µm",
             "``sg13g2_Clamp_N43N43D4R``, 756.8 µm, L = 0.6 µm"]]),
        "",
        f"The trigger of rclamp, read from its extracted netlist, has R = {hand.ohms / 1000:.1f} kΩ, "
        f"C = {hand.farads * 1e12:.3f} pF and τ = {hand.seconds * 1e6:.3f} µs by the rppd sheet resistance and "
        "MIM capacitance of the rule table, and R = "
        f"{simulated.ohms / 1000:.1f} kΩ, C = {simulated.farads * 1e12:.3f} pF and "
        f"τ = {simulated.seconds * 1e6:.3f} µs by an ngspice run of the same instances with the kit's models at "
        "tt. ``tests/test_hand_models.py`` holds each pair within a factor of √2.",
        "",
        "The kit's three cells are wired as in the pad: the resistor from the supply to the trigger "
        "node, the inverter from the trigger node to the clamp gate, and the clamp from the supply to "
        "ground. The kit cells are taken from the netlists that ``signoff extract`` writes with "
        f"``{KIT_CONFIG}``. rclamp is run twice: with resistance and capacitance, as ``signoff extract`` "
        f"writes it with ``{PROJECT_CONFIG}`` and as the library is signed off, and with capacitance only, "
        f"through ``{KIT_CONFIG}`` with ``-D rclamp_parasitics=c``. The kit's clamp cell carries "
        "capacitance only (section 2), so rclamp with capacitance only beside the kit clamp is the "
        "like-for-like pair of every table. Every bench runs through ``signoff sim``, so that the models "
        f"and corner sections are those of ``signoff``. The corners are {corners}.",
        "",
        heading("2. Extraction"),
        "",
        f"The kit cells were extracted by ``signoff extract {KIT_CONFIG}`` with the results given in the "
        "following table.",
        "",
        rst_table(["cell", "schematic", "wiring", "result"],
                  [["``sg13g2_Clamp_N43N43D4R``", "``schematics/kit/sg13g2_Clamp_N43N43D4R.spice``",
                    "capacitance", "written" if found["extract"]["sg13g2_Clamp_N43N43D4R"] is None else "FAIL"],
                   ["``sg13g2_RCClampResistor``", "``schematics/kit/sg13g2_RCClampResistor.spice``",
                    "resistance and capacitance",
                    "written" if found["extract"]["sg13g2_RCClampResistor"] is None else "FAIL"],
                   ["``sg13g2_RCClampInverter``", "the kit's CDL", "resistance and capacitance",
                    "written" if found["extract"]["sg13g2_RCClampInverter"] is None else "FAIL"]]),
        "",
        "Two cells need a schematic of the project's own, written from the kit's CDL. The CDL names the "
        "clamp's ground port ``tie``, while the layout labels it ``iovss``, so the match finds no label "
        "for ``tie``. The CDL gives the resistor as ``res_rppd`` devices, which the match does not take "
        "for the rppd that the layout extracts, and it lists 30 of them, where the layout draws 26. The "
        "clamp is extracted with wiring capacitance only, because Magic's resistance extraction of it "
        "stops on signal 11.",
        "",
        "In the tables below the column extraction gives rc for a netlist with resistance and "
        "capacitance, c for capacitance only, and c and rc for the kit clamp, whose clamp cell has "
        "capacitance only and whose resistor and inverter cells have both.",
        "",
        heading("3. Edge, Ramp and Leakage"),
        "",
        "The edge bench drives the supply from 0 V to the corner's supply in 10 ns through 10 Ω, and "
        "the clamp current is the current into the supply pin at 10 ns. The ramp bench drives the "
        "supply from 0 V to the corner's supply in 1 ms through 10 Ω, and the peak is the largest "
        "supply current over the ramp, the charging current of the trigger capacitance included. The "
        "leakage is read 10 µs after the edge and 0.1 ms after the ramp. The figures are given in the "
        "following table.",
        "",
        rst_table(["corner", "clamp", "extraction", "edge (mA)", "VDD at 10 ns (V)", "ramp peak (µA)",
                   "leakage after edge (nA)", "leakage after ramp (nA)"],
                  [[corner, clamp.name, short[clamp.extraction], f"{clamp.edge_ma:.2f}",
                    f"{clamp.held_v(found['supply'][corner], found['rsource']):.3f}", f"{clamp.peak_ua:.4f}",
                    f"{clamp.edge_leak_na:.4g}", f"{clamp.ramp_leak_na:.4g}"]
                   for corner in CORNERS for clamp in found["clamps"][corner]]),
        "",
        f"Both edge currents are set mostly by the {found['rsource']:g} Ω source. VDD at the cell, the "
        f"supply less {found['rsource']:g} Ω times the current, is where each clamp holds the rail at that "
        "current, so the edge figure ranks the clamps by the voltage that they hold, not by the current "
        "that they could carry.",
        "",
        "The leakage 0.1 ms after the ramp is the DC leakage at the supply. The kit clamp's leakage 10 µs "
        "after the edge lies above it, because its trigger node settles more slowly than that of "
        "rclamp, and the clamp still conducts slightly at that time.",
        "",
        heading("4. Held Voltage at a Forced Current"),
        "",
        "The hold bench forces a current into the supply pin, ramped from 0 to its value in 10 ns and "
        "held, with ground at 0 V, and reads the supply at the cell at 100 ns. Each clamp then carries "
        "the whole current, so the figure ranks the clamps by the voltage that they hold at a given "
        "current. The voltages are given in the following table.",
        "",
        rst_table(["corner", "clamp", "extraction", *(f"{current} mA (V)" for current in HOLD_MA)],
                  [[corner, clamp.name, short[clamp.extraction],
                    *(f"{clamp.hold_v[current]:.3f}" for current in HOLD_MA)]
                   for corner in CORNERS for clamp in found["clamps"][corner]]),
        "",
        "The difference between the two rows of rclamp at one current is the drop across its supply "
        "wiring, which the kit clamp's rows leave out. The row ``rclamp_hold_v`` of "
        f"``{PROJECT_CONFIG}`` binds the rc figure at 200 mA to at most 2.6 V at every corner.",
        "",
        heading("5. Area and Current Density"),
        "",
        f"The area of rclamp is its LEF size, guard rings included. The kit clamp's area is the sum of the "
        f"bounding boxes of its three cells in the kit's GDS ({box_text}). In the pad the three cells "
        f"lie within {x1 - x0:.2f} × {y1 - y0:.2f} µm ({(x1 - x0) * (y1 - y0):.0f} µm²), the gaps "
        "between them included, and the pad's supply buses run over them. The figures are given in the "
        "following table.",
        "",
        rst_table(["corner", "clamp", "extraction", "area (µm²)", "edge (mA)", "edge (µA/µm²)"],
                  [[corner, clamp.name, short[clamp.extraction], f"{clamp.area_um2:.1f}", f"{clamp.edge_ma:.2f}",
                    f"{clamp.density:.2f}"]
                   for corner in CORNERS for clamp in found["clamps"][corner]]),
        "",
        f"rclamp takes {project_area / kit_area:.2f} times the area of the kit clamp.",
        "",
        heading("6. rclamp on the Edge"),
        "",
        f"rclamp (rc) is run under the edge bench's conditions at {WAVE_CORNER} from 0 to 20 ns on a 0.1 ns "
        "grid. The clamp current, the trigger node and the supply at the cell are in "
        "``doc/study_rclamp_edge.csv`` and are plotted below. The current at 10 ns agrees with the edge "
        f"bench within {100 * END_POINT_TOLERANCE:g} %.",
        "",
        ".. image:: study_rclamp_edge.png",
        "   :alt: rclamp clamp current, trigger node and supply against time on the 10 ns edge",
        "",
        heading("7. Limits of the Comparison"),
        "",
        f"In the kit edge bench gmin is raised from 1 pS to {found['gmin'] * 1e6:g} µS. The kit's antenna "
        "diode on the clamp gate changes its current abruptly at −3 n Vt, where ngspice passes from the "
        "forward to the breakdown branch of its model, and when the inverter pulls the gate back to "
        "0 V after the edge the transient stops there (\"Timestep too small\"). Lower values of gmin "
        "stop in the same way. ngspice adds gmin across each diode junction. The kit's MOS model uses "
        "a fixed one of its own and its rppd model has no junction, so only the antenna diode takes "
        "it, and the added current is at most gmin times the gate voltage. That bound is given in the "
        "following table as a share of the figure that it touches. The kit's hold bench raises gmin "
        f"to {found['hold_gmin'] * 1e6:g} µS as well, because with the default its transient made no "
        "progress in 5 minutes at tt, and the share of its forced current is the largest over the four "
        "currents. The ramp bench runs with the default gmin.",
        "",
        rst_table(["corner", "gate at 10 ns (V)", "share of edge current", "gate at 10 µs (V)",
                   "share of leakage after edge", "share of forced current"],
                  [[corner, f"{found['gate'][corner][0]:.3f}", f"{found['shares'][corner][0]:.2e}",
                    f"{found['gate'][corner][1]:.3g}", f"{found['shares'][corner][1]:.2e}",
                    f"{found['shares'][corner][2]:.2e}"]
                   for corner in CORNERS]),
        "",
        "The substrate under ``sg13g2_RCClampResistor`` has no tap in that cell, so its extracted "
        "netlist gives the rppd bodies and the wiring capacitance to the substrate a node of their own, "
        "where the pad ties them to ``iovss``. The kit clamp's area leaves out the pad's buses and the "
        "space between the cells, while rclamp's area includes its guard rings. The configuration "
        f"``{KIT_CONFIG}`` names the planned fast corner because its kind needs a second extreme, and "
        "the study does not run it.",
        "",
    ]
    return "\n".join(wrap(part) for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_rclamp", description="rclamp beside the kit's supply pad clamp")
    parser.add_argument("--out", default="doc", help="folder of the report and the edge CSV")
    arguments = parser.parse_args(argv)
    try:
        found = run_study()
    except ScarpadError as error:
        print(f"kit_rclamp: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study_rclamp_kit.rst").write_text(report_text(found))
    (out / "study_rclamp_edge.csv").write_text(edge_csv(found["wave"], found["date"]))
    print(f"wrote {out / 'study_rclamp_kit.rst'} and {out / 'study_rclamp_edge.csv'} in {found['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# kit_igg.py    igg beside the input protection of sg13g2_IOPadIn
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from scarpad import ScarpadError
from scarpad.blocks.igg import DEFAULTS
from scarpad.characterise.corners import load_corners
from scarpad.characterise.library import lef_area
from scarpad.characterise.measure import Waveforms
from scarpad.rules import load_rules
from scarpad.studies.hand_energy import spice_number
from scarpad.studies.kit_odrv import (KIT_CONFIG, PROJECT_CONFIG, ROOT, agree, cell_box, extract_results, figures,
                                      heading, kit_io_folder, rst_table, signoff, simulate, wrap)
from scarpad.studies.kit_rclamp import deck_option
from scarpad.studies.trigger_tau import read_devices

COMMAND = "make study"
GENERATOR = "scarpad/studies/kit_igg.py"
TITLE = "igg beside the Input Protection of sg13g2_IOPadIn"

# cells, benches and corners
CORNERS      = ("tt", "ss")
WAVE_CORNER  = "tt"
KIT_PAD      = "sg13g2_IOPadIn"
PAD_CELLS    = ("sg13g2_DCNDiode", "sg13g2_DCPDiode")
CORE_CELL    = "sg13g2_SecondaryProtection"
INPUT_CELLS  = PAD_CELLS + (CORE_CELL,)
PASS_DECK    = "benches/kit/kit_igg_pass.sp"
CLAMP_DECK   = "benches/kit/kit_igg_clamp.sp"
WAVE_DECK    = "benches/kit/igg_clamp_wave.sp"
PULSE_DECKS  = ("benches/igg_clamp.sp", CLAMP_DECK, WAVE_DECK)
SOURCE_DECKS = ("benches/igg_pass.sp", PASS_DECK) + PULSE_DECKS
WAVE_FILE    = "igg_clamp_wave.txt"
WAVE_COLUMNS = ("igg_pad_v", "igg_core_v", "igg_pad_ma", "kit_pad_v", "kit_core_v", "kit_pad_ma")
CSV_COLUMNS  = ("time_ns",) + WAVE_COLUMNS
DIODES       = ("dantenna", "dpantenna")

# Each dantenna and dpantenna of the kit is three junctions (area,
# perimeter and corners) in its model file, and ngspice puts gmin across
# each of them.
JUNCTIONS_PER_DIODE = 3

# The extra current that gmin can carry, against each kit figure, must
# stay below these shares; the delay's bound is the looser one, because the
# pass deck needs the larger gmin.
DELAY_SHARE = 0.01
CLAMP_SHARE = 0.001

# The wave bench repeats the igg_clamp conditions, so its lowest CORE
# voltages must agree with those benches to this fraction.
WAVE_TOLERANCE = 0.005


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def bounded_share(extra, figure, limit, label):
    """The share of a figure that an extra quantity can make up at most;
    refused above limit."""
    if figure == 0:
        raise ScarpadError(f"{label}: the figure is 0, so no share of it can be bounded")
    share = abs(extra / figure)
    if share > limit:
        raise ScarpadError(f"{label}: gmin can make up {100 * share:.3g} % of the figure, more than "
                           f"{100 * limit:g} %")
    return share


def deck_value(path, name):
    """Value of one '.param name = value' line of a deck, SPICE suffixes
    read."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"deck {path} not found")
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ScarpadError(f"deck {path} sets {name} {len(found)} times, expected once")
    return spice_number(found[0], f"{path.name} {name}")


def same_value(decks, name):
    values = {deck: deck_value(ROOT / deck, name) for deck in decks}
    if len(set(values.values())) != 1:
        raise ScarpadError(f"{name} differs between the decks: {values}")
    return values[decks[0]]


def diode_count(path):
    """dantenna and dpantenna in the one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"extracted netlist {path} not found (run {COMMAND})")
    count, inside = 0, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise ScarpadError(f"{path.name} line {number}: .ends without .subckt")
            return count
        elif inside and keyword.startswith("x") and any(field in DIODES for field in fields):
            count += 1
    raise ScarpadError(f"{path.name}: no complete .subckt")


def series_ohms(path, rules=None):
    """The rppd of the secondary protection by the rule table's sheet and
    head resistance: the R that its CORE node sees towards PAD."""
    rules = rules or load_rules()
    _, _, devices = read_devices(path)
    resistors = [device for device in devices if device.model == "rppd"]
    if len(resistors) != 1:
        raise ScarpadError(f"{Path(path).name}: {len(resistors)} rppd, expected one")
    device = resistors[0]
    width_um = device.parameters["w"] * 1e6
    return (rules.electrical("rppd_sheet_resistance") * device.squares * device.copies
            + 2 * rules.electrical("rppd_head_resistance") / width_um) / device.copies


def placed_span(gds, pad_name, cell_names):
    """Bounding box (x0, y0, x1, y1) in um, in the pad's coordinates, of
    the shapes of the cells, each placed once anywhere in the pad."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise ScarpadError(f"GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ScarpadError(f"GDS {gds}: cannot read ({str(error).splitlines()[0]})") from None
    pad = layout.cell(pad_name)
    if pad is None:
        raise ScarpadError(f"GDS {gds}: no cell {pad_name}")

    boxes = []
    for name in cell_names:
        placed = []
        iterator = pad.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().name == name:
                placed.append(iterator.trans() * iterator.inst_trans())
            iterator.next()
        if len(placed) != 1:
            raise ScarpadError(f"GDS {gds}: {pad_name} places {name} {len(placed)} times, expected once")
        cell = layout.cell(name)
        shapes = db.Region()
        for layer in layout.layer_indexes():
            shapes += db.Region(cell.begin_shapes_rec(layer))
        if shapes.is_empty():
            raise ScarpadError(f"GDS {gds}: {name} has no shapes")
        boxes.append(shapes.bbox().transformed(placed[0]))
    scale = layout.dbu
    return (min(box.left for box in boxes) * scale, min(box.bottom for box in boxes) * scale,
            max(box.right for box in boxes) * scale, max(box.top for box in boxes) * scale)


# ----------------------------------------------------------------------------
# the study
# ----------------------------------------------------------------------------

@dataclass
class Protection:
    name: str
    area_um2: float
    delay_ns: float         # slower edge, source to CORE at 50 %
    leak_na: float          # PAD held at the supply
    core_v: float           # lowest over the pulse
    pad_v: float            # lowest over the pulse
    pad_ma: float           # out of PAD at the pulse's middle


def run_study():
    started = time.monotonic()
    found = {"date": date.today().isoformat()}
    rules = load_rules()

    # Extraction of the kit cells; a cell that fails makes signoff exit 1,
    # so each cell's own line is read instead of the status.
    _, output = signoff(["extract", KIT_CONFIG, *INPUT_CELLS])
    found["extract"] = extract_results(output, INPUT_CELLS)
    for cell, reason in found["extract"].items():
        if reason is not None:
            raise ScarpadError(f"signoff extract {KIT_CONFIG} {cell}: {reason}")

    # areas
    gds = kit_io_folder() / "gds" / "sg13g2_io.gds"
    found["kit_boxes"] = {cell: cell_box(gds, cell) for cell in INPUT_CELLS}
    found["pad_region"] = placed_span(gds, KIT_PAD, INPUT_CELLS)
    kit_area = sum(width * height for width, height in found["kit_boxes"].values())
    igg_area = lef_area(ROOT / "lef" / "igg.lef", "igg")

    # junctions under gmin and the secondary resistor
    extracted = ROOT / "build" / "extracted"
    found["pad_junctions"] = JUNCTIONS_PER_DIODE * sum(diode_count(extracted / f"{cell}.spice") for cell in PAD_CELLS)
    found["core_junctions"] = JUNCTIONS_PER_DIODE * diode_count(extracted / f"{CORE_CELL}.spice")
    found["secondary_ohms"] = series_ohms(extracted / f"{CORE_CELL}.spice", rules)
    found["gmin"] = {"pass": deck_option(ROOT / PASS_DECK, "gmin"), "clamp": deck_option(ROOT / CLAMP_DECK, "gmin")}

    # the decks must share their source, load and pulse
    for name, decks in (("rsource", SOURCE_DECKS), ("cload", SOURCE_DECKS), ("height", PULSE_DECKS),
                        ("width", PULSE_DECKS), ("edge", PULSE_DECKS)):
        found[name] = same_value(decks, name)

    # benches at both corners
    found["supply"] = {corner.name: corner.vdd for corner in load_corners()}
    found["protections"], found["kit_parts"], found["shares"] = {}, {}, {}
    for corner in CORNERS:
        passing = figures(simulate(PROJECT_CONFIG, "igg_pass", corner)[0], ["delay_ns", "leak_na"],
                          f"igg_pass {corner}")
        clamping = figures(simulate(PROJECT_CONFIG, "igg_clamp", corner)[0], ["core_v", "pad_v", "pad_ma"],
                           f"igg_clamp {corner}")
        project = Protection("igg", igg_area, passing["delay_ns"], passing["leak_na"], clamping["core_v"],
                             clamping["pad_v"], clamping["pad_ma"])

        kit_pass = figures(simulate(KIT_CONFIG, "kit_igg_pass", corner)[0], ["kit_delay_ns"],
                           f"kit_igg_pass {corner}")
        kit_leak = figures(simulate(KIT_CONFIG, "kit_igg_leak", corner)[0], ["kit_leak_na"],
                           f"kit_igg_leak {corner}")
        kit_clamp = figures(simulate(KIT_CONFIG, "kit_igg_clamp", corner)[0],
                            ["kit_core_v", "kit_pad_v", "kit_pad_ma", "kit_dcn_ma", "kit_sec_ma"],
                            f"kit_igg_clamp {corner}")
        kit = Protection("kit protection", kit_area, kit_pass["kit_delay_ns"], kit_leak["kit_leak_na"],
                         kit_clamp["kit_core_v"], kit_clamp["kit_pad_v"], kit_clamp["kit_pad_ma"])
        found["protections"][corner] = (project, kit)
        found["kit_parts"][corner] = (kit_clamp["kit_dcn_ma"], kit_clamp["kit_sec_ma"])
        found["shares"][corner] = gmin_shares(found, corner, kit)

    # waveforms of both over the pulse, held to the clamp benches
    text, folder = simulate(KIT_CONFIG, "igg_clamp_wave", WAVE_CORNER)
    found["wave"] = Waveforms(folder / WAVE_FILE, WAVE_COLUMNS)
    lowest = figures(text, ["wave_core_v", "wave_kit_core_v"], f"igg_clamp_wave {WAVE_CORNER}")
    project, kit = found["protections"][WAVE_CORNER]
    agree(lowest["wave_core_v"], project.core_v, WAVE_TOLERANCE, "igg_clamp_wave lowest CORE of igg")
    agree(lowest["wave_kit_core_v"], kit.core_v, WAVE_TOLERANCE, "igg_clamp_wave lowest CORE of the kit")

    found["minutes"] = (time.monotonic() - started) / 60
    return found


def gmin_shares(found, corner, kit):
    """Bounds of what gmin can add to each kit figure at one corner: the
    junction count times gmin times the largest voltage across a junction,
    against the current that sets the figure."""
    supply = found["supply"][corner]
    ohms, rsource = found["secondary_ohms"], found["rsource"]
    pad, core = found["pad_junctions"], found["core_junctions"]
    label = f"kit {corner}"

    # delay: against the current that charges each node at its 50 % crossing
    gmin = found["gmin"]["pass"]
    delay = max(bounded_share(gmin * core * supply, supply / (2 * ohms), DELAY_SHARE, f"{label} delay, CORE"),
                bounded_share(gmin * pad * supply, supply / (2 * rsource), DELAY_SHARE, f"{label} delay, PAD"))

    # clamp: the current out of PAD, and the CORE voltage through the rppd
    gmin = found["gmin"]["clamp"]
    widest = supply - found["height"]
    pad_current = bounded_share(gmin * pad * widest, 1e-3 * kit.pad_ma, CLAMP_SHARE, f"{label} PAD current")
    core_voltage = bounded_share(gmin * core * widest * ohms, kit.core_v, CLAMP_SHARE, f"{label} CORE voltage")
    return delay, pad_current, core_voltage


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def wave_csv(wave, run_date):
    lines = [f"# written by {GENERATOR} ({COMMAND}, {run_date}): igg and the kit's input protection over the "
             f"-3 V pulse at {WAVE_CORNER}", ",".join(CSV_COLUMNS)]
    for index, seconds in enumerate(wave.time):
        # adding 0.0 turns a rounded -0.0 into 0.0
        values = [round(wave[column][index], 4) + 0.0 for column in WAVE_COLUMNS]
        lines.append(",".join([f"{seconds * 1e9:.1f}"] + [f"{value:.4f}" for value in values]))
    return "\n".join(lines) + "\n"


def report_text(found):
    corners = "tt (3.3 V, 25 °C) and ss (3.0 V, 125 °C)"
    boxes = found["kit_boxes"]
    x0, y0, x1, y1 = found["pad_region"]
    box_text = ", ".join(f"``{cell}`` {width:.2f} × {height:.2f} µm" for cell, (width, height) in boxes.items())
    project_area = found["protections"][CORNERS[0]][0].area_um2
    kit_area = found["protections"][CORNERS[0]][1].area_um2
    pad_width = DEFAULTS["pad_width"]
    core_width = DEFAULTS["core_width"]
    rows = [(corner, protection) for corner in CORNERS for protection in found["protections"][corner]]
    parts = [
        f".. written by {GENERATOR} ({COMMAND}), not by hand",
        ".. ---------------------------------------------------------------------------",
        ".. study_igg_kit.rst    igg beside the input protection of sg13g2_IOPadIn",
        ".. ---------------------------------------------------------------------------",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        f"The figures below were made by ``{COMMAND}`` on {found['date']}, which took "
        f"{found['minutes']:.1f} minutes of wall time for this study.",
        "",
        heading("1. Comparison"),
        "",
        "The project's input clamp ``igg`` is compared with the input protection of the kit's input pad "
        f"``{KIT_PAD}``. Both put a primary clamp on PAD, a series resistor from PAD to the core node and "
        "a secondary clamp on the core node. They are built as given in the following table.",
        "",
        rst_table(["part", "igg", KIT_PAD], [
            ["primary clamp", f"grounded-gate NMOS, {pad_width:g} µm, L = 0.45 µm",
             "``sg13g2_DCNDiode`` (two dantenna of 35 µm², to iovss) and ``sg13g2_DCPDiode`` (two dpantenna "
             "of 35 µm², to iovdd)"],
            ["series resistor", f"rppd of {DEFAULTS['resistance']:g} Ω", "rppd of 1 µm by 2 µm in "
             f"``{CORE_CELL}``, {found['secondary_ohms']:.0f} Ω by the rule table"],
            ["secondary clamp", f"grounded-gate NMOS, {core_width:g} µm, L = 0.45 µm",
             f"a dantenna to iovss and a dpantenna to iovdd in ``{CORE_CELL}``"]]),
        "",
        "The kit's cells are wired as in the pad: ``sg13g2_DCNDiode`` from iovss to PAD, "
        "``sg13g2_DCPDiode`` from PAD to iovdd, and the secondary protection from PAD to the core node, "
        "which feeds the level shifter's input in the pad and carries the same 100 fF as igg's CORE "
        "here. iovdd is the corner's supply. igg is taken from the netlist that ``signoff extract`` "
        f"writes with ``{PROJECT_CONFIG}`` and the kit cells from those that it writes with "
        f"``{KIT_CONFIG}``. Every bench runs through ``signoff sim``, so that the models and corner "
        f"sections are those of ``signoff``. The corners are {corners}.",
        "",
        heading("2. Extraction"),
        "",
        f"The kit cells were extracted by ``signoff extract {KIT_CONFIG}`` with the results given in the "
        "following table.",
        "",
        rst_table(["cell", "schematic", "wiring", "result"],
                  [["``sg13g2_DCNDiode``", "the kit's CDL", "capacitance",
                    "written" if found["extract"]["sg13g2_DCNDiode"] is None else "FAIL"],
                   ["``sg13g2_DCPDiode``", "the kit's CDL", "resistance and capacitance",
                    "written" if found["extract"]["sg13g2_DCPDiode"] is None else "FAIL"],
                   [f"``{CORE_CELL}``", f"``schematics/kit/{CORE_CELL}.spice``", "capacitance",
                    "written" if found["extract"][CORE_CELL] is None else "FAIL"]]),
        "",
        "The diodes' pad side comes in two labelled pieces in each diode cell, which the pad joins, so "
        "the configuration lists it as joined. The secondary protection needs a schematic of the "
        "project's own, written from the kit's CDL, because the CDL names its ports minus and plus "
        "where the layout labels iovss and iovdd, and gives the resistor as a res_rppd device, which "
        "the match does not take for the rppd that the layout extracts. Magic's resistance extraction "
        "of ``sg13g2_DCNDiode`` and of the secondary protection stops on signal 11, so their wiring "
        "carries capacitance only.",
        "",
        heading("3. Pass and Leakage"),
        "",
        f"The pass bench drives PAD from {found['rsource']:g} Ω with a 50 MHz square wave from 0 V to the "
        "corner's supply, with 0.1 ns edges, and the delay is the slower of the rise and the fall from "
        "the source's 50 % crossing to CORE's on the second period. The leakage is the current into "
        "PAD held at the corner's supply, which is also the kit's iovdd, so that no kit diode is biased "
        "forward. The figures are given in the following table, beside the limits of igg's spec rows.",
        "",
        rst_table(["corner", "protection", "delay (ns)", "limit (ns)", "leakage (nA)", "limit (nA)"],
                  [[corner, item.name, f"{item.delay_ns:.4f}", "1", f"{item.leak_na:.4g}", "10"]
                   for corner, item in rows]),
        "",
        heading("4. Clamp"),
        "",
        f"The clamp bench drives PAD from {found['rsource']:g} Ω with a pulse from 0 V to "
        f"{found['height']:g} V, 2 µs long with 10 ns edges. CORE and PAD are the lowest voltages over "
        "the pulse, and the PAD current is the current out of PAD at the pulse's middle, that of every "
        "part of the protection together. The figures are given in the following table, with igg's "
        "limit of −1.2 V on CORE.",
        "",
        rst_table(["corner", "protection", "CORE (V)", "margin (V)", "PAD (V)", "PAD current (mA)"],
                  [[corner, item.name, f"{item.core_v:.3f}", f"{item.core_v + 1.2:.3f}", f"{item.pad_v:.3f}",
                    f"{item.pad_ma:.3f}"] for corner, item in rows]),
        "",
        "Of the kit's PAD current, ``sg13g2_DCNDiode`` carries "
        + " and ".join(f"{found['kit_parts'][corner][0]:.3f} mA at {corner}" for corner in CORNERS)
        + ", and the secondary protection "
        + " and ".join(f"{found['kit_parts'][corner][1]:.4f} mA at {corner}" for corner in CORNERS) + ".",
        "",
        "The kit's protection leaves CORE near the pulse in these runs, because its diodes are modelled "
        "by the kit's dantenna and dpantenna, whose model file states that they are made for the "
        "reverse direction. Their forward current is held back by series resistances of 219 kΩ·µm² in "
        "the area part alone, about 6 kΩ for each 35 µm² diode of ``sg13g2_DCNDiode``, so the pad's "
        "primary clamp carries under 1 mA. Diodes of that size in silicon carry far more, and the "
        "kit's CORE figure describes its model, not its pad. igg's clamp conducts through the NMOS "
        "channel in reverse and its drain junction, which the PSP model covers in both directions.",
        "",
        heading("5. Area"),
        "",
        "The area of igg is its LEF size, guard rings included. The kit protection's area is the sum "
        f"of the bounding boxes of its three cells in the kit's GDS ({box_text}). In the pad the three "
        f"cells lie within {x1 - x0:.2f} × {y1 - y0:.2f} µm ({(x1 - x0) * (y1 - y0):.0f} µm²), the "
        "secondary protection inside the level shifter, the gaps between them included. The figures "
        "are given in the following table.",
        "",
        rst_table(["protection", "area (µm²)", "span in the pad (µm²)"],
                  [["igg", f"{project_area:.1f}", ""],
                   ["kit protection", f"{kit_area:.1f}", f"{(x1 - x0) * (y1 - y0):.0f}"]]),
        "",
        f"igg takes {project_area / kit_area:.2f} times the summed area of the kit's cells.",
        "",
        heading("6. igg and the Kit over the Pulse"),
        "",
        f"Both are run side by side under the clamp bench's conditions at {WAVE_CORNER}, on a 5 ns grid. "
        "PAD, CORE and the current out of PAD of both are in ``doc/study_igg_clamp.csv`` and are "
        "plotted below. The lowest CORE voltage of each agrees with its clamp bench within "
        f"{100 * WAVE_TOLERANCE:g} %.",
        "",
        ".. image:: study_igg_clamp.png",
        "   :alt: igg and the kit's input protection over the pulse",
        "",
        heading("7. Limits of the Comparison"),
        "",
        f"In the kit's pass deck gmin is raised from 1 pS to {found['gmin']['pass'] * 1e6:g} µS, and in "
        f"its clamp deck to {found['gmin']['clamp'] * 1e9:g} nS. The kit's dantenna couples a transit "
        "time of 0.7 µs with soft breakdown, and at lower values the step of the small diode in the "
        "secondary protection falls below 1e-20 s as CORE leaves 0 V, so the transient stops or does "
        "not end. ngspice adds gmin across each diode junction, and each kit diode is three junctions "
        f"in its model file, {found['pad_junctions']} on PAD and {found['core_junctions']} on CORE. "
        "The extra current is at most gmin times that count and the largest voltage across a "
        "junction. It is bounded against the current that charges each node at its 50 % crossing "
        f"for the delay (limit {100 * DELAY_SHARE:g} %), against the PAD current, and through the "
        f"secondary resistor against the CORE voltage (limit {100 * CLAMP_SHARE:g} %), as given in "
        "the following table. The leakage runs in an operating point at the default gmin, and igg's "
        "netlist holds no diode instance, so its benches keep the default.",
        "",
        rst_table(["corner", "delay", "PAD current", "CORE voltage"],
                  [[corner, *(f"{share:.2e}" for share in found["shares"][corner])] for corner in CORNERS]),
        "",
        "The models hold no snapback and no second breakdown, so positive pulses and human-body-model "
        "levels are not compared. The kit protection's area leaves out the pad's buses and the space "
        "between the cells, while igg's area includes its guard rings. The configuration "
        f"``{KIT_CONFIG}`` names the planned fast corner because its kind needs a second extreme, and "
        "the study does not run it.",
        "",
    ]
    return "\n".join(wrap(part) for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_igg", description="igg beside the kit's input protection")
    parser.add_argument("--out", default="doc", help="folder of the report and the pulse CSV")
    arguments = parser.parse_args(argv)
    try:
        found = run_study()
    except ScarpadError as error:
        print(f"kit_igg: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study_igg_kit.rst").write_text(report_text(found))
    (out / "study_igg_clamp.csv").write_text(wave_csv(found["wave"], found["date"]))
    print(f"wrote {out / 'study_igg_kit.rst'} and {out / 'study_igg_clamp.csv'} in {found['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# kit_odrv.py    odrv beside the kit's 30 mA output stage
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.library import lef_area
from scarpad.characterise.measure import Waveforms
from scarpad.characterise.runner import printed_value
from scarpad.kit import kit_root
from scarpad.liberty_read import read_liberty, table_index, table_values
from scarpad.studies.drain_resistance import on_net, pin_resistance, read_network
from scarpad.studies.fo4 import interpolate

ROOT = Path(__file__).resolve().parent.parent.parent
COMMAND = "make study"
GENERATOR = "scarpad/studies/kit_odrv.py"

# configurations, cells and benches
PROJECT_CONFIG   = "signoff/scarpad.toml"
KIT_CONFIG       = "signoff/kit_io.toml"
KIT_DECKS        = ("benches/kit/kit_iv.sp", "benches/kit/kit_tran.sp")
CORNERS          = ("tt", "ss")
SWEEP_CORNER     = "tt"
VARIANTS         = ("odrv_dmin", "odrv_d1u", "odrv_d5u")
STAGE_CELLS      = ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D")
RAIL_CLAMP_CELLS = ("sg13g2_Clamp_N43N43D4R", "sg13g2_RCClampResistor", "sg13g2_RCClampInverter")
LOADS_PF         = (2, 6, 30)
DRIVERS          = {"dmin": "odrv_dmin", "kit": "kit stage"}
EDGES            = ("rise", "fall", "rise_delay", "fall_delay")
SWEEP_COLUMNS    = ("dmin_sink_ma", "dmin_source_ma", "kit_sink_ma", "kit_source_ma")
SWEEP_FILE       = "kit_sweep.txt"

# the kit's Liberty of sg13g2_IOPadOut30mA, quoted at one point only
KIT_PAD           = "sg13g2_IOPadOut30mA"
KIT_PAD_OUTPUT    = "pad"
KIT_PAD_INPUT     = "c2p"
KIT_LIBERTY       = {"tt": "sg13g2_io_typ_1p2V_3p3V_25C.lib", "ss": "sg13g2_io_slow_1p08V_3p0V_125C.lib"}
REFERENCE_SLEW_NS = 0.1
REFERENCE_LOAD_PF = 2.0
LIBERTY_TABLES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBERTY_AXES      = ("input_net_transition", "total_output_net_capacitance")
LIBERTY_SLEW_KEYS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                     "slew_derate_from_library")

# The sweep's end points repeat the odrv_iv and kit_iv conditions, so they
# must agree with those benches to this fraction.
END_POINT_TOLERANCE = 0.005

# the kit PMOS cell: its fingers, and the nets whose wiring carries its current
WIRING_CORNER      = "tt"
KIT_PMOS_FINGER_UM = 6.66
KIT_LENGTH_UM      = 0.6
KIT_PMOS_NETS      = ("iovdd", "pad")


def kit_io_folder():
    return kit_root() / "libs.ref" / "sg13g2_io"


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def extract_results(text, cells):
    """Per cell, None where signoff extract wrote its netlist, else the
    reason that signoff printed."""
    results = {}
    for cell in cells:
        failed = re.search(rf"^FAIL\s+{re.escape(cell)}:\s*(.+)$", text, re.MULTILINE)
        wrote = re.search(rf"^wrote\s+\S*\b{re.escape(cell)}\.spice\s*$", text, re.MULTILINE)
        if failed:
            results[cell] = failed.group(1).strip()
        elif wrote:
            results[cell] = None
        else:
            raise ScarpadError(f"signoff extract printed nothing about {cell}")
    return results


def deck_parameter(path, name):
    """Value of one '.param name = value' line of a deck."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"deck {path} not found")
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise ScarpadError(f"deck {path} sets no {name}")
    return number(match.group(1), f"{path.name} {name}")


def number(text, name):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ScarpadError(f"{name}: '{text}' is not a number") from None


@dataclass
class LibertyPoint:
    library: str
    values: dict            # ns, by table name
    max_capacitance: float  # pF
    slew: dict              # thresholds in % and the derate


def liberty_point(path, cell_name, output_pin, input_pin, slew_ns, load_pf):
    """Delay and transition tables of one arc at one point, inside the
    table and at or below the pin's max_capacitance."""
    library = read_liberty(path)
    name = f"{Path(path).name} {cell_name}"
    if library.attributes.get("time_unit") != "1ns" or library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise ScarpadError(f"{name}: units are not 1ns and 1 pF")
    cell = library.child("cell", cell_name)
    if cell is None:
        raise ScarpadError(f"{name}: no such cell")
    pin = cell.child("pin", output_pin)
    if pin is None:
        raise ScarpadError(f"{name}: no pin {output_pin}")
    if "max_capacitance" not in pin.attributes:
        raise ScarpadError(f"{name}: pin {output_pin} has no max_capacitance")
    max_capacitance = number(pin.attributes["max_capacitance"], f"{name} max_capacitance")
    if load_pf > max_capacitance:
        raise ScarpadError(f"{name}: load {load_pf:g} pF lies above max_capacitance {max_capacitance:g} pF")
    timing = next((group for group in pin.children("timing")
                   if group.attributes.get("related_pin") == input_pin), None)
    if timing is None:
        raise ScarpadError(f"{name}: no timing from {input_pin} to {output_pin}")

    values = {}
    for kind in LIBERTY_TABLES:
        table = timing.child(kind)
        if table is None:
            raise ScarpadError(f"{name}: no {kind}")
        template = library.child("lu_table_template", table.arguments[0] if table.arguments else None)
        axes = None if template is None else (template.attributes.get("variable_1"),
                                               template.attributes.get("variable_2"))
        if axes != LIBERTY_AXES:
            raise ScarpadError(f"{name} {kind}: template axes are {axes}, expected {LIBERTY_AXES}")
        values[kind] = interpolate(table_values(table, name), table_index(table, "index_1", name),
                                   table_index(table, "index_2", name), slew_ns, load_pf, f"{name} {kind}")

    slew = {}
    for key in LIBERTY_SLEW_KEYS:
        if key not in library.attributes:
            raise ScarpadError(f"{name}: no {key}")
        slew[key] = number(library.attributes[key], f"{name} {key}")
    return LibertyPoint(Path(path).name, values, max_capacitance, slew)


def cell_box(gds, cell_name):
    """Width and height in um of the polygons of one cell of a GDS file,
    labels left out."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise ScarpadError(f"GDS {gds} not found")
    try:
        library = gdstk.read_gds(str(gds))
    except OSError as error:
        raise ScarpadError(f"GDS {gds}: cannot read ({error})") from None
    cell = next((cell for cell in library.cells if cell.name == cell_name), None)
    if cell is None:
        raise ScarpadError(f"GDS {gds}: no cell {cell_name}")
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(include_paths=True)]
    if not boxes:
        raise ScarpadError(f"GDS {gds}: cell {cell_name} has no shapes")
    scale = library.unit / 1e-6
    width = (max(box[1][0] for box in boxes) - min(box[0][0] for box in boxes)) * scale
    height = (max(box[1][1] for box in boxes) - min(box[0][1] for box in boxes)) * scale
    return width, height


def agree(first, second, tolerance, label):
    """Refuse two figures that differ by more than tolerance of the larger."""
    larger = max(abs(first), abs(second))
    if larger == 0 or abs(first - second) > tolerance * larger:
        raise ScarpadError(f"{label}: {first:.4g} and {second:.4g} differ by more than {100 * tolerance:g} %")


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------

def signoff(arguments):
    result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode, (result.stdout + result.stderr).strip()


def simulate(config, bench, corner, defines=None):
    """Log text and folder of one bench run at one corner, with the
    configuration's [vars] set as defines gives them."""
    settings = [argument for name, value in (defines or {}).items() for argument in ("-D", f"{name}={value}")]
    label = " ".join(["signoff sim", config, bench, "--corner", corner, *settings])
    status, output = signoff(["sim", config, bench, "--corner", corner, *settings])
    if status != 0:
        last = output.splitlines()[-1] if output else "no output"
        raise ScarpadError(f"{label} failed: {last}")
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        raise ScarpadError(f"{label}: no run log at {log}")
    return log.read_text(errors="replace"), folder


def figures(text, names, label):
    return {name: printed_value(text, name, label) for name in names}


# ----------------------------------------------------------------------------
# the study
# ----------------------------------------------------------------------------

@dataclass
class Driver:
    name: str
    area_um2: float
    sink_ma: float
    source_ma: float

    @property
    def sink_density(self):
        return 1000 * self.sink_ma / self.area_um2

    @property
    def source_density(self):
        return 1000 * self.source_ma / self.area_um2


def run_study():
    started = time.monotonic()
    found = {"date": date.today().isoformat()}

    # the NMOS gate's low level in the transient, and in the bench that prices it
    levels = {deck: deck_parameter(ROOT / deck, "ngate_low") for deck in KIT_DECKS}
    if len(set(levels.values())) != 1:
        raise ScarpadError(f"ngate_low differs between the kit decks: {levels}")
    found["ngate_low"] = levels[KIT_DECKS[0]]

    # Extraction of the kit cells.  A rail-clamp cell that fails makes signoff
    # exit 1, so each cell's own line is read instead of the status.
    _, output = signoff(["extract", KIT_CONFIG, *STAGE_CELLS, *RAIL_CLAMP_CELLS])
    found["extract"] = extract_results(output, STAGE_CELLS + RAIL_CLAMP_CELLS)
    for cell in STAGE_CELLS:
        if found["extract"][cell] is not None:
            raise ScarpadError(f"signoff extract {KIT_CONFIG} {cell}: {found['extract'][cell]}")

    # areas
    gds = kit_io_folder() / "gds" / "sg13g2_io.gds"
    found["kit_boxes"] = {cell: cell_box(gds, cell) for cell in STAGE_CELLS}
    kit_area = sum(width * height for width, height in found["kit_boxes"].values())
    areas = {variant: lef_area(ROOT / "lef" / f"{variant}.lef", variant) for variant in VARIANTS}

    # benches at both corners
    found["drivers"], found["tran"], found["off"] = {}, {}, {}
    for corner in CORNERS:
        text, _ = simulate(PROJECT_CONFIG, "odrv_iv", corner)
        drivers = []
        for variant in VARIANTS:
            short = variant.removeprefix("odrv_")
            values = figures(text, [f"{short}_sink_ma", f"{short}_source_ma"], f"odrv_iv {corner}")
            drivers.append(Driver(variant, areas[variant], values[f"{short}_sink_ma"], values[f"{short}_source_ma"]))
        text, _ = simulate(KIT_CONFIG, "kit_iv", corner)
        values = figures(text, ["kit_sink_ma", "kit_source_ma", "kit_off_na", "kit_off_nlow_na"], f"kit_iv {corner}")
        drivers.append(Driver("kit stage", kit_area, values["kit_sink_ma"], values["kit_source_ma"]))
        found["drivers"][corner] = drivers
        found["off"][corner] = (values["kit_off_na"], values["kit_off_nlow_na"])

        text, _ = simulate(KIT_CONFIG, "kit_tran", corner)
        names = [f"{driver}_{load}p_{edge}_ns" for driver in DRIVERS for load in LOADS_PF for edge in EDGES]
        found["tran"][corner] = figures(text, names, f"kit_tran {corner}")

    # the kit PMOS stage's wiring: its source current with capacitance only,
    # and the resistance of its supply and PAD wiring by the nodal solver
    text, _ = simulate(KIT_CONFIG, "kit_iv", WIRING_CORNER, {"kit_pmos_parasitics": "c"})
    found["pmos_c_source_ma"] = figures(text, ["kit_source_ma"], f"kit_iv {WIRING_CORNER} capacitance only")[
        "kit_source_ma"]
    netlist = ROOT / "build" / "extracted" / f"{STAGE_CELLS[1]}.spice"
    network = read_network(netlist)
    found["pmos_wiring"] = {
        net: (sum(on_net(r.first, net) and on_net(r.second, net) for r in network.resistors),
              pin_resistance(netlist, net, KIT_PMOS_FINGER_UM, KIT_LENGTH_UM).tied)
        for net in KIT_PMOS_NETS}

    # sweep, its end points held to the benches above
    text, folder = simulate(KIT_CONFIG, "kit_sweep", SWEEP_CORNER)
    found["sweep"] = Waveforms(folder / SWEEP_FILE, SWEEP_COLUMNS)
    ends = figures(text, [f"sweep_{column}" for column in SWEEP_COLUMNS], f"kit_sweep {SWEEP_CORNER}")
    dmin, kit = found["drivers"][SWEEP_CORNER][0], found["drivers"][SWEEP_CORNER][-1]
    for column, bench_value in (("dmin_sink_ma", dmin.sink_ma), ("dmin_source_ma", dmin.source_ma),
                                ("kit_sink_ma", kit.sink_ma), ("kit_source_ma", kit.source_ma)):
        agree(ends[f"sweep_{column}"], bench_value, END_POINT_TOLERANCE, f"kit_sweep end point {column}")

    # the kit's Liberty
    found["liberty"] = {corner: liberty_point(kit_io_folder() / "lib" / KIT_LIBERTY[corner], KIT_PAD, KIT_PAD_OUTPUT,
                                              KIT_PAD_INPUT, REFERENCE_SLEW_NS, REFERENCE_LOAD_PF)
                        for corner in CORNERS}

    found["minutes"] = (time.monotonic() - started) / 60
    return found


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

WIDTH = 88


def rst_table(headers, rows):
    cells = [[str(value) for value in row] for row in [headers, *rows]]
    widths = [max(len(row[index]) for row in cells) for index in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def sweep_csv(sweep):
    lines = [f"# written by {GENERATOR} ({COMMAND}): PAD current against PAD voltage at {SWEEP_CORNER}, 3.3 V supply",
             ",".join(("pad_v",) + SWEEP_COLUMNS)]
    for index, pad_v in enumerate(sweep.time):
        # adding 0.0 turns a rounded -0.0 into 0.0
        lines.append(",".join([f"{pad_v:.3f}"] + [f"{round(sweep[column][index], 4) + 0.0:.4f}"
                                                  for column in SWEEP_COLUMNS]))
    return "\n".join(lines) + "\n"


def report_text(found):
    corners = "tt (3.3 V, 25 °C) and ss (3.0 V, 125 °C)"
    kit_boxes = found["kit_boxes"]
    wiring_rc = found["drivers"][WIRING_CORNER][-1].source_ma
    iovdd, pad = (found["pmos_wiring"][net] for net in KIT_PMOS_NETS)
    parts = [
        f".. written by {GENERATOR} ({COMMAND}), not by hand",
        ".. ---------------------------------------------------------------------------",
        ".. study_odrv_kit.rst    odrv beside the kit's 30 mA output stage",
        ".. ---------------------------------------------------------------------------",
        "",
        "=" * 40,
        "odrv beside the Kit's 30 mA Output Stage",
        "=" * 40,
        "",
        f"The figures below were made by ``{COMMAND}`` on {found['date']}, which took "
        f"{found['minutes']:.1f} minutes of wall time.",
        "",
        heading("1. Comparison"),
        "",
        "The project's output driver ``odrv`` is compared with the output stage of the kit's "
        f"``{KIT_PAD}``, which is the two kit cells ``sg13g2_Clamp_N15N15D`` (NMOS, 66 µm) and "
        "``sg13g2_Clamp_P15N15D`` (PMOS, 199.8 µm), both at L = 0.6 µm. The odrv variants carry "
        "80 µm of NMOS and 248 µm of PMOS at the same length. Both are taken from the netlists that "
        f"``signoff extract`` writes, odrv with ``{PROJECT_CONFIG}`` and the kit cells with "
        f"``{KIT_CONFIG}``, and every bench runs through ``signoff sim``, so that the models and "
        f"corner sections are those of ``signoff``. The corners are {corners}.",
        "",
        "odrv is driven at its A input through its own pre-driver, with OE high. The kit stage has its "
        "clamp gates driven directly by ideal sources, so that the kit's level shifter and gate "
        "decoder are left out. The kit's pad diodes (sg13g2_DCNDiode and sg13g2_DCPDiode) are left out "
        "as well.",
        "",
        heading("2. Extraction"),
        "",
        f"The kit cells were extracted by ``signoff extract {KIT_CONFIG}`` with the results given in "
        "the following table. The rail-clamp cells are compared in ``doc/study_rclamp_kit.rst``.",
        "",
        rst_table(["cell", "use", "result"],
                  [[f"``{cell}``", "output stage" if cell in STAGE_CELLS else "rail clamp",
                    "written" if found["extract"][cell] is None else f"FAIL: {found['extract'][cell]}"]
                   for cell in STAGE_CELLS + RAIL_CLAMP_CELLS]),
        "",
        "``sg13g2_Clamp_N15N15D`` is extracted with wiring capacitance only (``parasitics = \"c\"``), "
        "because Magic's resistance extraction of that cell stops on signal 11. Its NMOS therefore "
        "sees no metal resistance, while odrv and ``sg13g2_Clamp_P15N15D`` are extracted with "
        "resistance and capacitance, so the sink currents of section 3 set odrv with its wiring "
        "beside the kit NMOS without its own.",
        "",
        f"The wiring's share can be seen on the kit's PMOS cell. At {WIRING_CORNER} its source current of "
        f"section 3 is {wiring_rc:.2f} mA as extracted with resistance and {found['pmos_c_source_ma']:.2f} mA "
        f"with capacitance only (``-D kit_pmos_parasitics=c``). The extracted netlist holds {iovdd[0]} "
        f"resistors on iovdd, {iovdd[1]:.3f} Ω from the iovdd port to the sources of its "
        f"{KIT_PMOS_FINGER_UM:g} µm fingers tied together, and {pad[0]} on pad, {pad[1]:.3f} Ω from the pad "
        "port to their drains, by the project's nodal solver (``scarpad pin-resistance``). At that "
        f"current iovdd drops {iovdd[1] * wiring_rc:.0f} mV and pad {pad[1] * wiring_rc:.1f} mV, so "
        "most of the difference lies in the iovdd wiring, whose drop lowers the gate drive as well.",
        "",
        heading("3. Output Current and Area"),
        "",
        "Sink current is taken with PAD held at 3.3 V and the NMOS on (A low, or the clamp gates "
        "high), and source current with PAD held at 0 V and the PMOS on (A high, or the clamp gates "
        "low). Both corners feed 3.3 V, as the odrv_iv figure is defined. The odrv areas are the LEF "
        "sizes and include the pre-driver and the guard rings. The kit stage's area is the sum of "
        f"the bounding boxes of its two cells in the kit's GDS, {kit_boxes[STAGE_CELLS[0]][0]:.2f} × "
        f"{kit_boxes[STAGE_CELLS[0]][1]:.2f} µm and {kit_boxes[STAGE_CELLS[1]][0]:.2f} × "
        f"{kit_boxes[STAGE_CELLS[1]][1]:.2f} µm. The figures are given in the following table.",
        "",
        rst_table(["corner", "driver", "area (µm²)", "sink (mA)", "source (mA)",
                   "sink (µA/µm²)", "source (µA/µm²)"],
                  [[corner, driver.name, f"{driver.area_um2:.1f}", f"{driver.sink_ma:.2f}",
                    f"{driver.source_ma:.2f}", f"{driver.sink_density:.2f}", f"{driver.source_density:.2f}"]
                   for corner in CORNERS for driver in found["drivers"][corner]]),
        "",
        heading("4. PAD Transitions"),
        "",
        "odrv_dmin and the kit stage drive the same loads on one bench at the corner's own supply. "
        "A, or the clamp gates, are ramped in 0.1 ns. Transitions are measured from 20 % to 80 % of "
        "the supply with no derate. Delays run from the 50 % point of the ramp that turns the driving "
        "device on to the 50 % point of PAD, so odrv's delay includes its pre-driver and the kit "
        "stage's includes none. The figures, in ns, are given in the following table.",
        "",
        rst_table(["corner", "load (pF)", "driver", "rise", "fall", "rise delay", "fall delay"],
                  [[corner, str(load), DRIVERS[driver]]
                   + [f"{found['tran'][corner][f'{driver}_{load}p_{edge}_ns']:.3f}" for edge in EDGES]
                   for corner in CORNERS for load in LOADS_PF for driver in DRIVERS]),
        "",
        heading("5. Current against PAD Voltage"),
        "",
        f"PAD is swept from 0 to 3.3 V at {SWEEP_CORNER} with a 3.3 V supply, under the conditions of "
        "section 3. The curves are in ``doc/study_odrv_kit_iv.csv`` and are plotted below. The end "
        "points of the sweep agree with the bench figures of section 3 within "
        f"{100 * END_POINT_TOLERANCE:g} %.",
        "",
        ".. image:: study_odrv_kit_iv.png",
        "   :alt: sink and source current against PAD voltage, odrv_dmin and the kit stage",
        "",
        heading("6. The Kit's Liberty"),
        "",
        f"The kit's Liberty for ``{KIT_PAD}`` is quoted for reference at {REFERENCE_LOAD_PF:g} pF and "
        f"{REFERENCE_SLEW_NS:g} ns input slew, a point of its tables, in the following table. Its delay "
        "runs from the 1.2 V core input c2p and includes the level shifter, and its transitions are "
        "measured between the thresholds shown with the derate shown, so they cannot be set beside "
        "section 4.",
        "",
        rst_table(["corner", "library", "PAD rise delay (ns)", "PAD fall delay (ns)", "rise transition (ns)",
                   "fall transition (ns)", "max_capacitance (pF)", "slew thresholds (%)", "derate"],
                  [[corner, f"``{point.library}``"] + [f"{point.values[kind]:.3f}" for kind in LIBERTY_TABLES]
                   + [f"{point.max_capacitance:.2f}",
                      f"{point.slew['slew_lower_threshold_pct_rise']:g} to "
                      f"{point.slew['slew_upper_threshold_pct_rise']:g}",
                      f"{point.slew['slew_derate_from_library']:g}"]
                   for corner, point in found["liberty"].items()]),
        "",
        heading("7. Limits of the Comparison"),
        "",
        f"In the transient bench the NMOS clamp gate falls to {found['ngate_low']:g} V, not to 0 V. "
        "At 0 V the kit's "
        "antenna diode on that gate stops ngspice (\"Timestep too small\") as its junction relaxes "
        "through the reverse-region boundary of the diode model at −3 n Vt, which is 0.10 V at "
        "125 °C. With PAD at 3.3 V and both devices off, the kit stage draws the currents given in "
        "the following table at the two gate levels.",
        "",
        rst_table(["corner", "NMOS gate 0 V (nA)", f"NMOS gate {found['ngate_low']:g} V (nA)"],
                  [[corner, f"{found['off'][corner][0]:.3g}", f"{found['off'][corner][1]:.3g}"]
                   for corner in CORNERS]),
        "",
        "The kit stage's area leaves out the pad's diodes, level shifter and gate decoder and the "
        "space between the cells in the pad, while odrv's area includes its pre-driver. The "
        f"configuration ``{KIT_CONFIG}`` names the planned fast corner because its kind needs a "
        "second extreme, and the study does not run it.",
        "",
    ]
    return "\n".join(wrap(part) for part in parts)


def wrap(part):
    """Prose lines filled to the width of the other documents."""
    if "\n" in part or part.startswith(".."):
        return part
    return textwrap.fill(part, WIDTH, break_long_words=False, break_on_hyphens=False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_odrv", description="odrv beside the kit's 30 mA output stage")
    parser.add_argument("--out", default="doc", help="folder of the report and the sweep CSV")
    arguments = parser.parse_args(argv)
    try:
        found = run_study()
    except ScarpadError as error:
        print(f"kit_odrv: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study_odrv_kit.rst").write_text(report_text(found))
    (out / "study_odrv_kit_iv.csv").write_text(sweep_csv(found["sweep"]))
    print(f"wrote {out / 'study_odrv_kit.rst'} and {out / 'study_odrv_kit_iv.csv'} in {found['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# noise_study.py    pad noise margin sweep of odrv_dmin and its hand model
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from datetime import date
from pathlib import Path

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners, model_header
from scarpad.characterise.runner import printed_value, run_ngspice, write_spice_init
from scarpad.studies.drain_resistance import read_network
from scarpad.studies.hand_energy import spice_number
from scarpad.studies.kit_odrv import PROJECT_CONFIG, ROOT, heading, rst_table, simulate, wrap
from scarpad.studies.noise_hand import (CONDUCTING_SHARE, FIT_V, POLARITIES, RailSide, clamp_models, compare,
                                        misses, read_bench_log, worst)

COMMAND = "make study"
GENERATOR = "scarpad/studies/noise_study.py"
BENCH = "odrv_noise"
BENCH_DECK = ROOT / "benches" / "odrv_noise.sp"
SPEC_ROWS = {"current": "odrv_noise_current_error", "level": "odrv_noise_level_error"}

# the sweep, and the bench deck's conditions that it repeats
SWEEP_HEIGHTS_V = tuple(round(0.2 * step, 1) for step in range(1, 26))
DECK_PARAMETERS = {"rsource": 50.0, "edge": 8e-9, "width": 2e-6, "lead": 0.3e-6, "slot": 2.5e-6}
SWEEP_STEP = "50n"

# At the heights that the bench runs too, the sweep's PAD must repeat the
# bench's to this many volts.
REPEAT_TOLERANCE_V = 1e-3

CSV_NAME = "study_noise_margin.csv"
REPORT_NAME = "study_noise_margin.rst"
PLOT_NAME = "study_noise_margin.png"


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

def deck_parameters(path):
    """The .param values of a deck, as numbers."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"deck {path} not found")
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    values = {}
    for name, text in found:
        if not text.startswith("'"):
            values[name] = spice_number(text, f"{path.name} {name}")
    return values


def check_bench_deck(path=BENCH_DECK):
    """The sweep repeats the bench's source and pulse, so the bench deck
    must still set them as the sweep does."""
    values = deck_parameters(path)
    for name, expected in DECK_PARAMETERS.items():
        if name not in values:
            raise ScarpadError(f"{Path(path).name} sets no {name}")
        if abs(values[name] - expected) > 1e-6 * abs(expected):
            raise ScarpadError(f"{Path(path).name} sets {name} to {values[name]:g}, the sweep to {expected:g}")


def spec_tolerances(config=ROOT / PROJECT_CONFIG):
    """The two odrv_noise rows' limits: a fraction and volts."""
    config = Path(config)
    if not config.is_file():
        raise ScarpadError(f"{config} not found")
    try:
        rows = tomllib.loads(config.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ScarpadError(f"{config.name}: cannot parse ({error})") from None
    limits = {}
    for key, name in SPEC_ROWS.items():
        row = next((row for row in rows if row.get("name") == name), None)
        if row is None or not isinstance(row.get("max"), (int, float)):
            raise ScarpadError(f"{config.name}: no spec row {name} with a max")
        limits[key] = row["max"]
    return limits["current"] / 100, limits["level"]


# ----------------------------------------------------------------------------
# sweep deck
# ----------------------------------------------------------------------------

def height_tag(height_v):
    return f"{height_v:g}".replace(".", "p")


def sweep_deck(corner, netlist, cell, heights=SWEEP_HEIGHTS_V):
    """The bench's two copies and 50 Ohm source with a pulse for every
    height, overshoots first."""
    pulses = [("over", height) for height in heights] + [("under", height) for height in heights]
    count = len(pulses)
    lines = [f"* {BENCH} sweep at {corner.name}    written by {GENERATOR}", model_header(corner),
             f".include {netlist}"]
    lines += [f".param {name} = {value:g}" for name, value in DECK_PARAMETERS.items()]
    lines += [f".param flip = '{len(heights)}*slot'",
              "VVDD vdd 0 {vdd}", "VVSS vss 0 0", "VOE oe 0 0", "VHIGH high 0 {vdd}",
              "VBASE s0 0 pwl(0 {vdd} 'flip' {vdd} 'flip+100n' 0)"]
    for index, (name, height) in enumerate(pulses):
        level = POLARITIES[name].sign * height
        lines.append(f"V{index + 1} s{index + 1} s{index} pulse(0 {level:g} 'lead+{index}*slot' "
                     f"{{edge}} {{edge}} {{width}} 1)")
    lines += [f"RA0 s{count} pad_a0 {{rsource}}", f"XA0 vss oe pad_a0 vdd vss {cell}",
              f"RA1 s{count} pad_a1 {{rsource}}", f"XA1 high oe pad_a1 vdd vss {cell}",
              f".tran {SWEEP_STEP} '{count}*slot'"]
    for index, (name, height) in enumerate(pulses):
        base = f"{name}_{height_tag(height)}"
        at = f"'lead+{index}*slot+edge+width-2n'"
        lines += [f".meas tran {base}_src_v FIND v(s{count}) AT={at}",
                  f".meas tran {base}_a0_v FIND v(pad_a0) AT={at}",
                  f".meas tran {base}_a1_v FIND v(pad_a1) AT={at}",
                  f".meas tran {base}_a0_ma PARAM='1000*({base}_src_v-{base}_a0_v)/rsource'",
                  f".meas tran {base}_a1_ma PARAM='1000*({base}_src_v-{base}_a1_v)/rsource'"]
    return "\n".join(lines + [".end", ""])


def check_repeats(bench_points, sweep_points, label):
    """The sweep at the bench's own heights must give the bench's PAD."""
    sweep = {(point.polarity, point.height_v, point.copy): point for point in sweep_points}
    for point in bench_points:
        key = (point.polarity, point.height_v, point.copy)
        if key not in sweep:
            raise ScarpadError(f"{label}: the sweep has no {point.polarity} {point.height_v:g} V {point.copy}")
        difference = abs(sweep[key].level_v - point.level_v)
        if difference > REPEAT_TOLERANCE_V:
            raise ScarpadError(f"{label}: {point.polarity} {point.height_v:g} V {point.copy}: sweep "
                               f"{sweep[key].level_v:.5f} V, bench {point.level_v:.5f} V")


# ----------------------------------------------------------------------------
# the study
# ----------------------------------------------------------------------------

@dataclass
class CornerResult:
    name: str
    vdd: float
    bench: list                 # comparisons at the bench's heights
    bench_worst: object
    post: dict                  # the post script's figures, as signoff printed them
    sweep: list                 # comparisons over the sweep
    drain_only: dict            # (polarity, height) -> PAD of the model without rail-side wiring
    clamps: dict
    bench_seconds: float
    sweep_seconds: float


def post_figures(folder, label):
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ScarpadError(f"{label}: no post log at {log}")
    text = log.read_text(errors="replace")
    return {name: printed_value(text, name, label)
            for name in ("worst_current_error_pct", "worst_level_error_v", "conducting_points")}


def run_corner(corner, work):
    label = f"{BENCH} at {corner.name}"
    text, folder = simulate(PROJECT_CONFIG, BENCH, corner.name)
    bench_points = read_bench_log(text, corner.vdd)
    post = post_figures(folder, label)
    bench_seconds = elapsed(text, label)

    # signoff's next run empties its folder, so the netlist is kept here
    work = Path(work) / corner.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    netlist = work / "cells.spice"
    shutil.copy(folder / "cells.spice", netlist)
    source_ohm = DECK_PARAMETERS["rsource"]

    cell = read_network(netlist).cell
    init = write_spice_init(work / "spice")
    sweep_text = run_ngspice(work / "sweep", sweep_deck(corner, netlist.resolve(), cell), f"{label} sweep", init)
    sweep_points = read_bench_log(sweep_text, corner.vdd)
    check_repeats(bench_points, sweep_points, label)

    clamps = clamp_models(netlist, corner, work / "hand", source_ohm)
    bench = compare(bench_points, clamps)
    sweep = compare(sweep_points, clamps)
    bare = {name: replace(clamp, rail_side=RailSide()) for name, clamp in clamps.items()}
    drain_only = {(name, height): bare[name].solve(height).level_v
                  for name in POLARITIES for height in SWEEP_HEIGHTS_V}
    return CornerResult(corner.name, corner.vdd, bench, worst(bench), post, sweep, drain_only, clamps,
                        bench_seconds, elapsed(sweep_text, f"{label} sweep"))


def elapsed(text, label):
    found = re.findall(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ScarpadError(f"{label}: {len(found)} elapsed-time lines, expected one")
    return spice_number(found[0], label)


def run_study(work=ROOT / "build" / "study" / "noise"):
    started = time.monotonic()
    check_bench_deck()
    found = {"date": date.today().isoformat(), "tolerances": spec_tolerances()}
    found["corners"] = [run_corner(corner, work) for corner in load_corners()]
    found["minutes"] = (time.monotonic() - started) / 60
    return found


# ----------------------------------------------------------------------------
# CSV and report
# ----------------------------------------------------------------------------

CSV_FIGURES = ("v", "ma", "hand_v", "hand_ma", "junction_pct")


def csv_columns(corners):
    return ("height_v",) + tuple(f"{corner}_{polarity}_{figure}" for corner in corners
                                 for polarity in POLARITIES for figure in CSV_FIGURES)


def sweep_rows(result):
    """A-low comparisons by (polarity, height)."""
    return {(comparison.bench.polarity, comparison.bench.height_v): comparison
            for comparison in result.sweep if comparison.bench.copy == "a0"}


def noise_csv(found):
    corners = [result.name for result in found["corners"]]
    lines = [f"# written by {GENERATOR} ({COMMAND}) on {found['date']}: clamp level and current of odrv_dmin, "
             f"A low, against the hand model", ",".join(csv_columns(corners))]
    rows = [sweep_rows(result) for result in found["corners"]]
    for height in SWEEP_HEIGHTS_V:
        fields = [f"{height:.1f}"]
        for by_key in rows:
            for polarity in POLARITIES:
                comparison = by_key[(polarity, height)]
                fields += [f"{comparison.bench.level_v:.4f}", f"{comparison.bench.current_ma:.4f}",
                           f"{comparison.hand.level_v:.4f}", f"{comparison.hand_ma:.4f}",
                           f"{100 * comparison.hand.junction_share:.1f}"]
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def largest_copy_difference(result):
    levels = {}
    for comparison in result.sweep:
        bench = comparison.bench
        levels.setdefault((bench.polarity, bench.height_v), []).append(bench.level_v)
    return max(max(values) - min(values) for values in levels.values())


def model_table(found):
    rows = []
    for result in found["corners"]:
        for name, clamp in result.clamps.items():
            junctions = sum(count for _, count in clamp.junctions)
            saturation = sum(count * junction.saturation_a for junction, count in clamp.junctions)
            first = clamp.junctions[0][0]
            side = clamp.rail_side
            rows.append([result.name, name, POLARITIES[name].kind, str(junctions), f"{saturation:.3g}",
                         f"{first.knee_v:.3f}", f"{first.series_ohm:.0f}", f"{clamp.channel.threshold_v:.3f}",
                         f"{1000 * clamp.channel.gain:.2f}", f"{clamp.drain_ohm:.3f}",
                         f"{side.shared_ohm:.2f}", f"{side.far_ohm:.2f}", f"{side.body_ohm:.2f}"])
    return rst_table(["corner", "pulse", "device", "fingers", "Is (A)", "knee (V)", "R per finger (Ω)",
                      "Vt (V)", "gain (mA/V²)", "drain (Ω)", "shared (Ω)", "far side (Ω)", "body taps (Ω)"], rows)


def sweep_table(found, result, polarity, tolerances):
    by_key = sweep_rows(result)
    current_tolerance, level_tolerance = tolerances
    rows = []
    for height in SWEEP_HEIGHTS_V:
        comparison = by_key[(polarity, height)]
        missed = comparison.conducting and (comparison.current_error > current_tolerance
                                           or comparison.level_error_v > level_tolerance)
        judged = "miss" if missed else ("yes" if comparison.conducting else "no")
        rows.append([f"{height:.1f}", f"{comparison.bench.level_v:.3f}", f"{comparison.hand.level_v:.3f}",
                     f"{result.drain_only[(polarity, height)]:.3f}", f"{comparison.bench.current_ma:.2f}",
                     f"{comparison.hand_ma:.2f}", f"{100 * comparison.hand.junction_share:.0f}",
                     f"{100 * (1 - comparison.hand.junction_share):.0f}", judged])
    return rst_table(["height (V)", "PAD (V)", "hand (V)", "hand, drain only (V)", "current (mA)", "hand (mA)",
                      "junction (%)", "channel (%)", "judged"], rows)


def listed_misses(found):
    current_tolerance, level_tolerance = found["tolerances"]
    lines = []
    for result in found["corners"]:
        for comparison in misses(result.sweep, current_tolerance, level_tolerance):
            bench = comparison.bench
            lines.append(f"* {result.name}, {bench.polarity}shoot {bench.height_v:g} V, A "
                         f"{'low' if bench.copy == 'a0' else 'high'}: PAD {bench.level_v:.3f} V against "
                         f"{comparison.hand.level_v:.3f} V, current {bench.current_ma:.2f} mA against "
                         f"{comparison.hand_ma:.2f} mA")
    return lines


def oxide_stress(results, polarity):
    """The largest voltage between PAD and the gate of the output device
    that the pulse does not turn on, over the corners at the top height."""
    top = SWEEP_HEIGHTS_V[-1]
    stresses = []
    for result in results:
        level = sweep_rows(result)[(polarity, top)].bench.level_v
        stresses.append(level if polarity == "over" else result.vdd - level)
    return max(stresses)


def report_text(found):
    current_tolerance, level_tolerance = found["tolerances"]
    results = found["corners"]
    miss_lines = listed_misses(found)
    parts = [
        f".. written by {GENERATOR} ({COMMAND}), not by hand",
        ".. ---------------------------------------------------------------------------",
        f".. {REPORT_NAME}    pad noise margin of odrv_dmin against its hand model",
        ".. ---------------------------------------------------------------------------",
        "",
        "=" * 44,
        "Pad Noise Margin of odrv_dmin and Hand Model",
        "=" * 44,
        "",
        f"The figures below were made by ``{COMMAND}`` on {found['date']}, which took {found['minutes']:.1f} "
        "minutes of wall time.",
        "",
        heading("1. Method"),
        "",
        "The study follows the over- and undershoot pulse test of ESD protection for CMOS output buffers in "
        "scaled-down VLSI (section 4.4). The extracted ``odrv_dmin`` (resistance and capacitance) is tristated "
        "with OE low, in two copies with A low and A high. A source of 50 Ω drives PAD with pulses 2 µs flat "
        "and 8 ns edges. Overshoot pulses rise from the corner's supply to the supply plus the height, and "
        "undershoot pulses fall from 0 V to minus the height. The clamp level is PAD at the end of the flat "
        "top, and the clamp current the current through the 50 Ω there, positive into PAD.",
        "",
        f"The bench ``{BENCH}`` of ``signoff/scarpad.toml`` runs the heights 0.4, 0.8, 1.2, 2, 3 and 5 V "
        "through ``signoff sim``. The sweep repeats its deck from 0.2 to 5 V in 0.2 V steps on the netlist "
        "that ``signoff`` extracted and simulated for that bench, with the same model sections, and its PAD "
        f"at the bench's heights agrees with the bench's within {1000 * REPEAT_TOLERANCE_V:g} mV. The "
        f"largest difference between the two A levels over the sweep is "
        f"{1000 * max(largest_copy_difference(result) for result in results):.2f} mV, so the tables give A "
        "low.",
        "",
        heading("2. Hand Model"),
        "",
        "The hand model (``scarpad/studies/noise_hand.py``) has two parallel paths from the output drains to "
        "the rail, the PMOS to VDD for overshoot and the NMOS to VSS for undershoot. The drain junction of "
        "each finger carries the ideal current of the card's JUNCAP2 with its saturation currents scaled to "
        "the corner's temperature, the finger's drain area and perimeter from the extracted netlist, and the "
        "card's continuation of the exponential as its tangent beyond IMAX (the knee). The card puts each "
        "junction behind the bulk resistances rjundo and rwello, which the model keeps. The reverse channel "
        "of the output device, whose drain becomes its source, follows the square law with the threshold "
        "and gain of one DC point of the card, the current and its slope with PAD "
        f"{FIT_V:g} V beyond the rail, gate, far side and body on the rail. Both paths are in series with "
        "the drain resistance from the PAD pin to the drains and the 50 Ω source. The wiring from the rail "
        "pin to the channels' far side and to the junctions' body taps is taken from the extracted netlist "
        "as a T, a shared part and one part for each path. The model's values are given in the following "
        "table.",
        "",
        model_table(found),
        "",
        "The model as first built held only the drain resistance, as the plan gave it. In its first "
        "comparison with the bench (``signoff sim``, 2026-12-20) it missed the overshoot at 3 and 5 V at "
        "both corners, by up to 0.31 V, because the VDD wiring puts "
        f"{results[0].clamps['over'].rail_side.shared_ohm:.1f} Ω between the VDD pin and both the PMOS "
        "sources and their body taps (design review row 38). The column \"hand, drain only\" gives that "
        "model.",
        "",
        heading("3. Tolerance"),
        "",
        f"``signoff/scarpad.toml`` bounds the hand model's worst error over the heights where the clamp "
        f"conducts: {100 * current_tolerance:g} % on the clamp current and {level_tolerance:g} V on the "
        "clamp level. Both were set before the first comparison. The clamp current is mostly the height over "
        "50 Ω, so a factor of 2 in it, or a clamp level moved by half its distance beyond the rail, fails by "
        "far, while the one-point square law of the channel was expected inside. A height counts where the "
        f"bench or the model puts at least {100 * CONDUCTING_SHARE:g} % of the source's short-circuit current "
        "through the clamp, because below that the current is a small difference of two levels and the "
        "square law, which has no subthreshold region, does not apply.",
        "",
        "The bench's own figures, as ``signoff sim`` printed them with the post script, are given in the "
        "following table.",
        "",
        rst_table(["corner", "worst current error (%)", "worst level error (V)", "points judged",
                   "bench run (s)", "sweep run (s)"],
                  [[result.name, f"{result.post['worst_current_error_pct']:.2f}",
                    f"{result.post['worst_level_error_v']:.4f}", f"{result.post['conducting_points']:g}",
                    f"{result.bench_seconds:.1f}", f"{result.sweep_seconds:.1f}"] for result in results]),
        "",
    ]
    if miss_lines:
        parts += ["Over the sweep the model misses the tolerance at the following heights, each a listed miss.",
                  "", "\n".join(miss_lines), ""]
    else:
        parts += ["Over the sweep the model holds both tolerances at every height where the clamp conducts.", ""]

    section = 4
    for result in results:
        for polarity in POLARITIES:
            rail = "VDD" if polarity == "over" else "0 V"
            parts += [heading(f"{section}. {result.name}, {polarity.capitalize()}shoot"), "",
                      f"The {polarity}shoot figures at {result.name} ({result.vdd:g} V supply) are given in the "
                      f"following table, with the clamp level beyond {rail} split between the paths by the hand "
                      "model. The judged column says whether the height counts, and a miss is past either "
                      "tolerance.", "", sweep_table(found, result, polarity, found["tolerances"]), ""]
            section += 1

    parts += [
        heading(f"{section}. Plot"),
        "",
        f"The clamp level against the height at both corners is plotted in ``{PLOT_NAME}`` from "
        f"``{CSV_NAME}``, with the hand model drawn over the bench.",
        "",
        f".. image:: {PLOT_NAME}\n"
        "   :alt: clamp level of odrv_dmin against pulse height, bench and hand model, both corners",
        "",
        heading(f"{section + 1}. Limits"),
        "",
        "The kit's models hold no snapback, no second breakdown and no SCR action, and neither does the hand "
        "model, so the clamp is characterised only by junction and channel conduction. No ESD level is "
        "claimed. The figures of the reference, for a 0.6 µm process, are context only. The models do not "
        "judge the gate oxide of the output devices, whose gates stay on their rails. At the 5 V height PAD "
        f"stands {oxide_stress(results, 'over'):.2f} V above the NMOS gate and "
        f"{oxide_stress(results, 'under'):.2f} V below the PMOS gate at worst, where the devices are "
        "specified for 3.3 V. Self-heating over the 2 µs is not modelled.",
        "",
    ]
    return "\n".join(wrap(part) for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_study", description="pad noise margin of odrv_dmin")
    parser.add_argument("--out", default="doc", help="folder of the report and the CSV")
    arguments = parser.parse_args(argv)
    try:
        found = run_study()
    except ScarpadError as error:
        print(f"noise_study: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT_NAME).write_text(report_text(found))
    (out / CSV_NAME).write_text(noise_csv(found))
    print(f"wrote {out / REPORT_NAME} and {out / CSV_NAME} in {found['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

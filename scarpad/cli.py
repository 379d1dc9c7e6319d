# ----------------------------------------------------------------------------
# cli.py    scarpad command line
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from scarpad import ScarpadError

RING_CELLS = ["odrv_dmin", "odrv_d1u", "odrv_d5u", "rclamp", "igg"]
LIBRARY_CELLS = ["hinv_x2", "hbuf_x4", "hdff_x1", "htie", "htap", "hend", "hfill_1", "hfill_2", "hfill_4",
                 "odrv_dmin", "odrv_d1u", "odrv_d5u", "rclamp", "igg", "bondpad", "sealring"]


def command_build(arguments):
    from scarpad.build import build
    cells = build(arguments.out, arguments.rules, arguments.kit)
    for name, cell in cells.items():
        print(f"{name:10s} {cell.width / 1000:6.2f} x {cell.height / 1000:.2f} um")


def command_rules(arguments):
    from scarpad.rules import load_rules
    rules = load_rules(arguments.rules, kit=arguments.kit) if arguments.rules else load_rules(kit=arguments.kit)
    print(f"{rules.path.name}: {len(rules.entries)} entries, {len(rules.electrical_entries)} electrical, "
          f"{len(rules.unchecked())} not checked by a deck")


def command_odrv(arguments):
    from scarpad.blocks.odrv import draw_odrv
    from scarpad.build import write_odrv_views
    from scarpad.kit import DEFAULT_KIT
    from scarpad.layers import Layers
    from scarpad.rules import RULE_TABLE, load_rules
    rules = load_rules(arguments.rules or RULE_TABLE, kit=arguments.kit)
    layers = Layers(arguments.kit or DEFAULT_KIT)

    # everything is drawn before anything is written
    cell = draw_odrv(rules, arguments.name, arguments.fingers, arguments.width, arguments.drain_space)
    out = Path(arguments.out)
    write_odrv_views(cell, rules, arguments.fingers, arguments.width, layers, out / f"{cell.name}.gds",
                     out / f"{cell.name}.lef", out / f"{cell.name}.spice")
    print(f"{cell.name} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um in {out}")


def command_igg(arguments):
    from scarpad.blocks.igg import draw_igg
    from scarpad.build import write_igg_views
    from scarpad.kit import DEFAULT_KIT
    from scarpad.layers import Layers
    from scarpad.rules import RULE_TABLE, load_rules
    rules = load_rules(arguments.rules or RULE_TABLE, kit=arguments.kit)
    layers = Layers(arguments.kit or DEFAULT_KIT)

    # everything is drawn before anything is written
    parameters = {"pad_width": arguments.pad_width, "core_width": arguments.core_width,
                  "resistance": arguments.resistance}
    cell = draw_igg(rules, arguments.name, **parameters)
    out = Path(arguments.out)
    write_igg_views(cell, rules, parameters, layers, out / f"{cell.name}.gds", out / f"{cell.name}.lef",
                    out / f"{cell.name}.spice")
    print(f"{cell.name} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um in {out}")


def command_characterise(arguments):
    from scarpad.characterise.library import CELLS, characterise, cpu_lines
    names = arguments.cells or list(CELLS)
    written, records = characterise(names, arguments.out, arguments.work, arguments.extracted,
                                    arguments.lef, arguments.jobs)
    for path in written:
        print(f"wrote {path}")
    print("\n".join(cpu_lines(records)))


def command_char_times(arguments):
    from scarpad.characterise.library import cpu_lines, cpu_records
    if not Path(arguments.work).is_dir():
        raise ScarpadError(f"no run folders at {arguments.work}")
    records = cpu_records(arguments.work)
    if not records:
        raise ScarpadError(f"{arguments.work} holds no run folders")
    print("\n".join(cpu_lines(records)))


def command_liberty(arguments):
    from scarpad.characterise.library import assemble
    for path in assemble(arguments.out):
        print(f"wrote {path}")


def command_verilog(arguments):
    from scarpad.characterise.corners import load_corners
    from scarpad.verilog import FUNCTIONS, write_models
    cells = arguments.cells or sorted(path.stem for path in FUNCTIONS.glob("*.v"))
    libraries = [Path(arguments.lib) / f"{corner.liberty_name}.lib" for corner in load_corners()]
    for path in write_models(cells, libraries, arguments.out):
        print(f"wrote {path}")


def command_check_rings(arguments):
    from scarpad.checks.rings import check_rings, described_ring_specs
    from scarpad.kit import DEFAULT_KIT
    from scarpad.layers import Layers
    layers = Layers(arguments.kit or DEFAULT_KIT)

    # a missing or unreadable cell fails the run but the rest are still checked
    failed = False
    for cell in arguments.cells:
        gds = Path(arguments.gds_dir) / f"{cell}.gds"
        try:
            report = check_rings(gds, cell, described_ring_specs(gds, cell, layers), layers)
        except ScarpadError as error:
            print(f"scarpad: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(report.lines()))
        failed = failed or not report.passed
    return 1 if failed else 0


def command_check_io_xor(arguments):
    from scarpad.checks.io_xor import LAYERS, closest, compare_all, kit_io_gds, read_cells, write_pairs
    from scarpad.kit import DEFAULT_KIT
    from scarpad.layers import Layers
    layers = Layers(arguments.kit or DEFAULT_KIT)
    numbers = [layers[name] for name in LAYERS]

    cells = {}
    for name in arguments.cells:
        cells.update(read_cells(Path(arguments.gds_dir) / f"{name}.gds", numbers, names=[name]))
    kit_gds = arguments.kit_gds or kit_io_gds(arguments.kit or DEFAULT_KIT)
    kit_cells = read_cells(kit_gds, numbers)
    pairs = compare_all(cells, kit_cells)
    if arguments.out:
        write_pairs(pairs, arguments.out)

    # the closest kit cell of each library cell, then every equal pair
    print(f"{'cell':12s} {'closest kit cell':26s} {'XOR fraction':>12s}  turn")
    for pair in closest(pairs).values():
        print(f"{pair.cell:12s} {pair.kit_cell:26s} {pair.fraction:12.4f}  {pair.turn}")
    equal = [pair for pair in pairs if pair.equal]
    for pair in equal:
        print(f"io-xor: {pair.cell} equals {pair.kit_cell} turned {pair.turn}", file=sys.stderr)
    print(f"io-xor: {len(cells)} library cells against {len(kit_cells)} cells of {Path(kit_gds).name}, "
          f"{len(equal)} equal pairs")
    return 1 if equal else 0


def command_check_device_free(arguments):
    from scarpad.checks.device_free import check_cell

    # a missing or garbled file fails the run but the other cells are still checked
    failed = False
    for cell in arguments.cells:
        try:
            finding = check_cell(cell, Path(arguments.schematics) / f"{cell}.spice",
                                 Path(arguments.extracted) / f"{cell}.spice", Path(arguments.lef) / f"{cell}.lef")
        except ScarpadError as error:
            print(f"scarpad: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(finding.lines()))
        failed = failed or not finding.passed
    return 1 if failed else 0


def command_check_pads(arguments):
    from scarpad.checks.supplies import trace_supplies
    from scarpad.kit import DEFAULT_KIT
    from scarpad.layers import Layers
    layers = Layers(arguments.kit or DEFAULT_KIT)

    # a missing or unreadable block fails the run but the rest are still traced
    failed = False
    for gds in arguments.routed:
        def_path = Path(gds).with_suffix(".def")
        try:
            report = trace_supplies(gds, def_path, arguments.lef, layers)
        except ScarpadError as error:
            print(f"scarpad: {error}", file=sys.stderr)
            failed = True
            continue
        print(report.text())
        failed = failed or not report.passed
    return 1 if failed else 0


def command_drain_resistance(arguments):
    from scarpad.studies.drain_resistance import drain_resistance

    # a missing or unreadable netlist fails the run but the rest are still read
    failed = False
    for netlist in arguments.netlists:
        try:
            result = drain_resistance(netlist)
        except ScarpadError as error:
            print(f"scarpad: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(result.lines()))
    return 1 if failed else 0


def command_pin_resistance(arguments):
    from scarpad.studies.drain_resistance import pin_resistance

    # a pin that fails is reported and the others are still solved
    failed = False
    for pin in arguments.pins:
        try:
            print(pin_resistance(arguments.netlist, pin, arguments.width, arguments.length).line())
        except ScarpadError as error:
            print(f"scarpad: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def command_bench_times(arguments):
    from scarpad.characterise.corners import load_corners
    from scarpad.studies.bench_log import bench_seconds
    total = 0.0
    for bench in arguments.benches:
        for corner in load_corners():
            seconds = bench_seconds(arguments.spec, bench, corner.name)
            total += seconds
            print(f"{bench:14s} {corner.name:4s} {seconds:8.1f} s")
    print(f"{'total':19s} {total:8.1f} s  ({total / 60:.2f} core-minutes)")


def command_schematic(arguments):
    from scarpad.block_netlist import write_block_schematic
    write_block_schematic(arguments.verilog, arguments.schematics, arguments.out)
    print(f"wrote {arguments.out}")


def command_overlay(arguments):
    from scarpad.characterise.corners import load_corners
    from scarpad.flow.overlay import build_overlay
    names = {corner.name: corner.liberty_name for corner in load_corners()}
    typical = arguments.typical or Path(arguments.lib) / f"{names['tt']}.lib"
    slow = arguments.slow or Path(arguments.lib) / f"{names['ss']}.lib"
    choice = build_overlay(arguments.out, arguments.lef, typical, slow, arguments.gds, arguments.flow_home)
    print(f"wrote {arguments.out}: buffer {choice.buffer[0]}, tie {choice.tie_high[0]}, "
          f"fill {' '.join(choice.fills)}, end cap {choice.endcap}, tap {choice.tap}, "
          f"don't use {' '.join(choice.dont_use) or 'none'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scarpad")
    parser.add_argument("--kit", default=None, help="kit under PDK_ROOT (default: the rule table's)")
    parser.add_argument("--rules", default=None, help="rule table (default: rules/sg13g2.yaml)")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw every cell, write GDS and LEF")
    build.add_argument("--out", default="build")
    build.set_defaults(run=command_build)
    rules = commands.add_parser("rules", help="load and check the rule table")
    rules.set_defaults(run=command_rules)
    odrv = commands.add_parser("odrv", help="draw an output driver of your own: GDS, LEF and schematic")
    odrv.add_argument("--fingers", type=int, required=True, help="output NMOS fingers, 2 to 32")
    odrv.add_argument("--width", type=float, required=True, help="NMOS finger width in um, 2 to 20")
    odrv.add_argument("--drain-space", type=float, default=None,
                      help="drain contact to gate in um (default: the rule minimum)")
    odrv.add_argument("--name", default="odrv", help="cell name (default: odrv)")
    odrv.add_argument("--out", required=True,
                      help="folder for NAME.gds, NAME.rings.json, NAME.lef and NAME.spice")
    odrv.set_defaults(run=command_odrv)
    igg = commands.add_parser("igg", help="draw an input clamp of your own: GDS, LEF and schematic")
    igg.add_argument("--pad-width", type=float, required=True, help="PAD clamp width in um, 20 to 1000")
    igg.add_argument("--core-width", type=float, required=True, help="CORE clamp width in um, 10 to 200")
    igg.add_argument("--resistance", type=float, default=200.0, help="series rppd in ohm, 100 to 1000 (default 200)")
    igg.add_argument("--name", default="igg", help="cell name (default: igg)")
    igg.add_argument("--out", required=True, help="folder for NAME.gds, NAME.rings.json, NAME.lef and NAME.spice")
    igg.set_defaults(run=command_igg)
    characterise = commands.add_parser("characterise", help="Liberty cell groups at every locked corner, from ngspice")
    characterise.add_argument("cells", nargs="*", metavar="CELL", help="cells (default: every one with a recipe)")
    characterise.add_argument("--out", default="build/lib")
    characterise.add_argument("--work", default="build/characterise", help="run folders")
    characterise.add_argument("--extracted", default="build/extracted", help="netlists of signoff extract")
    characterise.add_argument("--lef", default="lef", help="LEF folder, for the cell areas")
    characterise.add_argument("--jobs", type=int, default=None, help="parallel runs (default: the cores)")
    characterise.set_defaults(run=command_characterise)
    char_times = commands.add_parser("char-times", help="core time of a finished characterisation by cell, corner "
                                                        "and kind of run")
    char_times.add_argument("--work", default="build/characterise", help="run folders")
    char_times.set_defaults(run=command_char_times)
    liberty = commands.add_parser("liberty", help="one Liberty file per corner from the characterised cells")
    liberty.add_argument("--out", default="build/lib")
    liberty.set_defaults(run=command_liberty)
    verilog = commands.add_parser("verilog", help="cell models with specify delays from the Liberty")
    verilog.add_argument("cells", nargs="*", metavar="CELL", help="cells (default: every function body)")
    verilog.add_argument("--lib", default="lib", help="folder of the Liberty files, one per locked corner")
    verilog.add_argument("--out", default="build/verilog")
    verilog.set_defaults(run=command_verilog)
    drain = commands.add_parser("drain-resistance",
                                help="PAD to output drain resistance of extracted odrv netlists")
    drain.add_argument("netlists", nargs="+", metavar="NETLIST", help="netlists of signoff extract")
    drain.set_defaults(run=command_drain_resistance)
    pin = commands.add_parser("pin-resistance",
                              help="resistance from a pin to the source or drain of every device of one size")
    pin.add_argument("netlist", metavar="NETLIST", help="netlist of signoff extract")
    pin.add_argument("pins", nargs="+", metavar="PIN")
    pin.add_argument("--width", type=float, required=True, help="device width in um")
    pin.add_argument("--length", type=float, required=True, help="device length in um")
    pin.set_defaults(run=command_pin_resistance)
    times = commands.add_parser("bench-times", help="core time of signoff's bench runs at every corner")
    times.add_argument("benches", nargs="+", metavar="BENCH")
    times.add_argument("--spec", default="build/signoff/scarpad/spec", help="signoff's bench run folders")
    times.set_defaults(run=command_bench_times)
    check = commands.add_parser("check", help="the project's own layout checks")
    checks = check.add_subparsers(dest="check", required=True)
    rings = checks.add_parser("rings", help="guard-ring closure, contacts and straps")
    rings.add_argument("--gds-dir", default="build/gds")
    rings.add_argument("cells", nargs="*", metavar="CELL", default=RING_CELLS)
    rings.set_defaults(run=command_check_rings)
    pads = checks.add_parser("pads", help="supply pins of the block cells in routed blocks, by metal alone")
    pads.add_argument("routed", nargs="+", metavar="GDS",
                      help="routed block GDS, with the flow's DEF beside it under the same stem")
    pads.add_argument("--lef", default="lef", help="LEF folder of the block cells")
    pads.set_defaults(run=command_check_pads)
    device_free = checks.add_parser("device-free", help="cells with no device: ports, pins and loose metal")
    device_free.add_argument("--extracted", default="build/extracted", help="netlists of signoff extract")
    device_free.add_argument("--schematics", default="schematics")
    device_free.add_argument("--lef", default="lef")
    device_free.add_argument("cells", nargs="*", metavar="CELL", default=["bondpad", "sealring"])
    device_free.set_defaults(run=command_check_device_free)
    io_xor = checks.add_parser("io-xor", help="no cell equals a cell of the kit's sg13g2_io in Activ, GatPoly and Metal1")
    io_xor.add_argument("--gds-dir", default="build/gds")
    io_xor.add_argument("--kit-gds", default=None, help="GDS of the kit's I/O cells (default: sg13g2_io under PDK_ROOT)")
    io_xor.add_argument("--out", default=None, help="CSV of every pair")
    io_xor.add_argument("cells", nargs="*", metavar="CELL", default=LIBRARY_CELLS)
    io_xor.set_defaults(run=command_check_io_xor)
    schematic = commands.add_parser("schematic", help="schematic of a routed block from the flow's final netlist")
    schematic.add_argument("verilog", metavar="NETLIST", help="structural Verilog of the flow")
    schematic.add_argument("--schematics", default="schematics", help="folder of the cells' schematics")
    schematic.add_argument("--out", required=True, help="SPICE file to write")
    schematic.set_defaults(run=command_schematic)
    overlay = commands.add_parser("overlay", help="ORFS platform of the row cells over the kit's ihp-sg13g2")
    overlay.add_argument("--out", default="build/platform")
    overlay.add_argument("--flow-home", default=None, help="OpenROAD-flow-scripts flow folder (default: $FLOW_HOME)")
    overlay.add_argument("--lef", default="lef", help="LEF folder of the site and the cells")
    overlay.add_argument("--lib", default="lib", help="Liberty folder, one file per locked corner")
    overlay.add_argument("--typical", default=None, help="typical Liberty (default: the tt corner's)")
    overlay.add_argument("--slow", default=None, help="slow Liberty (default: the ss corner's)")
    overlay.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    overlay.set_defaults(run=command_overlay)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except ScarpadError as error:
        print(f"scarpad: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())

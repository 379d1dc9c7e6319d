# ----------------------------------------------------------------------------
# cli.py    scarpad command line
# ----------------------------------------------------------------------------

import argparse
import sys

from scarpad import ScarpadError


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
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ScarpadError as error:
        print(f"scarpad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

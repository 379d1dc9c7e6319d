# ----------------------------------------------------------------------------
# kit_drc.py    kit's DRC decks on the cut-row arrangement only
# ----------------------------------------------------------------------------

import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from scarpad import ScarpadError
from scarpad.kit import DEFAULT_KIT, klayout_tech


def deck_commands(gds, topcell, run_dir, kit=DEFAULT_KIT):
    drc = klayout_tech(kit) / "drc"
    common = ["-rd", f"input={gds}", "-rd", f"topcell={topcell}", "-rd", "threads=1", "-rd", "log=/dev/null"]
    return {
        "main": ["klayout", "-b", "-r", str(drc / "ihp-sg13g2.drc"), *common,
                 "-rd", f"report={run_dir / 'main.lyrdb'}", "-rd", "run_mode=deep"],
        "maximal": ["klayout", "-b", "-r", str(drc / "rule_decks" / "sg13g2_maximal.drc"), *common,
                    "-rd", f"report={run_dir / 'maximal.lyrdb'}", "-rd", "run_mode=flat"],
    }


def table_command(gds, topcell, run_dir, tables, kit=DEFAULT_KIT):
    """The main deck with only some of its tables, the others switched off."""
    drc = klayout_tech(kit) / "drc"
    switches = [f"no_{part}=true" for part in ("feol", "beol", "offgrid", "angle", "pin", "forbidden")]
    switches += [f"input={gds}", f"topcell={topcell}", "threads=1", "log=/dev/null", "run_mode=flat",
                 f"tables={' '.join(tables)}", f"report={run_dir / 'tables.lyrdb'}"]
    return ["klayout", "-b", "-r", str(drc / "ihp-sg13g2.drc")] + [word for switch in switches for word in ("-rd", switch)]


def read_report(path):
    """Violation counts by rule name from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise ScarpadError(f"DRC report {path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ScarpadError(f"DRC report {path}: cannot parse ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise ScarpadError(f"DRC report {path}: not a KLayout report database")
    counts = {}
    items = root.find("items")
    for item in items.iter("item") if items is not None else []:
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ScarpadError(f"DRC report {path}: an item has no category")
        counts[category] = counts.get(category, 0) + 1
    return counts


def run_commands(gds, run_dir, commands):
    """Run the deck commands in run_dir, all at once with one thread each:
    violation counts merged by rule."""
    runs = {}
    for deck, command in commands.items():
        log = run_dir / f"{deck}.log"
        with open(log, "w") as handle:
            runs[deck] = (subprocess.Popen(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT), log)
    statuses = {deck: (process.wait(), log) for deck, (process, log) in runs.items()}

    counts = {}
    for deck, (status, log) in statuses.items():
        if status != 0:
            raise ScarpadError(f"{deck} deck exited with {status} on {gds.name}, see {log}")
        for rule, count in read_report(run_dir / f"{deck}.lyrdb").items():
            counts[rule] = counts.get(rule, 0) + count
    return counts


def prepared(gds, run_dir):
    if shutil.which("klayout") is None:
        raise ScarpadError("klayout is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ScarpadError(f"layout {gds} not found")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return gds, run_dir


def run_kit_drc(gds, topcell, run_dir, kit=DEFAULT_KIT):
    """Violation counts of the main and maximal decks, merged by rule."""
    gds, run_dir = prepared(gds, run_dir)
    return run_commands(gds, run_dir, deck_commands(gds, topcell, run_dir, kit))


def run_kit_tables(gds, topcell, run_dir, tables, kit=DEFAULT_KIT):
    """Violation counts of some tables of the main deck alone."""
    gds, run_dir = prepared(gds, run_dir)
    return run_commands(gds, run_dir, {"tables": table_command(gds, topcell, run_dir, tables, kit)})

# ----------------------------------------------------------------------------
# rclamp_feeds.py    rclamp supply resistance from every piece of its pins
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from scarpad import ScarpadError
from scarpad.blocks.rclamp import DEFAULTS, draw_rclamp
from scarpad.netlist import RCLAMP_LENGTH_UM
from scarpad.rules import load_rules
from scarpad.studies.drain_resistance import pin_resistance
from scarpad.studies.kit_odrv import ROOT, heading, rst_table, signoff, wrap

COMMAND   = "make study"
GENERATOR = "scarpad/studies/rclamp_feeds.py"
CONFIG    = "signoff/rclamp_feeds.toml"
CELL      = "rclamp"
PINS      = ("VDD", "VSS")
BUILT_GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
FEED_DIR  = ROOT / "build" / "studies" / "feeds"

# a moved label stays this far inside the end of its shape, in nm
INSET_NM = 500


@dataclass
class Feed:
    pin: str
    shape: int              # index among the pin's shapes, 0 holds the label as drawn
    where: str
    x_nm: int
    y_nm: int
    ohms: float = None


# ----------------------------------------------------------------------------
# feed points
# ----------------------------------------------------------------------------

def feed_points(cell, pins=PINS):
    """The label as drawn, at the centre of each pin's first shape, then
    the four corners of every shape of the pin."""
    feeds = []
    for pin in pins:
        if pin not in cell.pins:
            raise ScarpadError(f"{cell.name}: no pin {pin}")
        for index, shape in enumerate(cell.pins[pin].shapes):
            if index == 0:
                feeds.append(Feed(pin, index, "label", (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2))
            if min(shape.x1 - shape.x0, shape.y1 - shape.y0) <= 2 * INSET_NM:
                raise ScarpadError(f"{cell.name}: a shape of {pin} is too narrow to hold a moved label")
            for vertical, y in (("lower", shape.y0 + INSET_NM), ("upper", shape.y1 - INSET_NM)):
                for side, x in (("left", shape.x0 + INSET_NM), ("right", shape.x1 - INSET_NM)):
                    feeds.append(Feed(pin, index, f"{vertical} {side}", x, y))
    return feeds


def relabelled(source, target, pin, x_um, y_um):
    """A copy of a one-cell GDS with the label of one pin moved."""
    import gdstk
    source = Path(source)
    if not source.is_file():
        raise ScarpadError(f"GDS {source} not found (run make first)")
    try:
        library = gdstk.read_gds(str(source))
    except OSError as error:
        raise ScarpadError(f"GDS {source}: cannot read ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise ScarpadError(f"GDS {source}: {len(tops)} top cells, expected one")
    labels = [label for label in tops[0].labels if label.text == pin]
    if len(labels) != 1:
        raise ScarpadError(f"GDS {source}: {len(labels)} labels {pin}, expected one")
    labels[0].origin = (x_um, y_um)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))


# ----------------------------------------------------------------------------
# the study
# ----------------------------------------------------------------------------

def run_study():
    started = time.monotonic()
    cell = draw_rclamp(load_rules(), CELL, **DEFAULTS)
    feeds = feed_points(cell)
    netlist = FEED_DIR / f"{CELL}.spice"
    for feed in feeds:
        relabelled(BUILT_GDS, FEED_DIR / f"{CELL}.gds", feed.pin, feed.x_nm / 1000, feed.y_nm / 1000)
        netlist.unlink(missing_ok=True)
        status, output = signoff(["extract", CONFIG, CELL, "--to", str(FEED_DIR)])
        if status != 0 or not netlist.is_file():
            last = output.splitlines()[-1] if output else "no output"
            raise ScarpadError(f"signoff extract {CONFIG} {CELL} with {feed.pin} at the {feed.where} of shape "
                               f"{feed.shape}: {last}")
        feed.ohms = pin_resistance(netlist, feed.pin, DEFAULTS["width"], RCLAMP_LENGTH_UM).tied
    return {"date": date.today().isoformat(), "feeds": feeds, "cell": cell, "minutes": (time.monotonic() - started) / 60}


def report_text(found):
    feeds, cell = found["feeds"], found["cell"]
    worst = {pin: max((feed for feed in feeds if feed.pin == pin), key=lambda feed: feed.ohms) for pin in PINS}

    def extent(feed):
        shape = cell.pins[feed.pin].shapes[feed.shape]
        x0, y0, x1, y1 = shape.um
        return f"{x0:.2f}, {y0:.2f} to {x1:.2f}, {y1:.2f}"

    parts = [
        f".. written by {GENERATOR} ({COMMAND}), not by hand",
        ".. ---------------------------------------------------------------------------",
        ".. study_rclamp_feeds.rst    rclamp supply resistance from every piece of its pins",
        ".. ---------------------------------------------------------------------------",
        "",
        "=" * 44,
        "rclamp Supply Resistance from Each Pin Piece",
        "=" * 44,
        "",
        f"The figures below were made by ``{COMMAND}`` on {found['date']}, which took "
        f"{found['minutes']:.1f} minutes of wall time for this study.",
        "",
        heading("1. Method"),
        "",
        "Magic puts the port of a pin where the pin's label lies, and the layout writer puts the label "
        "at the centre of the pin's first shape. A die or a user may connect anywhere on the pin, so the "
        "resistance from each piece of the pin to the clamp devices is measured by moving the label. "
        f"For each supply pin the built GDS is copied with the label moved to each corner of every pin "
        f"shape, {INSET_NM / 1000:g} µm inside both of its edges, the copy is extracted by ``signoff extract "
        f"{CONFIG}`` with resistance and capacitance, and the project's nodal solver (``scarpad "
        "pin-resistance``) gives the resistance from the port to the source or drain terminals on that "
        f"pin of the {DEFAULTS['fingers']} clamp fingers ({DEFAULTS['width']:g} µm by "
        f"{RCLAMP_LENGTH_UM:g} µm), all tied together.",
        "",
        heading("2. Resistance"),
        "",
        "The resistances are given in the following table, with each pin shape's extent in µm.",
        "",
        rst_table(["pin", "shape", "extent (µm)", "label at", "x, y (µm)", "resistance (Ω)"],
                  [[feed.pin, str(feed.shape), extent(feed), feed.where,
                    f"{feed.x_nm / 1000:.2f}, {feed.y_nm / 1000:.2f}", f"{feed.ohms:.3f}"] for feed in feeds]),
        "",
        "The highest are " + " and ".join(
            f"{worst[pin].ohms:.3f} Ω for {pin} (shape {worst[pin].shape}, {worst[pin].where})" for pin in PINS)
        + ".",
        "",
    ]
    return "\n".join(wrap(part) for part in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rclamp_feeds", description="rclamp supply resistance from each pin piece")
    parser.add_argument("--out", default="doc", help="folder of the report")
    arguments = parser.parse_args(argv)
    try:
        found = run_study()
    except ScarpadError as error:
        print(f"rclamp_feeds: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study_rclamp_feeds.rst").write_text(report_text(found))
    print(f"wrote {out / 'study_rclamp_feeds.rst'} in {found['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

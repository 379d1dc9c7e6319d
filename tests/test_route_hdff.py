# ----------------------------------------------------------------------------
# test_route_hdff.py    committed hdff_x1 routes against their generator
# ----------------------------------------------------------------------------

import ast
import subprocess
import sys
from pathlib import Path

import pytest

from scarpad.rows import hdff

ROOT = Path(__file__).resolve().parent.parent


def test_generator_gives_the_committed_map():
    result = subprocess.run([sys.executable, "tools/route_hdff.py"], cwd=ROOT, capture_output=True, text=True,
                            check=True)
    lines = result.stdout.splitlines()
    routes = [line.strip().strip('",') for line in lines[1:lines.index("]")]]
    assert routes == hdff.ROUTES
    jumpers = next(line for line in lines if line.startswith("JUMPERS = "))
    assert ast.literal_eval(jumpers.split(" = ", 1)[1]) == hdff.JUMPERS
    pins = next(line for line in lines if line.startswith("PINS = "))
    assert ast.literal_eval(pins.split(" = ", 1)[1]) == hdff.PINS


# obstructions of bars that end at a pin pad

def test_bar_obstruction_stops_at_the_pads_on_both_sides():
    from scarpad.geometry import Rect, centred
    from scarpad.rows.hdff import outside_pads

    def pad_of(column, row):
        return centred(column * 1000, row * 1000, 290, 320)

    bar = Rect(-80, -80, 1080, 80)
    assert outside_pads(bar, (1, 0), (0, 0), (1, 0), {(0, 0)}, pad_of) == Rect(145, -80, 1080, 80)
    assert outside_pads(bar, (1, 0), (0, 0), (1, 0), {(1, 0)}, pad_of) == Rect(-80, -80, 855, 80)
    upright = Rect(-80, -80, 80, 1080)
    assert outside_pads(upright, (0, 1), (0, 0), (0, 1), {(0, 0)}, pad_of) == Rect(-80, 160, 80, 1080)


def test_bar_wholly_in_pads_raises():
    from scarpad import ScarpadError
    from scarpad.geometry import Rect, centred
    from scarpad.rows.hdff import outside_pads

    def pad_of(column, row):
        return centred(column * 200, row * 200, 290, 320)

    with pytest.raises(ScarpadError, match="wholly in pads"):
        outside_pads(Rect(-80, -80, 280, 80), (1, 0), (0, 0), (1, 0), {(0, 0), (1, 0)}, pad_of)

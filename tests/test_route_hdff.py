# ----------------------------------------------------------------------------
# test_route_hdff.py    committed hdff_x1 routes against their generator
# ----------------------------------------------------------------------------

import ast
import subprocess
import sys
from pathlib import Path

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

# ----------------------------------------------------------------------------
# test_fo4.py    FO4 delay from Liberty tables, and against ngspice
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.characterise.measure import Waveforms, crossing
from scarpad.characterise.runner import deck_head, run_ngspice, write_spice_init
from scarpad.studies.fo4 import fo4, interpolate

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "scarpad_hv_tt_3p30V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "hinv_x2.spice"

TABLE = [[1.0, 2.0], [3.0, 5.0]]


# ----------------------------------------------------------------------------
# interpolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, y, expected", [
    (0.1, 10.0, 1.0), (0.2, 20.0, 5.0), (0.15, 10.0, 2.0), (0.1, 15.0, 1.5), (0.15, 15.0, 2.75),
])
def test_bilinear_inside(x, y, expected):
    assert interpolate(TABLE, [0.1, 0.2], [10.0, 20.0], x, y, "t") == pytest.approx(expected)


@pytest.mark.parametrize("x, y", [(0.0999, 15.0), (0.2001, 15.0), (0.15, 9.99), (0.15, 20.01)])
def test_just_outside_the_table_fails(x, y):
    with pytest.raises(ScarpadError, match="lies outside the table"):
        interpolate(TABLE, [0.1, 0.2], [10.0, 20.0], x, y, "t")


@pytest.mark.parametrize("cell, pins, message", [
    ("nocell", ("A", "Y"), "no such cell"),
    ("hinv_x2", ("B", "Y"), "no pin B"),
    ("hinv_x2", ("A", "Z"), "no pin Z"),
])
def test_missing_cell_or_pin_fails(cell, pins, message):
    with pytest.raises(ScarpadError, match=message):
        fo4(TYPICAL, cell, *pins)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        fo4(tmp_path / "none.lib", "hinv_x2", "A", "Y")


# ----------------------------------------------------------------------------
# second simulation: a fanout-of-four chain of extracted inverters
# ----------------------------------------------------------------------------

def chain_deck(corner, netlist, load_pf):
    lines = deck_head(f"hinv_x2 fanout-of-four chain at {corner.name}", corner, f".include {netlist}")
    lines += ["VIN in 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)",
              "XSHAPE in n1 vdd vss hinv_x2",
              "XDUT n1 n2 vdd vss hinv_x2"]
    # three more copies beside the device under test, four after it, each
    # loaded as a fanout of four would load it
    for index in range(3):
        lines += [f"XSIDE{index} n1 s{index} vdd vss hinv_x2", f"CSIDE{index} s{index} 0 {load_pf:g}p"]
    for index in range(4):
        lines += [f"XLOAD{index} n2 l{index} vdd vss hinv_x2", f"CLOAD{index} l{index} 0 {load_pf:g}p"]
    lines += [".control", "set wr_singlescale", "tran 1p 11n", "wrdata wave.txt v(n1) v(n2)", ".endc", ".end", ""]
    return "\n".join(lines)


def test_liberty_fo4_agrees_with_a_chain_in_ngspice(tmp_path):
    if not EXTRACTED.is_file():
        subprocess.run(["signoff", "extract", "signoff/scarpad.toml", "hinv_x2"], cwd=ROOT, check=True)
    corner = load_corners()[0]
    table = fo4(TYPICAL, "hinv_x2", "A", "Y")
    init = write_spice_init(tmp_path / "spice")
    run_ngspice(tmp_path / "chain", chain_deck(corner, EXTRACTED, table.load), "fo4 chain", init)
    wave = Waveforms(tmp_path / "chain" / "wave.txt", ["n1", "n2"])
    half = corner.vdd / 2
    rise = (crossing(wave.time, wave["n2"], half, 1, 0, 6e-9)
            - crossing(wave.time, wave["n1"], half, -1, 0, 6e-9))
    fall = (crossing(wave.time, wave["n2"], half, -1, 6e-9, 11e-9)
            - crossing(wave.time, wave["n1"], half, 1, 6e-9, 11e-9))
    simulated = (rise + fall) / 2 * 1e9

    # the two differ in the stage's input waveform, a ramp in the tables
    print(f"FO4 at tt: tables {table.delay * 1000:.1f} ps, chain {simulated * 1000:.1f} ps")
    assert simulated == pytest.approx(table.delay, rel=0.10), (simulated, table)
    assert rise * 1e9 == pytest.approx(table.rise, rel=0.15)
    assert fall * 1e9 == pytest.approx(table.fall, rel=0.15)

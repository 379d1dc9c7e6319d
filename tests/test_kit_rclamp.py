# ----------------------------------------------------------------------------
# test_kit_rclamp.py    readers of the rclamp kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms
from scarpad.kit import kit_root
from scarpad.studies.kit_rclamp import (EDGE_DECK, GMIN_SHARE, HOLD_DECK, RAIL_CLAMP_CELLS, WAVE_COLUMNS, Clamp, deck_option,
                                        edge_csv, gmin_share, placed_box)
from scarpad.studies.plot_edge import read_edge

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "kit_rclamp"
ROOT = TESTS.parent


# ----------------------------------------------------------------------------
# deck option and the gmin bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", [EDGE_DECK, HOLD_DECK])
def test_kit_decks_raise_gmin(deck):
    assert deck_option(ROOT / deck, "gmin") == pytest.approx(1e-5)


@pytest.mark.parametrize("text, message", [
    ("* deck\n.option method=gear\n.end\n", "sets gmin 0 times"),
    ("* deck\n.option gmin=1e-5\n.options reltol=1e-4 gmin=1e-6\n.end\n", "sets gmin 2 times"),
    ("* deck\n.option gmin=lots\n.end\n", "'lots' is not a number"),
])
def test_deck_option_missing_twice_or_garbled_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(ScarpadError, match=message):
        deck_option(deck, "gmin")


def test_deck_option_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        deck_option(tmp_path / "none.sp", "gmin")


def test_deck_option_among_others():
    assert deck_option(CASES / "options.sp", "gmin") == pytest.approx(2e-6)


@pytest.mark.parametrize("gate_v, passes", [(1.0, True), (1.001, False)])
def test_gmin_share_at_its_limit(gate_v, passes):
    # 1e-5 S at 1 V against 10 mA is exactly the limit
    if passes:
        assert gmin_share(1e-5, gate_v, 10e-3, "case") == pytest.approx(GMIN_SHARE)
    else:
        with pytest.raises(ScarpadError, match="more than 0.1 %"):
            gmin_share(1e-5, gate_v, 10e-3, "case")


def test_gmin_share_takes_magnitudes():
    assert gmin_share(1e-5, -0.5, 10e-3, "case") == pytest.approx(GMIN_SHARE / 2)
    assert gmin_share(1e-5, 0.5, -10e-3, "case") == pytest.approx(GMIN_SHARE / 2)


def test_gmin_share_of_a_zero_figure_fails():
    with pytest.raises(ScarpadError, match="figure is 0"):
        gmin_share(1e-5, 1e-9, 0.0, "case")


# ----------------------------------------------------------------------------
# placements in the pad
# ----------------------------------------------------------------------------

def pad_gds(path, placements):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for name, size in (("small", (2, 1)), ("large", (4, 3))):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), size))
        cells[name] = cell
    pad = library.new_cell("pad")
    for name, origin in placements:
        pad.add(gdstk.Reference(cells[name], origin))
    library.write_gds(str(path))
    return path


def test_placed_box_spans_the_placements(tmp_path):
    gds = pad_gds(tmp_path / "pad.gds", [("small", (10, 0)), ("large", (0, 5))])
    assert placed_box(gds, "pad", ["small", "large"]) == pytest.approx((0, 0, 12, 8))
    assert placed_box(gds, "pad", ["large", "small"]) == pytest.approx((0, 0, 12, 8))


@pytest.mark.parametrize("placements, message", [
    ([("large", (0, 5))], "places small 0 times"),
    ([("small", (10, 0)), ("small", (20, 0)), ("large", (0, 5))], "places small 2 times"),
])
def test_placed_box_needs_each_cell_once(tmp_path, placements, message):
    gds = pad_gds(tmp_path / "pad.gds", placements)
    with pytest.raises(ScarpadError, match=message):
        placed_box(gds, "pad", ["small", "large"])


def test_placed_box_missing_file_or_pad_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        placed_box(tmp_path / "none.gds", "pad", ["small"])
    gds = pad_gds(tmp_path / "pad.gds", [("small", (0, 0))])
    with pytest.raises(ScarpadError, match="no cell other_pad"):
        placed_box(gds, "other_pad", ["small"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(ScarpadError, match="cannot read"):
        placed_box(garbled, "pad", ["small"])


def test_kit_pad_places_the_rail_clamp_once():
    gds = kit_root() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    x0, y0, x1, y1 = placed_box(gds, "sg13g2_IOPadIOVdd", RAIL_CLAMP_CELLS)
    assert 0 < x1 - x0 <= 82 and 0 < y1 - y0 <= 180


# ----------------------------------------------------------------------------
# edge waveforms and their CSV
# ----------------------------------------------------------------------------

def test_edge_csv_round_trip(tmp_path):
    wave = Waveforms(CASES / "rclamp_edge_wave.txt", WAVE_COLUMNS)
    path = tmp_path / "edge.csv"
    path.write_text(edge_csv(wave, "2026-12-20"))
    assert path.read_text().startswith("# written by scarpad/studies/kit_rclamp.py")
    columns = read_edge(path)
    assert columns["time_ns"] == [0.0, 5.0, 10.0]
    assert columns["clamp_ma"][-1] == pytest.approx(121.66)
    assert columns["vdd_v"][1] == pytest.approx(1.65)


def test_edge_csv_reader():
    columns = read_edge(CASES / "edge.csv")
    assert columns["trigger_v"] == [0.0, 0.012, 0.048]


@pytest.mark.parametrize("name, message", [
    ("edge_missing.csv", "not found"),
    ("edge_bad_header.csv", "header is not"),
    ("edge_bad_number.csv", "'61.0.0' is not a number"),
    ("edge_not_rising.csv", "does not rise"),
    ("edge_short_row.csv", "row 3 has 3 fields"),
    ("edge_one_row.csv", "fewer than two rows"),
])
def test_edge_csv_bad_file_fails(name, message):
    with pytest.raises(ScarpadError, match=message):
        read_edge(CASES / name)


def test_current_density():
    assert Clamp("case", "rc", 2000.0, 100.0, 0.02, 0.2, 0.04, {}).density == pytest.approx(50.0)


def test_supply_held_at_the_cell():
    assert Clamp("case", "rc", 2000.0, 120.0, 0.02, 0.2, 0.04, {}).held_v(3.3, 10.0) == pytest.approx(2.1)

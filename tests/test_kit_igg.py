# ----------------------------------------------------------------------------
# test_kit_igg.py    readers of the igg kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.characterise.measure import Waveforms
from scarpad.kit import kit_root
from scarpad.studies.kit_igg import (CLAMP_SHARE, INPUT_CELLS, KIT_PAD, PULSE_DECKS, SOURCE_DECKS, WAVE_COLUMNS,
                                     Protection, bounded_share, deck_value, diode_count, placed_span, report_text,
                                     same_value, series_ohms, wave_csv)
from scarpad.studies.kit_odrv import figures
from scarpad.studies.plot_clamp import read_clamp

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "kit_igg"


# ----------------------------------------------------------------------------
# the gmin bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("extra, passes", [(1e-6, True), (1.001e-6, False)])
def test_share_at_its_limit(extra, passes):
    # 1 uA against 1 mA is exactly the 0.1 % limit
    if passes:
        assert bounded_share(extra, 1e-3, CLAMP_SHARE, "case") == pytest.approx(CLAMP_SHARE)
    else:
        with pytest.raises(ScarpadError, match="more than 0.1 %"):
            bounded_share(extra, 1e-3, CLAMP_SHARE, "case")


def test_share_takes_magnitudes():
    assert bounded_share(-5e-7, 1e-3, CLAMP_SHARE, "case") == pytest.approx(CLAMP_SHARE / 2)
    assert bounded_share(5e-7, -1e-3, CLAMP_SHARE, "case") == pytest.approx(CLAMP_SHARE / 2)


def test_share_of_a_zero_figure_fails():
    with pytest.raises(ScarpadError, match="figure is 0"):
        bounded_share(1e-9, 0.0, CLAMP_SHARE, "case")


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def test_decks_share_source_load_and_pulse():
    assert same_value(SOURCE_DECKS, "rsource") == pytest.approx(50)
    assert same_value(SOURCE_DECKS, "cload") == pytest.approx(100e-15)
    assert same_value(PULSE_DECKS, "height") == pytest.approx(-3)
    assert same_value(PULSE_DECKS, "width") == pytest.approx(2e-6)


@pytest.mark.parametrize("text, message", [
    ("* deck\n.param other = 1\n.end\n", "sets cload 0 times"),
    ("* deck\n.param cload = 1f\n.param cload = 2f\n.end\n", "sets cload 2 times"),
    ("* deck\n.param cload = lots\n.end\n", "'lots' is not a number"),
])
def test_deck_value_missing_twice_or_garbled_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(ScarpadError, match=message):
        deck_value(deck, "cload")


def test_deck_value_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        deck_value(tmp_path / "none.sp", "cload")


def test_decks_that_differ_are_refused(tmp_path, monkeypatch):
    import scarpad.studies.kit_igg as study
    for name, value in (("first.sp", "100f"), ("second.sp", "0.1p"), ("third.sp", "200f")):
        (tmp_path / name).write_text(f"* deck\n.param cload = {value}\n.end\n")
    monkeypatch.setattr(study, "ROOT", tmp_path)
    assert same_value(("first.sp", "second.sp"), "cload") == pytest.approx(100e-15)
    with pytest.raises(ScarpadError, match="cload differs"):
        same_value(("first.sp", "third.sp"), "cload")
    with pytest.raises(ScarpadError, match="cload differs"):
        same_value(("third.sp", "first.sp"), "cload")


# ----------------------------------------------------------------------------
# extracted netlists
# ----------------------------------------------------------------------------

def test_diode_count_and_secondary_resistor():
    assert diode_count(CASES / "secondary.spice") == 2
    assert series_ohms(CASES / "secondary.spice") == pytest.approx(260 * 2 + 2 * 35)


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "not found"),
    ("no_ends.spice", "no complete .subckt"),
    ("ends_first.spice", ".ends without .subckt"),
])
def test_diode_count_of_a_bad_netlist_fails(case, message):
    with pytest.raises(ScarpadError, match=message):
        diode_count(CASES / case)


def test_secondary_with_two_resistors_fails():
    with pytest.raises(ScarpadError, match="2 rppd, expected one"):
        series_ohms(CASES / "two_rppd.spice")


# ----------------------------------------------------------------------------
# placements in the pad, nested ones included
# ----------------------------------------------------------------------------

def pad_gds(path, inner_twice=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    small = library.new_cell("small")
    small.add(gdstk.rectangle((0, 0), (2, 1)))
    large = library.new_cell("large")
    large.add(gdstk.rectangle((0, 0), (4, 3)))
    shifter = library.new_cell("shifter")
    shifter.add(gdstk.Reference(small, (1, 1)))
    if inner_twice:
        shifter.add(gdstk.Reference(small, (5, 1)))
    pad = library.new_cell("pad")
    pad.add(gdstk.Reference(large, (0, 0)))
    pad.add(gdstk.Reference(shifter, (10, 20)))
    library.write_gds(str(path))
    return path


def test_span_reaches_a_nested_placement(tmp_path):
    gds = pad_gds(tmp_path / "pad.gds")
    assert placed_span(gds, "pad", ["large", "small"]) == pytest.approx((0, 0, 13, 22))
    assert placed_span(gds, "pad", ["small", "large"]) == pytest.approx((0, 0, 13, 22))


def test_span_needs_each_cell_once(tmp_path):
    gds = pad_gds(tmp_path / "pad.gds", inner_twice=True)
    with pytest.raises(ScarpadError, match="places small 2 times"):
        placed_span(gds, "pad", ["large", "small"])
    with pytest.raises(ScarpadError, match="places other 0 times"):
        placed_span(gds, "pad", ["other"])


def test_span_of_a_missing_file_or_pad_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        placed_span(tmp_path / "none.gds", "pad", ["small"])
    gds = pad_gds(tmp_path / "pad.gds")
    with pytest.raises(ScarpadError, match="no cell other_pad"):
        placed_span(gds, "other_pad", ["small"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(ScarpadError, match="cannot read"):
        placed_span(garbled, "pad", ["small"])


def test_kit_pad_places_the_protection_once():
    gds = kit_root() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    x0, y0, x1, y1 = placed_span(gds, KIT_PAD, INPUT_CELLS)
    assert 0 < x1 - x0 <= 81.24 and 0 < y1 - y0 <= 180


# ----------------------------------------------------------------------------
# bench logs, waveforms and the CSV
# ----------------------------------------------------------------------------

def test_bench_log_figures_missing_or_garbled_fail():
    text = "kit_core_v          = -2.931400e+00 at=  1.106000e-07\nkit_pad_ma = 8.6727e-01\n"
    assert figures(text, ["kit_core_v", "kit_pad_ma"], "case") == {"kit_core_v": pytest.approx(-2.9314),
                                                                  "kit_pad_ma": pytest.approx(0.86727)}
    with pytest.raises(ScarpadError, match="printed no kit_dcn_ma"):
        figures(text, ["kit_dcn_ma"], "case")
    with pytest.raises(ScarpadError, match="is not a number"):
        figures("kit_core_v = failed\n", ["kit_core_v"], "case")


def test_wave_csv_round_trip(tmp_path):
    wave = Waveforms(CASES / "igg_clamp_wave.txt", WAVE_COLUMNS)
    path = tmp_path / "clamp.csv"
    path.write_text(wave_csv(wave, "2026-12-20"))
    assert path.read_text().startswith("# written by scarpad/studies/kit_igg.py")
    columns = read_clamp(path)
    assert columns["time_ns"] == [0.0, 5.0, 1100.0]
    assert columns["igg_core_v"][-1] == pytest.approx(-0.8745)
    assert columns["kit_pad_ma"][-1] == pytest.approx(0.8673)
    assert columns["igg_pad_v"][0] == 0.0


def test_short_wave_file_fails():
    with pytest.raises(ScarpadError, match="expected 7 columns"):
        Waveforms(CASES / "igg_clamp_wave_short.txt", WAVE_COLUMNS)


@pytest.mark.parametrize("name, message", [
    ("clamp_missing.csv", "not found"),
    ("clamp_swapped_header.csv", "header is not"),
    ("clamp_bad_number.csv", "'-1.15.52' is not a number"),
    ("clamp_short_row.csv", "row 3 has 6 fields"),
])
def test_clamp_csv_bad_file_fails(name, message):
    with pytest.raises(ScarpadError, match=message):
        read_clamp(CASES / name)


def test_report_keeps_each_figure_and_the_image_directive():
    igg = Protection("igg", 945.3, 0.0366, 0.024, -0.875, -1.155, 36.9)
    kit = Protection("kit protection", 1142.6, 0.0543, 1.386, -2.931, -2.957, 0.867)
    found = {"date": "2026-12-20", "minutes": 2.5, "extract": {cell: None for cell in INPUT_CELLS},
             "kit_boxes": {cell: (10.0, 10.0) for cell in INPUT_CELLS}, "pad_region": (0, 0, 40, 140),
             "secondary_ohms": 590.0, "rsource": 50.0, "height": -3.0, "pad_junctions": 12, "core_junctions": 6,
             "gmin": {"pass": 1e-6, "clamp": 1e-8},
             "protections": {"tt": (igg, kit), "ss": (igg, kit)},
             "kit_parts": {"tt": (0.823, 0.0437), "ss": (0.865, 0.0457)},
             "shares": {"tt": (7e-3, 9e-4, 8e-5), "ss": (7e-3, 8e-4, 7e-5)}}
    text = report_text(found)
    assert "-0.875    0.325" in text and "-2.931    -1.731" in text
    assert "igg takes 0.83 times" in text
    lines = text.splitlines()
    image = lines.index(".. image:: study_igg_clamp.png")
    assert lines[image + 1].startswith("   :alt: ")

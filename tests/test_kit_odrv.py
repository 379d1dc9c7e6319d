# ----------------------------------------------------------------------------
# test_kit_odrv.py    readers of the odrv kit comparison
# ----------------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.characterise.library import lef_area
from scarpad.characterise.measure import Waveforms
from scarpad.studies.kit_odrv import (KIT_DECKS, SWEEP_COLUMNS, agree, cell_box, deck_parameter,
                                      extract_results, figures, liberty_point, sweep_csv)
from scarpad.studies.plot_iv import read_iv

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "kit_odrv"
FIXTURES = TESTS / "fixtures"
ROOT = TESTS.parent

STAGE = ("sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D")
RAIL_CLAMP = ("sg13g2_Clamp_N43N43D4R", "sg13g2_RCClampResistor", "sg13g2_RCClampInverter")


def point(name, slew=0.1, load=2.0):
    return liberty_point(CASES / name, "pad_out", "pad", "c2p", slew, load)


# ----------------------------------------------------------------------------
# kit Liberty
# ----------------------------------------------------------------------------

def test_liberty_at_a_table_point():
    found = point("pad_small.lib")
    assert found.values == {"cell_rise": 1.0, "cell_fall": 0.9, "rise_transition": 0.6, "fall_transition": 0.5}
    assert found.max_capacitance == 4.5
    assert found.slew["slew_lower_threshold_pct_rise"] == 10
    assert found.slew["slew_upper_threshold_pct_rise"] == 90
    assert found.slew["slew_derate_from_library"] == 1


def test_liberty_between_table_points():
    found = point("pad_small.lib", slew=0.2, load=4.0)
    assert found.values["cell_rise"] == pytest.approx((1.0 + 2.0 + 1.4 + 2.4) / 4)
    assert found.values["fall_transition"] == pytest.approx((0.5 + 1.0 + 0.7 + 1.2) / 4)


def test_liberty_load_at_max_capacitance_is_quoted():
    assert point("pad_small.lib", load=4.5).values["cell_rise"] == pytest.approx(1.0 + 2.5 / 4)


def test_liberty_load_just_past_max_capacitance_fails():
    with pytest.raises(ScarpadError, match="above max_capacitance"):
        point("pad_small.lib", load=4.51)


def test_liberty_slew_outside_the_table_fails():
    with pytest.raises(ScarpadError, match="input slew"):
        point("pad_small.lib", slew=0.31)


def test_liberty_swapped_axes_fail():
    with pytest.raises(ScarpadError, match="template axes"):
        point("pad_swapped_axes.lib")


@pytest.mark.parametrize("name, message", [
    ("pad_cut_off.lib", "expected"),
    ("pad_garbled_max_capacitance.lib", "not a number"),
    ("pad_no_derate.lib", "no slew_derate_from_library"),
    ("pad_missing.lib", "not found"),
])
def test_liberty_bad_file_fails(name, message):
    with pytest.raises(ScarpadError, match=message):
        point(name)


def test_liberty_missing_cell_and_pin_fail():
    with pytest.raises(ScarpadError, match="no such cell"):
        liberty_point(CASES / "pad_small.lib", "pad_in", "pad", "c2p", 0.1, 2.0)
    with pytest.raises(ScarpadError, match="no pin"):
        liberty_point(CASES / "pad_small.lib", "pad_out", "p2c", "c2p", 0.1, 2.0)
    with pytest.raises(ScarpadError, match="no timing"):
        liberty_point(CASES / "pad_small.lib", "pad_out", "pad", "c2p_en", 0.1, 2.0)


# ----------------------------------------------------------------------------
# signoff extract output and bench logs
# ----------------------------------------------------------------------------

def test_extract_output_is_read_per_cell():
    results = extract_results((FIXTURES / "signoff_extract_kit_io.txt").read_text(), STAGE + RAIL_CLAMP)
    assert results["sg13g2_Clamp_N15N15D"] is None
    assert results["sg13g2_Clamp_P15N15D"] is None
    assert results["sg13g2_RCClampInverter"] is None
    assert results["sg13g2_Clamp_N43N43D4R"].startswith("the layout does not match the schematic")
    assert "rppd" in results["sg13g2_RCClampResistor"]


def test_extract_output_silent_about_a_cell_fails():
    with pytest.raises(ScarpadError, match="nothing about sg13g2_Clamp_P15N15D"):
        extract_results("wrote build/extracted/sg13g2_Clamp_N15N15D.spice\n", STAGE)


def test_extract_output_of_a_longer_name_is_not_taken():
    with pytest.raises(ScarpadError, match="nothing about sg13g2_Clamp_N15N15D"):
        extract_results("wrote build/extracted/xsg13g2_Clamp_N15N15D.spice\n", STAGE[:1])


def test_bench_log_figures():
    text = (FIXTURES / "kit_tran_ss_log.txt").read_text()
    found = figures(text, ["dmin_2p_rise_ns", "kit_30p_fall_delay_ns"], "kit_tran ss")
    assert found["dmin_2p_rise_ns"] == pytest.approx(0.290616)
    assert 1.0 < found["kit_30p_fall_delay_ns"] < 3.0


def test_bench_log_missing_figure_fails():
    text = (FIXTURES / "kit_tran_ss_log.txt").read_text()
    with pytest.raises(ScarpadError, match="printed no dmin_14p_rise_ns"):
        figures(text, ["dmin_14p_rise_ns"], "kit_tran ss")


def test_bench_log_garbled_figure_fails():
    with pytest.raises(ScarpadError, match="not a number"):
        figures("dmin_2p_rise_ns     =  failed\n", ["dmin_2p_rise_ns"], "kit_tran ss")


@pytest.mark.parametrize("deck", KIT_DECKS)
def test_kit_decks_set_the_nmos_gate_low_level(deck):
    assert deck_parameter(ROOT / deck, "ngate_low") == 0.15


def test_deck_parameter_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        deck_parameter(tmp_path / "none.sp", "ngate_low")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param vio = 3.3\n.end\n")
    with pytest.raises(ScarpadError, match="sets no ngate_low"):
        deck_parameter(deck, "ngate_low")
    deck.write_text("* deck\n.param ngate_low = 0.15v5\n.end\n")
    with pytest.raises(ScarpadError, match="not a number"):
        deck_parameter(deck, "ngate_low")


# ----------------------------------------------------------------------------
# sweep file and CSV
# ----------------------------------------------------------------------------

def test_sweep_file_and_its_csv(tmp_path):
    sweep = Waveforms(CASES / "kit_sweep.txt", SWEEP_COLUMNS)
    path = tmp_path / "iv.csv"
    path.write_text(sweep_csv(sweep))
    assert path.read_text().startswith("# written by scarpad/studies/kit_odrv.py")
    assert "-0.0000" not in path.read_text()
    columns = read_iv(path)
    assert columns["pad_v"] == [0.0, 1.65, 3.3]
    assert columns["kit_source_ma"][0] == pytest.approx(28.8726)


@pytest.mark.parametrize("name", ["kit_sweep_garbled.txt", "kit_sweep_missing.txt"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(ScarpadError):
        Waveforms(CASES / name, SWEEP_COLUMNS)


def test_csv_reads():
    columns = read_iv(CASES / "study_iv.csv")
    assert columns["dmin_sink_ma"] == [0.0, 28.0, 36.2224]


@pytest.mark.parametrize("name, message", [
    ("study_iv_bad_header.csv", "header"),
    ("study_iv_bad_number.csv", "not a number"),
    ("study_iv_not_rising.csv", "does not rise"),
    ("study_iv_short_row.csv", "fields"),
    ("study_iv_missing.csv", "not found"),
])
def test_bad_csv_fails(name, message):
    with pytest.raises(ScarpadError, match=message):
        read_iv(CASES / name)


# ----------------------------------------------------------------------------
# areas
# ----------------------------------------------------------------------------

def write_gds(path, shapes, label_at=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("stage")
    for corner_1, corner_2 in shapes:
        cell.add(gdstk.rectangle(corner_1, corner_2, layer=8))
    if label_at:
        cell.add(gdstk.Label("pad", label_at, layer=8, texttype=25))
    library.new_cell("empty")
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("shapes", [
    [((0, 0), (10, 2)), ((-1, 1), (4, 5))],
    [((-1, 1), (4, 5)), ((0, 0), (10, 2))],
], ids=["wide first", "tall first"])
def test_gds_box_spans_every_shape(tmp_path, shapes):
    gds = write_gds(tmp_path / "stage.gds", shapes, label_at=(50, 50))
    width, height = cell_box(gds, "stage")
    assert (width, height) == (pytest.approx(11.0), pytest.approx(5.0))


def test_gds_missing_garbled_or_empty_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        cell_box(tmp_path / "none.gds", "stage")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(ScarpadError, match="cannot read"):
        cell_box(garbled, "stage")
    gds = write_gds(tmp_path / "stage.gds", [((0, 0), (1, 1))])
    with pytest.raises(ScarpadError, match="no cell"):
        cell_box(gds, "stage_x")
    with pytest.raises(ScarpadError, match="no shapes"):
        cell_box(gds, "empty")


def test_lef_area_of_odrv():
    assert lef_area(ROOT / "lef" / "odrv_dmin.lef", "odrv_dmin") == pytest.approx(29.28 * 55.44)


def test_lef_garbled_size_fails(tmp_path):
    lef = tmp_path / "odrv_x.lef"
    lef.write_text("MACRO odrv_x\n  SIZE 30.41 BY 55,46 ;\nEND odrv_x\n")
    with pytest.raises(ScarpadError, match="not two numbers"):
        lef_area(lef, "odrv_x")


# ----------------------------------------------------------------------------
# end points of the sweep against the benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(100.0, 100.5), (100.5, 100.0)])
def test_end_points_inside_tolerance_agree(first, second):
    agree(first, second, 0.005, "end point")


@pytest.mark.parametrize("first, second", [(100.0, 100.51), (100.51, 100.0)])
def test_end_points_just_past_tolerance_fail(first, second):
    with pytest.raises(ScarpadError, match="differ"):
        agree(first, second, 0.005, "end point")


def test_end_points_both_zero_fail():
    with pytest.raises(ScarpadError):
        agree(0.0, 0.0, 0.005, "end point")

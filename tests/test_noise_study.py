# ----------------------------------------------------------------------------
# test_noise_study.py    pad noise margin sweep of make study
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.studies.noise_hand import BenchPoint
from scarpad.studies.noise_study import (BENCH_DECK, SWEEP_HEIGHTS_V, check_bench_deck, check_repeats, csv_columns,
                                         spec_tolerances, sweep_deck)
from scarpad.studies.study_csv import read_columns

ROOT = Path(__file__).resolve().parent.parent


def test_sweep_runs_every_step_and_the_bench_heights():
    assert SWEEP_HEIGHTS_V[0] == 0.2 and SWEEP_HEIGHTS_V[-1] == 5.0 and len(SWEEP_HEIGHTS_V) == 25
    assert {0.4, 0.8, 1.2, 2.0, 3.0, 5.0} <= set(SWEEP_HEIGHTS_V)


def test_bench_deck_sets_what_the_sweep_repeats():
    check_bench_deck()


@pytest.mark.parametrize("line, replacement, message", [
    (".param edge    = 8n", ".param edge    = 10n", "sets edge to 1e-08, the sweep to 8e-09"),
    (".param rsource = 50", "", "sets no rsource"),
])
def test_changed_bench_deck_is_refused(tmp_path, line, replacement, message):
    text = BENCH_DECK.read_text()
    assert line in text
    deck = tmp_path / "odrv_noise.sp"
    deck.write_text(text.replace(line, replacement))
    with pytest.raises(ScarpadError, match=message):
        check_bench_deck(deck)


def test_spec_tolerances_of_the_configuration():
    assert spec_tolerances() == (0.2, 0.1)


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "odrv_noise_current_error"\nmax = 20\n', "no spec row odrv_noise_level_error"),
    ('[[spec]]\nname = "odrv_noise_current_error"\nmin = 20\n', "no spec row odrv_noise_current_error"),
    ("[[spec]\n", "cannot parse"),
])
def test_bad_spec_rows_are_refused(tmp_path, text, message):
    config = tmp_path / "scarpad.toml"
    config.write_text(text)
    with pytest.raises(ScarpadError, match=message):
        spec_tolerances(config)


def test_sweep_deck_measures_each_height_of_each_polarity():
    corner = load_corners()[0]
    deck = sweep_deck(corner, Path("cells.spice"), "odrv_dmin")
    pulses = re.findall(r"^V\d+ s(\d+) s(\d+) pulse\(0 (\S+) ", deck, re.MULTILINE)
    assert len(pulses) == 50
    assert [float(level) for _, _, level in pulses] == list(SWEEP_HEIGHTS_V) + [-height for height in SWEEP_HEIGHTS_V]
    assert all(int(top) == int(bottom) + 1 for top, bottom, _ in pulses)
    for name in ("over_0p2_src_v", "over_5_a1_ma", "under_2p4_a0_v", "under_5_a1_ma"):
        assert re.search(rf"^\.meas tran {name} ", deck, re.MULTILINE)
    assert deck.count(".meas tran") == 5 * 50


def points(level_shift=0.0, drop=None):
    found = []
    for height in (2.0, 5.0):
        for copy in ("a0", "a1"):
            if (height, copy) != drop:
                found.append(BenchPoint("under", height, copy, -height / 2 + level_shift, -10.0))
    return found


@pytest.mark.parametrize("shift, passes", [(0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_sweep_must_repeat_the_bench(shift, passes):
    if passes:
        check_repeats(points(), points(shift), "case")
    else:
        with pytest.raises(ScarpadError, match="sweep"):
            check_repeats(points(), points(shift), "case")


def test_sweep_without_a_bench_height_is_refused():
    with pytest.raises(ScarpadError, match="the sweep has no under 5 V a1"):
        check_repeats(points(), points(drop=(5.0, "a1")), "case")


def test_committed_csv_has_the_plot_columns():
    corners = [corner.name for corner in load_corners()]
    columns = read_columns(ROOT / "doc" / "study_noise_margin.csv", csv_columns(corners), "noise margin")
    assert columns["height_v"] == pytest.approx(list(SWEEP_HEIGHTS_V))

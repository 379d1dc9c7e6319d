# ----------------------------------------------------------------------------
# test_hand_models.py    extracted figures against hand calculations
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.blocks.odrv import VARIANTS, draw_odrv
from scarpad.rules import load_rules
from scarpad.studies.drain_resistance import agrees, bus_squares, drain_resistance, hand_drain_resistance

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"


# ----------------------------------------------------------------------------
# drain resistance, odrv_dmin
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand():
    rules = load_rules()
    fingers, width, drain_space = VARIANTS["odrv_dmin"]
    return hand_drain_resistance(draw_odrv(rules, "odrv_dmin", fingers, width, drain_space), rules)


def test_hand_counts_one_strip_per_two_fingers(hand):
    fingers = VARIANTS["odrv_dmin"][0]
    assert hand["NMOS"].strips == fingers // 2
    assert hand["PMOS"].strips == fingers


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("figure", ["parallel", "worst"])
def test_drain_resistance_against_hand(hand, kind, figure):
    # fails with a one-line message when signoff extract has not been run
    stage = drain_resistance(EXTRACTED / "odrv_dmin.spice").stages[kind]
    extracted = stage.parallel if figure == "parallel" else stage.worst[1]
    estimate = hand[kind].parallel if figure == "parallel" else hand[kind].worst_strip
    print(f"\nodrv_dmin {kind} {figure}: extracted {extracted:.3f} ohm, hand {estimate:.3f} ohm, "
          f"ratio {extracted / estimate:.3f}")
    assert agrees(estimate, extracted)
    assert not agrees(estimate, 2 * extracted)
    assert not agrees(estimate, extracted / 2)


@pytest.mark.parametrize("extracted, passes", [
    (1.0, True), (1.414, True), (1.415, False), (0.708, True), (0.707, False),
])
def test_band_edges(extracted, passes):
    assert agrees(1.0, extracted) is passes


def test_band_needs_a_positive_hand_value():
    with pytest.raises(ScarpadError, match="not positive"):
        agrees(0.0, 1.0)


@pytest.mark.parametrize("positions, feed, squares", [
    ([0.0, 6.0], 3.0, (27 + 27) / (3 * 36) / 2),      # fed in the middle: L / 12
    ([0.0, 6.0], 0.0, 6.0 / 3 / 2),                   # fed at one end: L / 3
    ([2.0, 6.0], 0.0, (2.0 + 4.0 / 3) / 2),           # fed short of the strips
    ([0.0, 6.0], 1.0, (1 + 125) / (3 * 36) / 2),
    ([0.0, 6.0], 5.0, (1 + 125) / (3 * 36) / 2),
])
def test_bus_squares(positions, feed, squares):
    assert bus_squares(positions, feed, 2.0) == pytest.approx(squares)

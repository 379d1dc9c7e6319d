# ----------------------------------------------------------------------------
# test_hand_energy.py    hinv_x2 internal energy against a hand estimate
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.studies.hand_energy import (ModelCard, agrees, evaluate, hand_check, junction_charge,
                                         read_cell, spice_number)

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "scarpad_hv_tt_3p30V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "hinv_x2.spice"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_corners()}


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        subprocess.run(["signoff", "extract", "signoff/scarpad.toml", "hinv_x2"], cwd=ROOT, check=True)
    return EXTRACTED


@pytest.fixture(scope="module")
def check(corners, extracted, tmp_path_factory):
    result = hand_check(extracted, TYPICAL, corners["tt"], tmp_path_factory.mktemp("hand_energy"))
    print("\n" + result.table())
    return result


# ----------------------------------------------------------------------------
# hand pieces
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.2652p", 0.2652e-12), ("1.55u", 1.55e-6), ("2.3317e-16", 2.3317e-16), ("3meg", 3e6), ("30fF", 30e-15),
])
def test_spice_numbers(text, value):
    assert spice_number(text, "t") == pytest.approx(value)


def test_card_expression_takes_pre_layout():
    expression = "6.3866e-08 -((1-pre_layout)*1e-08 )"
    assert evaluate(expression, {"pre_layout": 0.0}, "t") == pytest.approx(5.3866e-8)
    assert evaluate(expression, {"pre_layout": 1.0}, "t") == pytest.approx(6.3866e-8)


@pytest.mark.parametrize("expression", ["2*unknown", "__import__('os')", "2**3", "1 +"])
def test_card_expression_refuses_anything_else(expression):
    with pytest.raises(ScarpadError, match="cannot evaluate"):
        evaluate(expression, {}, "t")


def test_corner_multiplier_is_read_from_its_section(corners, extracted):
    _, devices, _ = read_cell(extracted, "hinv_x2")
    nmos = next(device for device in devices if device.model == "sg13_hv_nmos")
    assert ModelCard(corners["tt"]).value(nmos, "cjorbot") == pytest.approx(0.00085856)
    assert ModelCard(corners["ss"]).value(nmos, "cjorbot") == pytest.approx(0.00085856 * 1.08)
    assert ModelCard(corners["tt"]).value(nmos, "lov") == pytest.approx(5.3866e-8)


def test_junction_charge_is_linear_without_grading_and_less_with_it():
    assert junction_charge(1e-15, 0.7, 0.0, 3.3) == pytest.approx(3.3e-15)
    assert junction_charge(1e-15, 0.7, 0.3, 3.3) < 3.3e-15


@pytest.mark.parametrize("liberty, passes", [
    (1.0, True), (1.4, True), (0.72, True), (1.42, False), (0.70, False), (-1.0, False),
])
def test_band_edges(liberty, passes):
    assert agrees(1.0, liberty) is passes
    assert agrees(-1.0, -liberty) is passes


# ----------------------------------------------------------------------------
# Liberty entries at tt, slew 0.05 ns and load 0.03 pF
# ----------------------------------------------------------------------------

def test_rise_entry_agrees_with_hand(check):
    assert agrees(check.rise.total, check.liberty_rise), check.table()


def test_fall_entry_agrees_with_hand(check):
    assert agrees(check.fall.total, check.liberty_fall), check.table()


def test_simulated_pmos_gate_charge_holds_its_overlap(check, corners):
    overlap = 2 * check.capacitances["PMOS overlap on Y"] * corners["tt"].vdd
    assert check.charges["PMOS gate, Y rising"] > overlap


WRONG = {
    "doubled":  lambda energy, load: 2 * energy,
    "halved":   lambda energy, load: energy / 2,
    "negated":  lambda energy, load: -energy,
}


@pytest.mark.parametrize("wrong", WRONG)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wrong_entry_is_caught(check, edge, wrong):
    hand = getattr(check, edge).total
    liberty = getattr(check, f"liberty_{edge}")
    assert not agrees(hand, WRONG[wrong](liberty, check.load_energy))


def test_load_energy_subtracted_on_the_fall_is_caught(check):
    assert not agrees(check.fall.total, check.liberty_fall - check.load_energy)


def test_load_energy_left_in_on_the_rise_is_caught(check):
    assert not agrees(check.rise.total, check.liberty_rise + check.load_energy)

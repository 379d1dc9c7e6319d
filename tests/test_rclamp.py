# ----------------------------------------------------------------------------
# test_rclamp.py    rail clamp generator, sizes, views and rings
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from scarpad import ScarpadError
from scarpad.blocks.rclamp import DEFAULTS, draw_rclamp, rclamp_parameters, rppd_folds, rppd_head
from scarpad.blocks.description import description_path, write_description
from scarpad.checks.rings import check_rings, described_ring_specs
from scarpad.cli import main
from scarpad.layers import Layers
from scarpad.lef import block_text
from scarpad.netlist import rclamp_netlist, rclamp_sizes
from scarpad.rules import Rules, load_rules

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SLIT_FREE_NM = 30000


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def rclamp(rules):
    return draw_rclamp(rules, "rclamp", **DEFAULTS)


def region(cell, layer):
    boxes = [db.Box(r.x0, r.y0, r.x1, r.y1) for r in cell.shapes.get(layer, [])]
    return db.Region(boxes).merged()


def wider_than(shapes, most):
    """Whether any merged shape is wider than most, in both directions."""
    return not shapes.sized(-(most // 2)).is_empty()


def refusal(call):
    with pytest.raises(ScarpadError) as caught:
        call()
    assert "\n" not in str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# parameter limits, just inside and just outside on both sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("resistance, capacitance, fingers, width", [
    (20, 5, 50, 20.0), (200, 5, 50, 20.0),
    (100, 2, 50, 20.0), (100, 8, 50, 20.0),
    (100, 5, 10, 20.0), (100, 5, 64, 20.0),
    (100, 5, 50, 5.0), (100, 5, 50, 40.0),
])
def test_parameters_inside_limits(rules, resistance, capacitance, fingers, width):
    squares, unit_length, checked_fingers, width_nm = rclamp_parameters(rules, resistance, capacitance,
                                                                        fingers, width)
    assert squares == round(resistance * 1000 / 260)
    assert checked_fingers == fingers and width_nm == round(width * 1000)
    assert unit_length % 5 == 0


@pytest.mark.parametrize("resistance, capacitance, fingers, width, named", [
    (19.99, 5, 50, 20.0, "resistance 19.99 kOhm is outside"),
    (200.01, 5, 50, 20.0, "resistance 200.01 kOhm is outside"),
    (100, 1.99, 50, 20.0, "capacitance 1.99 pF is outside"),
    (100, 8.01, 50, 20.0, "capacitance 8.01 pF is outside"),
    (100, 5, 9, 20.0, "fingers 9 is outside"),
    (100, 5, 65, 20.0, "fingers 65 is outside"),
    (100, 5, 50, 4.995, "width 4.995 um is outside"),
    (100, 5, 50, 40.005, "width 40.005 um is outside"),
    (100, 5, 50, 20.001, "width 20.001 um is off the 5 nm grid"),
    (100, 5, 50.0, 20.0, "fingers 50.0 is not a whole number"),
    (100, 5, True, 20.0, "fingers True is not a whole number"),
    ("100", 5, 50, 20.0, "resistance '100' is not a number"),
    (100, float("nan"), 50, 20.0, "capacitance nan is not a number"),
    (100, 5, 50, None, "width None is not a number"),
])
def test_parameters_outside_limits_are_refused(rules, resistance, capacitance, fingers, width, named):
    assert named in refusal(lambda: rclamp_parameters(rules, resistance, capacitance, fingers, width))


def test_missing_electrical_entry_is_refused(rules):
    electrical = {name: entry for name, entry in rules.electrical_entries.items()
                  if name != "rppd_sheet_resistance"}
    damaged = Rules(rules.entries, electrical, rules.path)
    assert "no electrical entry rppd_sheet_resistance" in refusal(lambda: draw_rclamp(damaged, "rclamp", **DEFAULTS))


# ----------------------------------------------------------------------------
# drawn sizes against R and C
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [20, 100, 200])
def test_drawn_squares_give_the_resistance(rules, resistance):
    cell = draw_rclamp(rules, "rclamp", **{**DEFAULTS, "resistance_kohm": resistance})
    width = rules["rppd_width"]
    body = region(cell, "GatPoly.drawing") & region(cell, "SalBlock.drawing")
    squares = body.area() / width ** 2
    sheet = rules.electrical("rppd_sheet_resistance")
    assert squares == round(resistance * 1000 / sheet)
    assert abs(squares * sheet - resistance * 1000) <= sheet / 2


@pytest.mark.parametrize("capacitance", [2, 5, 8])
def test_drawn_mim_gives_the_capacitance(rules, capacitance):
    cell = draw_rclamp(rules, "rclamp", **{**DEFAULTS, "capacitance_pf": capacitance})
    area_um2 = sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in cell.shapes["MIM.drawing"]) / 1e6
    assert len(cell.shapes["MIM.drawing"]) == 4
    drawn_pf = area_um2 * rules.electrical("mim_capacitance") / 1000
    assert drawn_pf == pytest.approx(capacitance, rel=1e-3)


def test_schematic_sizes_equal_the_drawn_ones(rules, rclamp):
    rppd_um, unit_um = rclamp_sizes(rules, DEFAULTS["resistance_kohm"], DEFAULTS["capacitance_pf"])
    body = region(rclamp, "GatPoly.drawing") & region(rclamp, "SalBlock.drawing")
    assert body.area() / rules["rppd_width"] == pytest.approx(rppd_um * 1000)
    for mim in rclamp.shapes["MIM.drawing"]:
        assert (mim.x1 - mim.x0, mim.y1 - mim.y0) == (28800, round(unit_um * 1000))
    text = rclamp_netlist(rules, "rclamp", **DEFAULTS)
    assert text.startswith("* generated by scarpad.netlist")
    assert ".subckt rclamp VDD VSS" in text
    assert "XR1 VDD TRIG VSS rppd w=0.5u l=192.5u" in text
    assert text.count("cap_cmim w=28.8u l=28.935u") == 4
    assert text.count("VDD GATE VSS VSS sg13_hv_nmos w=20u l=0.45u") == 50
    assert text.count("GATE TRIG VDD VDD sg13_hv_pmos w=10u l=0.45u") == 8
    assert text.count("GATE TRIG VSS VSS sg13_hv_nmos w=10u l=0.45u") == 2


# ----------------------------------------------------------------------------
# folding of the rppd: the fewest odd stripes that fit
# ----------------------------------------------------------------------------

def folded_height(rules, folds):
    return 2 * rppd_head(rules) + folds.low + folds.stripe + folds.high


def test_folds_keep_the_length(rules):
    folds = rppd_folds(rules, 385, 21000)
    width, space = rules["rppd_width"], rules["rppd_stripe_space"]
    length = folds.stripes * folds.stripe + (folds.stripes - 1) * (2 * width + space) + folds.low + folds.high
    assert folds.stripes % 2 == 1
    assert length == 385 * width
    assert folded_height(rules, folds) <= 21000


def test_one_grid_step_less_takes_two_more_stripes(rules):
    folds = rppd_folds(rules, 385, 21000)
    height = folded_height(rules, folds)
    assert rppd_folds(rules, 385, height).stripes == folds.stripes
    assert rppd_folds(rules, 385, height - 5).stripes == folds.stripes + 2


def test_span_too_short_is_refused(rules):
    assert "do not fold" in refusal(lambda: rppd_folds(rules, 385, 2000))


# ----------------------------------------------------------------------------
# metal widths, pins and abstract
# ----------------------------------------------------------------------------

def test_width_helper_sees_one_grid_step_past_the_limit():
    at_limit = db.Region(db.Box(0, 0, SLIT_FREE_NM, 100000))
    past = db.Region(db.Box(0, 0, SLIT_FREE_NM + 5, 100000))
    assert not wider_than(at_limit, SLIT_FREE_NM)
    assert wider_than(past, SLIT_FREE_NM)


@pytest.mark.parametrize("parameters", [
    DEFAULTS,
    {"resistance_kohm": 20, "capacitance_pf": 2, "fingers": 10, "width": 5.0},
    {"resistance_kohm": 200, "capacitance_pf": 8, "fingers": 64, "width": 40.0},
    {"resistance_kohm": 200, "capacitance_pf": 2, "fingers": 64, "width": 5.0},
    {"resistance_kohm": 20, "capacitance_pf": 8, "fingers": 10, "width": 40.0},
])
def test_no_metal_needs_a_slit(rules, parameters):
    cell = draw_rclamp(rules, "rclamp", **parameters)
    for metal in METALS:
        assert not wider_than(region(cell, f"{metal}.drawing"), SLIT_FREE_NM), metal


def test_supply_pins_are_metal3_straps(rclamp):
    assert set(rclamp.pins) == {"VDD", "VSS"}
    for pin in rclamp.pins.values():
        assert pin.layer == "Metal3"
        for rect in pin.shapes:
            assert min(rect.x1 - rect.x0, rect.y1 - rect.y0) <= SLIT_FREE_NM


def test_abstract_obstructs_every_drawn_metal(rclamp):
    text = block_text(rclamp, METALS)
    assert "CLASS BLOCK ;" in text
    for metal in METALS:
        assert f"LAYER {metal} ;" in text


# ----------------------------------------------------------------------------
# guard rings
# ----------------------------------------------------------------------------

def write_views(rules, rclamp, folder):
    layers = Layers()
    path = folder / "rclamp.gds"
    rclamp.write_gds(path, layers)
    write_description(rclamp, rules["ring_contact_pitch"], description_path(path))
    return path, layers


def test_ring_description_of_the_rail_clamp(rules, rclamp, tmp_path):
    path, layers = write_views(rules, rclamp, tmp_path)
    specs = described_ring_specs(path, "rclamp", layers)
    assert [(s.name, s.tap, s.device, s.rail) for s in specs] == [
        ("nmos_inner", "ptap", "nmos", "VSS"),
        ("nmos_outer", "ntap", "nmos", "VDD"),
    ]
    assert all(s.max_step == rules["ring_contact_pitch"] for s in specs)


def test_drawn_rings_pass_the_ring_check(rules, rclamp, tmp_path):
    path, layers = write_views(rules, rclamp, tmp_path)
    report = check_rings(path, "rclamp", described_ring_specs(path, "rclamp", layers), layers)
    assert report.passed, report.lines()
    assert [result.spec.name for result in report.results] == ["nmos_inner", "nmos_outer"]


def test_command_fails_on_a_cell_without_rings(rules, rclamp, tmp_path, capsys):
    write_views(rules, rclamp, tmp_path)
    assert main(["check", "rings", "--gds-dir", str(tmp_path), "rclamp"]) == 0
    capsys.readouterr()
    assert main(["check", "rings", "--gds-dir", str(tmp_path), "rclamp", "hinv_x2"]) == 1
    captured = capsys.readouterr()
    assert "rclamp       nmos_outer       pass" in captured.out
    assert captured.err.strip().count("\n") == 0 and "hinv_x2.rings.json not found" in captured.err

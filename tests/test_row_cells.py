# ----------------------------------------------------------------------------
# test_row_cells.py    hbuf_x4, htie and hfill: sites, pins, recipes
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise import constant
from scarpad.characterise.combinational import OneInputCell
from scarpad.characterise.corners import load_corners
from scarpad.characterise.library import CELLS, ROW_LOADS, ROW_SLEWS, one_input_cell, tie_cell
from scarpad.characterise.liberty import cell_text
from scarpad.checks.pins import longest_free_span, pin_problems
from scarpad.checks.schematic import rail_gates
from scarpad.geometry import Rect, centred
from scarpad.lef import cell_text as lef_text
from scarpad.liberty_read import read_liberty
from scarpad.rows import ROW_CELLS
from scarpad.rules import load_rules
from scarpad.template import RowTemplate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "row_cells"
LIBRARIES = [ROOT / "lib" / f"{corner.liberty_name}.lib" for corner in load_corners()]

SITES = {"hbuf_x4": 13, "htie": 4, "hfill_1": 1, "hfill_2": 2, "hfill_4": 4}

@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def cells(rules):
    return {name: draw(rules) for name, draw in ROW_CELLS.items()}


def refusal(call):
    with pytest.raises(ScarpadError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    return message


# ----------------------------------------------------------------------------
# sites
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, sites", SITES.items())
def test_width_in_sites(cells, rules, name, sites):
    cell = cells[name]
    assert cell.width == sites * rules["site_width"]
    assert cell.height == rules["cell_height"]


@pytest.mark.parametrize("name", ["hfill_1", "hfill_2", "hfill_4"])
def test_fill_has_no_device_and_is_a_spacer(cells, name):
    cell = cells[name]
    assert "GatPoly.drawing" not in cell.shapes
    assert set(cell.pins) == {"VDD", "VSS"}
    assert "CLASS CORE SPACER ;" in lef_text(cell)


# ----------------------------------------------------------------------------
# pins on Metal2 columns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, column_x", [
    ("hbuf_x4", {"A": 480, "X": 3840}),
    ("htie", {"HI": 480, "LO": 1440}),
])
def test_pin_columns(cells, name, column_x):
    cell = cells[name]
    signal = {pin.name: pin for pin in cell.pins.values() if pin.use == "SIGNAL"}
    assert set(signal) == set(column_x)
    for pin_name, x in column_x.items():
        shape = signal[pin_name].shapes[0]
        assert shape.x0 + shape.x1 == 2 * x


@pytest.mark.parametrize("name", list(ROW_CELLS))
def test_every_row_cell_pin_takes_a_via(cells, rules, name):
    assert pin_problems(cells[name], rules) == []


def pad_cell(rules, pin_rect, obstruction=None, stray=None):
    t = RowTemplate(rules)
    cell = t.new_cell("pads", 5)
    cell.add_pin("A", "INPUT", pin_rect)
    if obstruction:
        cell.add_wire(obstruction)
    if stray:
        cell.add("Metal1.drawing", stray)
    return cell


def test_pad_of_the_via_site_passes(rules):
    assert pin_problems(pad_cell(rules, centred(960, 2100, 290, 290)), rules) == []


def test_pad_just_too_narrow(rules):
    problems = pin_problems(pad_cell(rules, centred(960, 2100, 280, 290)), rules)
    assert len(problems) == 1 and "smaller than 0.29" in problems[0]


def test_pad_just_too_short(rules):
    problems = pin_problems(pad_cell(rules, centred(960, 2100, 290, 285)), rules)
    assert len(problems) == 1 and "smaller than 0.29" in problems[0]


def test_pad_just_off_the_column(rules):
    problems = pin_problems(pad_cell(rules, centred(965, 2100, 290, 290)), rules)
    assert len(problems) == 1 and "not centred" in problems[0]


def test_pad_on_the_side_edge(rules):
    problems = pin_problems(pad_cell(rules, Rect(-145, 1955, 145, 2245)), rules)
    assert len(problems) == 1 and "side edge" in problems[0]


def test_obstruction_touching_the_via_site_passes(rules):
    pad = Rect(815, 1750, 1105, 2040)
    assert pin_problems(pad_cell(rules, pad, obstruction=Rect(880, 1400, 1040, 1750)), rules) == []


def test_obstruction_5nm_into_the_via_site(rules):
    pad = Rect(815, 1750, 1105, 2040)
    problems = pin_problems(pad_cell(rules, pad, obstruction=Rect(880, 1400, 1040, 1755)), rules)
    assert len(problems) == 1 and "clear of obstructions" in problems[0]


def test_metal1_outside_pins_and_obstructions(rules):
    problems = pin_problems(pad_cell(rules, centred(960, 2100, 290, 290), stray=Rect(1800, 1800, 1960, 2400)),
                            rules)
    assert len(problems) == 1 and "neither a pin nor under an obstruction" in problems[0]


def test_pin_on_metal2(rules):
    cell = RowTemplate(rules).new_cell("pads", 5)
    cell.add_pin("A", "INPUT", centred(960, 2100, 290, 290), layer="Metal2")
    problems = pin_problems(cell, rules)
    assert len(problems) == 1 and "not Metal1" in problems[0]


def test_cell_without_rails_refused(rules, cells):
    cell = cells["htie"]
    bare = type(cell)(cell.name, cell.width, cell.height, dict(cell.shapes), {"HI": cell.pins["HI"]})
    assert "no VDD or VSS" in refusal(lambda: pin_problems(bare, rules))


@pytest.mark.parametrize("blocked, longest", [
    ([(100, 200)], 800),            # larger gap above
    ([(800, 900)], 800),            # larger gap below
    ([(300, 400), (700, 800)], 300),
    ([(700, 800), (300, 400)], 300),
    ([(0, 1000)], 0),
])
def test_longest_free_span(blocked, longest):
    assert longest_free_span(0, 1000, blocked) == longest


# ----------------------------------------------------------------------------
# hbuf_x4 recipe
# ----------------------------------------------------------------------------

def test_buffer_recipe_is_non_inverting():
    recipe = CELLS["hbuf_x4"]
    assert (recipe.input, recipe.output, recipe.function, recipe.inverting) == ("A", "X", "A", False)


def test_swapped_sense_refused():
    assert "non-inverting" in refusal(lambda: OneInputCell("hbuf_x4", "A", "X", "!A", inverting=False))
    assert "inverting" in refusal(lambda: OneInputCell("hbuf_x4", "A", "X", "A", inverting=True))


def test_garbled_function_refused():
    assert "'A&'" in refusal(lambda: OneInputCell("hbuf_x4", "A", "X", "A&", inverting=False))


def fake_results(cell, corner):
    """Grid results with a rising-input delay of 100 + row + column/10 ps and
    a falling-input delay of 200 + ..., so that swapped edges show."""
    results = {}
    for row in range(len(ROW_SLEWS)):
        for column in range(len(ROW_LOADS)):
            edges = {}
            for edge, base in (("input_rise", 100), ("input_fall", 200)):
                delay = (base + row + column / 10) * 1e-12
                edges[edge] = {"delay": delay, "slew": 2 * delay, "energy": 1e-13, "charge": 3e-14,
                               "window": 1e-8}
            results[(cell.name, corner.name, "grid", row, column)] = edges
    for level in (0, 1):
        results[(cell.name, corner.name, "leakage", level)] = 1e-12
    return results


def test_buffer_rise_follows_the_rising_input():
    corner = load_corners()[0]
    recipe = CELLS["hbuf_x4"]
    cell = one_input_cell(recipe, corner, fake_results(recipe, corner), 31.45)
    timing = cell.pins[1].timings[0]
    assert timing.sense == "positive_unate"
    assert timing.tables["cell_rise"].values[0][0] == pytest.approx(0.100)
    assert timing.tables["cell_fall"].values[0][0] == pytest.approx(0.200)
    assert cell.pins[1].attributes["function"] == "A"


@pytest.mark.parametrize("library", LIBRARIES, ids=lambda path: path.stem)
def test_committed_buffer_liberty(library):
    cell = read_liberty(library).child("cell", "hbuf_x4")
    assert cell is not None, f"no hbuf_x4 in {library.name}"
    output = cell.child("pin", "X")
    assert output.attributes["function"] == "A"
    assert output.child("timing").attributes["timing_sense"] == "positive_unate"


# ----------------------------------------------------------------------------
# htie
# ----------------------------------------------------------------------------

def test_tie_schematic_has_no_gate_on_a_rail():
    assert rail_gates(ROOT / "schematics" / "htie.spice", "htie") == []


def test_gates_on_rails_found():
    assert rail_gates(CASES / "tie_gates_on_rails.spice", "htie") == ["XMN: VDD", "XMP: VSS"]


@pytest.mark.parametrize("case, words", [
    ("tie_three_nodes.spice", "four nodes"),
    ("tie_unended.spice", "no complete .subckt"),
    ("absent.spice", "not found"),
])
def test_broken_schematic_refused(case, words):
    assert words in refusal(lambda: rail_gates(CASES / case, "htie"))


def test_tie_levels_at_the_rails_pass():
    constant.check_levels("htie", 3.3, 3.3 - 0.329, 0.329)


@pytest.mark.parametrize("high, low, words", [
    (3.3 - 0.331, 0.0, "high output"),
    (3.3, 0.331, "low output"),
    (float("nan"), 0.0, "high output"),
])
def test_tie_levels_just_past_the_limit(high, low, words):
    assert words in refusal(lambda: constant.check_levels("htie", 3.3, high, low))


def test_tie_netlist_without_its_output_refused():
    assert "no port LO" in refusal(lambda: constant.tie_nodes(["HI", "VDD", "VSS"], CELLS["htie"]))


def test_tie_liberty_has_constant_outputs_and_no_arcs():
    corner = load_corners()[0]
    recipe = CELLS["htie"]
    results = {("htie", corner.name, "operating_point"): {"leakage": 2.5e-12, "high": 3.3, "low": 0.0}}
    text = cell_text(tie_cell(recipe, corner, results, 9.68))
    assert 'function : "1";' in text and 'function : "0";' in text
    assert "timing" not in text and "when" not in text
    assert "value : 2.5;" in text

# ----------------------------------------------------------------------------
# test_rules.py    rule table loader against the kit decks
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.rules import RULE_TABLE, deck_rule_patterns, load_rules


def refusal(path, **options):
    with pytest.raises(ScarpadError) as caught:
        load_rules(path, **options)
    message = str(caught.value)
    assert "\n" not in message
    return message


def deck_texts(kit_tech):
    decks = kit_tech / "drc" / "rule_decks"
    return {deck: deck.read_text(errors="replace") for deck in decks.rglob("*.drc")}


# ----------------------------------------------------------------------------
# real table
# ----------------------------------------------------------------------------

def test_real_table_loads():
    rules = load_rules()
    assert rules.path == RULE_TABLE
    assert rules["gate_length_hv_nmos"] == 450
    assert rules.electrical("contact_resistance") == 17


def test_real_table_cites_nw_e1():
    rules = load_rules(RULE_TABLE)
    assert rules.entries["nwell_enclosure_ntap"]["rule"] == "NW.e1"
    assert deck_rule_patterns().fullmatch("NW.e1")


def test_maximal_deck_is_read(kit_tech):
    maximal = (kit_tech / "drc" / "rule_decks" / "sg13g2_maximal.drc").read_text()
    assert 'output("Gat.a3"' in maximal
    assert deck_rule_patterns().fullmatch("Gat.a3")


@pytest.mark.parametrize("name", ["NW.e1", "Pad.fR_TM1", "Seal.a_Metal1", "M2.a"])
def test_deck_name_accepted(name):
    assert deck_rule_patterns().fullmatch(name)


def test_interpolated_names_come_from_patterns(kit_tech):
    texts = deck_texts(kit_tech).values()
    assert not any('"M2.a"' in text or "'M2.a'" in text for text in texts)
    assert any('output("M#{met_no}.a"' in text for text in texts)
    assert deck_rule_patterns().fullmatch("M2.a")
    assert not deck_rule_patterns().fullmatch("M.a")


def test_split_names_load(rule_case):
    rules = load_rules(rule_case("split_names"))
    cited = {entry["rule"] for entry in rules.entries.values()}
    assert cited == {"NW.e1", "Pad.fR_TM1", "Seal.a_Metal1", "M2.a"}


# ----------------------------------------------------------------------------
# rules that no deck checks
# ----------------------------------------------------------------------------

def test_pad_er_absent_from_decks(kit_tech):
    assert not any("Pad.eR" in text for text in deck_texts(kit_tech).values())
    assert not deck_rule_patterns().fullmatch("Pad.eR")


def test_unchecked_rule_loads(rule_case):
    rules = load_rules(rule_case("unchecked"))
    assert rules.unchecked() == ["pad_recommended"]


def test_unchecked_rule_needs_the_flag(rule_case):
    message = refusal(rule_case("unchecked_refused"))
    assert "pad_recommended" in message and "Pad.eR" in message


# ----------------------------------------------------------------------------
# refused entries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, entry, reason", [
    ("no_rule",        "gate_without_rule",    "no rule"),
    ("no_section",     "gate_without_section", "no section"),
    ("no_value",       "gate_without_value",   "no value"),
    ("off_grid",       "contact_off_grid",     "grid"),
    ("text_value",     "gate_text_value",      "not a number"),
    ("bool_value",     "gate_bool_value",      "not a number"),
    ("nan_value",      "gate_nan_value",       "not a number"),
    ("inf_value",      "gate_inf_value",       "not a number"),
    ("unknown_rule",   "gate_unknown_rule",    "Gat.zz"),
    ("no_unit",        "contact_without_unit", "no unit"),
    ("electrical_nan", "contact_nan_value",    "not a number"),
])
def test_bad_entry_refused(rule_case, case, entry, reason):
    message = refusal(rule_case(case))
    assert f"{case}.yaml" in message
    assert entry in message
    assert reason in message


@pytest.mark.parametrize("case", ["grid_below", "grid_above"])
def test_just_off_grid_refused(rule_case, case):
    assert "grid" in refusal(rule_case(case))


def test_next_grid_point_loads(rule_case):
    assert load_rules(rule_case("grid_on"))["gate_on_grid"] == 455


def test_garbled_table_refused(rule_case):
    message = refusal(rule_case("garbled"))
    assert "garbled.yaml" in message and "line" in message


def test_missing_table_refused(tmp_path):
    assert "absent.yaml" in refusal(tmp_path / "absent.yaml")


# ----------------------------------------------------------------------------
# values against kit minimums
# ----------------------------------------------------------------------------

def test_value_below_kit_minimum_loads(rule_case):
    rules = load_rules(rule_case("below_minimum"))
    assert rules["gate_below_minimum"] == 445
    assert rules.um("gate_below_minimum") == pytest.approx(0.445)


# ----------------------------------------------------------------------------
# kit lookup
# ----------------------------------------------------------------------------

def test_unknown_kit_argument_refused(rule_case):
    assert "nokit" in refusal(rule_case("minimal"), kit="nokit")


def test_unknown_kit_in_table_refused(rule_case):
    assert "nokit" in refusal(rule_case("nokit"))


def test_pdk_root_unset_refused(rule_case, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in refusal(rule_case("minimal"))

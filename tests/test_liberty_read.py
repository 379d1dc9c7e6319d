# ----------------------------------------------------------------------------
# test_liberty_read.py    groups and tables of the generated Liberty files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.liberty_read import parse, read_liberty, table_index, table_values

LIB = Path(__file__).resolve().parent.parent / "lib"
TYPICAL = LIB / "scarpad_hv_tt_3p30V_25C.lib"
SLOW = LIB / "scarpad_hv_ss_3p00V_125C.lib"

SMALL = """/* two rows */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          values ( \\
            "1, 2, 3", \\
            "4, 5, 6" \\
          );
        }
      }
    }
  }
}
"""


def rise_table(top):
    return top.child("cell", "inv").child("pin", "Y").child("timing").child("cell_rise")


# real files

@pytest.mark.parametrize("path", [TYPICAL, SLOW], ids=["tt", "ss"])
def test_real_library_parses(path):
    top = read_liberty(path)
    assert top.kind == "library"
    assert top.arguments == [path.stem]
    assert top.attributes["delay_model"] == "table_lookup"
    assert top.attributes["capacitive_load_unit"] == ["1", "pf"]


@pytest.mark.parametrize("path", [TYPICAL, SLOW], ids=["tt", "ss"])
def test_inverter_pins_and_arc(path):
    cell = read_liberty(path).child("cell", "hinv_x2")
    assert [pin.arguments[0] for pin in cell.children("pin")] == ["A", "Y"]
    timing = cell.child("pin", "Y").child("timing")
    assert timing.attributes["related_pin"] == "A"
    rise = table_values(timing.child("cell_rise"), path.name)
    assert len(rise) == 5 and all(len(row) == 5 for row in rise)


def test_typical_table_entries():
    timing = read_liberty(TYPICAL).child("cell", "hinv_x2").child("pin", "Y").child("timing")
    assert table_values(timing.child("cell_rise"), "tt")[2][2] == pytest.approx(0.176927)
    assert table_values(timing.child("cell_fall"), "tt")[4][0] == pytest.approx(-0.101556)


def test_absent_cell_is_none():
    assert read_liberty(TYPICAL).child("cell", "htap") is None


# small text

def test_small_table():
    assert table_values(rise_table(parse(SMALL)), "small") == [[1, 2, 3], [4, 5, 6]]


def test_table_without_values_raises():
    top = parse("library (x) { cell (c) { t () { index_1 (\"1\"); } } }")
    with pytest.raises(ScarpadError, match="has no values"):
        table_values(top.child("cell").child("t"), "x")


def test_table_with_a_word_raises():
    top = parse('library (x) { t () { values ("1, two"); } }')
    with pytest.raises(ScarpadError, match="not a list of numbers"):
        table_values(top.child("t"), "x")


@pytest.mark.parametrize("text, message", [
    (SMALL.rstrip().rstrip("}"), "expected '}'"),
    (SMALL.replace('time_unit : "1ns";', 'time_unit : "1ns"; stray'), "cannot read 'stray'"),
    (SMALL.replace('time_unit : "1ns";', 'time_unit : "1ns"'), "expected ';'"),
    (SMALL + "}\n", "text after the library group"),
    (SMALL.replace("library", "cell", 1), "not a Liberty library"),
    ("", "not a Liberty library"),
    (SMALL.replace('"1ns"', '"1ns'), "cannot read Liberty"),
], ids=["missing_brace", "stray_token", "missing_semicolon", "extra_brace", "not_library", "empty",
        "open_string"])
def test_garbled_text_raises(text, message):
    with pytest.raises(ScarpadError, match=message):
        parse(text, "garbled.lib")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        read_liberty(tmp_path / "none.lib")


def test_crlf_library_reads_the_same():
    assert table_values(rise_table(parse(SMALL.replace("\n", "\r\n"))), "crlf") == [[1, 2, 3], [4, 5, 6]]


def test_blank_after_continuation_reads_the_same():
    assert table_values(rise_table(parse(SMALL.replace("\\\n", "\\ \n"))), "blank") == [[1, 2, 3], [4, 5, 6]]


# table indices

def test_table_index_reads_both_indices():
    table = rise_table(parse(SMALL.replace("values (", 'index_1 ("0.1, 0.2");\n          index_2 ("1, 2, 3");\n'
                                                        "          values (")))
    assert table_index(table, "index_1", "small") == [0.1, 0.2]
    assert table_index(table, "index_2", "small") == [1.0, 2.0, 3.0]


def test_missing_table_index_raises():
    with pytest.raises(ScarpadError, match="^small: table cell_rise has no index_1$"):
        table_index(rise_table(parse(SMALL)), "index_1", "small")


def test_garbled_table_index_raises():
    table = rise_table(parse(SMALL.replace("values (", 'index_1 ("0.1, fast");\n          values (')))
    with pytest.raises(ScarpadError, match="is not a list of numbers"):
        table_index(table, "index_1", "small")

# ----------------------------------------------------------------------------
# test_kit_drc.py    reading the kit decks' report databases
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.checks.kit_drc import read_report, run_kit_drc

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>Cnt.a</name></category><category><name>M1.b</name></category></categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>top</cell></item>"


def write(tmp_path, text):
    path = tmp_path / "report.lyrdb"
    path.write_text(text)
    return path


def test_counts_by_rule_in_either_order(tmp_path):
    first = "".join(ITEM.format(rule=rule) for rule in ["Cnt.a", "M1.b", "M1.b"])
    second = "".join(ITEM.format(rule=rule) for rule in ["M1.b", "M1.b", "Cnt.a"])
    assert read_report(write(tmp_path, REPORT.format(items=first))) == {"Cnt.a": 1, "M1.b": 2}
    assert read_report(write(tmp_path, REPORT.format(items=second))) == {"Cnt.a": 1, "M1.b": 2}


def test_clean_report_is_empty(tmp_path):
    assert read_report(write(tmp_path, REPORT.format(items=""))) == {}


def test_missing_report_fails(tmp_path):
    with pytest.raises(ScarpadError, match="was not written"):
        read_report(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(ScarpadError, match="cannot parse"):
        read_report(write(tmp_path, "<report-database><items>"))


def test_other_xml_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not a KLayout report"):
        read_report(write(tmp_path, "<layout/>"))


def test_item_without_category_fails(tmp_path):
    with pytest.raises(ScarpadError, match="no category"):
        read_report(write(tmp_path, REPORT.format(items="<item><cell>top</cell></item>")))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        run_kit_drc(tmp_path / "none.gds", "top", tmp_path / "drc")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScarpadError, match="klayout is not on PATH"):
        run_kit_drc(tmp_path / "none.gds", "top", tmp_path / "drc")

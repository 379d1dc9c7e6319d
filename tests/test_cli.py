# ----------------------------------------------------------------------------
# test_cli.py    scarpad command line, run as a subprocess
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent
RULE_CASES = REPO_ROOT / "tests" / "cases" / "rules"
DRAIN_CASES = REPO_ROOT / "tests" / "cases" / "drain_resistance"
BAD_TABLES = ["unknown_rule", "garbled", "no_value", "nan_value"]


def scarpad(*arguments):
    return subprocess.run([sys.executable, "-m", "scarpad.cli", *arguments], cwd=REPO_ROOT,
                          capture_output=True, text=True, timeout=300)


def assert_one_line_refusal(result):
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("scarpad: ")


def test_rules_command_on_real_table():
    result = scarpad("rules")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sg13g2.yaml: ")
    assert result.stderr == ""


@pytest.mark.parametrize("case", BAD_TABLES)
def test_rules_command_refuses_bad_table(case):
    result = scarpad("--rules", str(RULE_CASES / f"{case}.yaml"), "rules")
    assert_one_line_refusal(result)
    assert f"{case}.yaml" in result.stderr


@pytest.mark.parametrize("case", BAD_TABLES)
def test_build_with_bad_table_writes_nothing(tmp_path, case):
    out = tmp_path / "out"
    out.mkdir()
    result = scarpad("--rules", str(RULE_CASES / f"{case}.yaml"), "build", "--out", str(out))
    assert_one_line_refusal(result)
    assert list(out.rglob("*")) == []


def test_unknown_kit_refused():
    result = scarpad("--kit", "nokit", "rules")
    assert_one_line_refusal(result)
    assert "nokit" in result.stderr


def test_drain_resistance_command_prints_a_line_per_device():
    result = scarpad("drain-resistance", str(DRAIN_CASES / "worst_first.spice"), str(DRAIN_CASES / "ladder.spice"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines] == [["worst_first", "NMOS"], ["worst_first", "PMOS"],
                                                    ["ladder", "NMOS"], ["ladder", "PMOS"]]
    assert lines[2].split()[2] == "2.875"


def test_drain_resistance_command_refuses_missing_netlist_and_reads_the_rest(tmp_path):
    result = scarpad("drain-resistance", str(tmp_path / "absent.spice"), str(DRAIN_CASES / "ladder.spice"))
    assert_one_line_refusal(result)
    assert "absent.spice" in result.stderr
    assert len(result.stdout.splitlines()) == 2

# ----------------------------------------------------------------------------
# conftest.py    shared paths for the scarpad tests
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
RULE_CASES = TESTS / "cases" / "rules"


@pytest.fixture
def rule_case():
    def find(name):
        path = RULE_CASES / f"{name}.yaml"
        assert path.is_file(), f"missing case {path}"
        return path
    return find


@pytest.fixture
def kit_tech():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kits"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

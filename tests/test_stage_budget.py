# ----------------------------------------------------------------------------
# test_stage_budget.py    stage times against the shares of the CI budget
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "tools" / "stage_report"


def report(log):
    return subprocess.run([str(REPORT), str(log)], capture_output=True, text=True)


# shares of the budget of the plan, section 12

def budget_line(output, name):
    return [line for line in output.splitlines() if line.startswith(name)][0]


def test_stage_just_over_its_share_is_marked(tmp_path):
    # characterise has 600 s on 2 cores: 1201 CPU seconds project to 600.5
    log = tmp_path / "times.txt"
    log.write_text("char-rows pooled 300.0 1000.0 201.0 0\n")
    result = report(log)
    assert result.returncode == 0
    assert budget_line(result.stdout, "characterise (two corners)").split()[-1] == "OVER"


def test_stage_just_under_its_share_is_not_marked(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("char-rows pooled 300.0 1000.0 199.0 0\n")
    line = budget_line(report(log).stdout, "characterise (two corners)")
    assert "OVER" not in line
    assert line.split()[-2:] == ["599.5", "600.0"]


def test_stages_of_one_share_add_up_in_either_order(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("char-rows pooled 100.0 700.0 0 0\nchar-odrv pooled 100.0 502.0 0 0\n")
    second.write_text("char-odrv pooled 100.0 502.0 0 0\nchar-rows pooled 100.0 700.0 0 0\n")
    for log in (first, second):
        line = budget_line(report(log).stdout, "characterise (two corners)")
        assert line.split()[-3:] == ["601.0", "600.0", "OVER"]


def test_fixed_stage_counts_its_wall_against_its_share(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("route fixed 361.0 100.0 10.0 0\n")
    assert budget_line(report(log).stdout, "route both blocks").split()[-1] == "OVER"


def test_stage_without_a_share_is_named(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("draw fixed 1.0 1.0 0 0\nmystery fixed 5.0 5.0 0 0\n")
    result = report(log)
    assert "NO SHARE" in budget_line(result.stdout, "mystery")
    assert budget_line(result.stdout, "stages outside the budget").split()[-3] == "5.0"


def complete_log(tmp_path, leave_out=None):
    stages = ["install", "venv", "pip", "draw", "verilog", "overlay", "route", "pytest", "rings", "hand",
              "extract-dc", "extract", "char-rows", "char-odrv", "liberty", "signoff", "disable-sim",
              "io-xor", "signoff-die", "pad-cells", "supplies"]
    log = tmp_path / "times.txt"
    log.write_text("".join(f"{stage} fixed 1.0 1.0 0 0\n" for stage in stages if stage != leave_out))
    return log


def test_complete_log_passes(tmp_path):
    result = subprocess.run([str(REPORT), "--complete", str(complete_log(tmp_path))], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_missing_stage_line_fails_a_complete_report(tmp_path):
    log = complete_log(tmp_path, leave_out="char-odrv")
    result = subprocess.run([str(REPORT), "--complete", str(log)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "stage char-odrv is not in the log" in result.stderr


@pytest.mark.parametrize("line", [
    "char-rows pooled 300.0 abc 1.0 0",
    "char-rows shared 300.0 100.0 1.0 0",
    "char-rows pooled 300.0 100.0 1.0",
    "char-rows pooled -3.0 100.0 1.0 0",
])
def test_garbled_stage_line_fails(tmp_path, line):
    log = tmp_path / "times.txt"
    log.write_text(f"draw fixed 1.0 1.0 0 0\n{line}\n")
    result = report(log)
    assert result.returncode != 0
    assert "unparsed line 2" in result.stderr

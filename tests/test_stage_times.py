# ----------------------------------------------------------------------------
# test_stage_times.py    stage timer and the 2-core projection
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "tools" / "stage"
REPORT = ROOT / "tools" / "stage_report"


def report(log):
    return subprocess.run([str(REPORT), str(log)], capture_output=True, text=True)


def total_seconds(output):
    line = [line for line in output.splitlines() if line.startswith("total")][0]
    return float(line.split()[1])


def test_pooled_stage_counts_half_its_cpu(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("draw fixed 10.0 1.0 0.5 0\nsignoff pooled 30.0 100.0 20.0 0\n")
    result = report(log)
    assert result.returncode == 0
    assert total_seconds(result.stdout) == 10.0 + 60.0


def test_pooled_stage_never_projects_below_its_wall(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("signoff pooled 50.0 40.0 20.0 0\n")
    assert total_seconds(report(log).stdout) == 50.0


def test_order_of_stages_does_not_matter(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("a fixed 5.0 1 1 0\nb pooled 8.0 40 0 0\n")
    second.write_text("b pooled 8.0 40 0 0\na fixed 5.0 1 1 0\n")
    assert total_seconds(report(first).stdout) == total_seconds(report(second).stdout) == 25.0


def test_unparsed_line_fails(tmp_path):
    log = tmp_path / "times.txt"
    log.write_text("draw fixed 10.0 1.0 0.5 0\ngarbled line\n")
    result = report(log)
    assert result.returncode != 0
    assert "unparsed line 2" in result.stderr


def test_missing_log_fails(tmp_path):
    result = report(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "no stage times" in result.stderr


def test_stage_logs_and_passes_on_exit_status(tmp_path):
    log = tmp_path / "times.txt"
    environment = {"STAGE_LOG": str(log), "PATH": "/usr/bin:/bin"}
    passed = subprocess.run([str(STAGE), "ok", "fixed", "true"], env=environment)
    failed = subprocess.run([str(STAGE), "bad", "fixed", "false"], env=environment)
    assert passed.returncode == 0
    assert failed.returncode == 1
    lines = [line.split() for line in log.read_text().splitlines()]
    assert [(line[0], line[5]) for line in lines] == [("ok", "0"), ("bad", "1")]

# ----------------------------------------------------------------------------
# test_cpu_records.py    core time by cell, corner and kind of run
# ----------------------------------------------------------------------------

import pytest

from scarpad import ScarpadError
from scarpad.characterise.library import cpu_lines, cpu_records, run_kind


def record(work, run, seconds):
    folder = work / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu_seconds").write_text(f"{seconds}\n")


@pytest.fixture
def work(tmp_path):
    record(tmp_path, "tt/hinv_x2/grid_0_0", 1.5)
    record(tmp_path, "tt/hinv_x2/grid_4_4", 2.5)
    record(tmp_path, "tt/hinv_x2/leakage_1", 0.25)
    record(tmp_path, "ss/hinv_x2/grid_0_0", 4.0)
    record(tmp_path, "tt/odrv_dmin/leakage_10", 0.5)
    record(tmp_path, "tt/odrv_dmin/leakage_10/sweep", 1.0)
    (tmp_path / "spice").mkdir()
    return tmp_path


@pytest.mark.parametrize("name, kind", [("grid_0_0", "grid"), ("setup_rise_2_1", "setup_rise"),
                                        ("leakage_101", "leakage"), ("data_capacitance", "data_capacitance"),
                                        ("pulse_high_0", "pulse_high")])
def test_kind_is_the_folder_name_less_its_indices(name, kind):
    assert run_kind(name) == kind


def test_records_add_up_by_cell_corner_and_kind(work):
    records = cpu_records(work)
    assert records[("hinv_x2", "tt", "grid")] == (2, 4.0)
    assert records[("hinv_x2", "ss", "grid")] == (1, 4.0)
    assert records[("hinv_x2", "tt", "leakage")] == (1, 0.25)


def test_sub_runs_count_with_their_run(work):
    assert cpu_records(work)[("odrv_dmin", "tt", "leakage")] == (2, 1.5)


def test_folders_limit_the_records(work):
    records = cpu_records(work, {work / "tt/hinv_x2/grid_4_4"})
    assert records == {("hinv_x2", "tt", "grid"): (1, 2.5)}


def test_table_totals_every_cell(work):
    lines = cpu_lines(cpu_records(work))
    assert [line.split()[:4] for line in lines if " all " in line] == [
        ["hinv_x2", "all", "all", "8.2"], ["odrv_dmin", "all", "all", "1.5"]]
    assert lines[-1].split()[:2] == ["total", "9.8"]


def test_garbled_record_raises(work):
    (work / "tt/hinv_x2/grid_0_0/cpu_seconds").write_text("1.5 s\n")
    with pytest.raises(ScarpadError, match="is not a number of seconds"):
        cpu_records(work)


def test_run_folder_without_a_record_raises(work):
    (work / "ss/hinv_x2/grid_0_1").mkdir()
    with pytest.raises(ScarpadError, match="grid_0_1 holds no cpu_seconds record"):
        cpu_records(work)

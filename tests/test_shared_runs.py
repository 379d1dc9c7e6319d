# ----------------------------------------------------------------------------
# test_shared_runs.py    one disable run at a slew serves every load
# ----------------------------------------------------------------------------

import inspect

from scarpad.characterise import library
from scarpad.characterise import three_state as tri


def test_disable_run_serves_every_load_of_its_slew():
    key = ("odrv_x", "tt", "disable", 2)
    assert library.served_keys(key) == [key + (column,) for column in range(len(library.DRIVER_LOADS))]


def test_other_runs_serve_their_own_entry():
    for key in [("odrv_x", "tt", "enable", 2, 1), ("hinv_x2", "tt", "leakage", 1),
                ("odrv_x", "tt", "pad_charge"), ("hdff_x1", "ss", "setup", "rise", 0, 2)]:
        assert library.served_keys(key) == [key]


def test_disable_run_takes_no_load():
    # a disable deck with a load in it could not serve the other loads
    assert "load_pf" not in inspect.signature(tri.disable_point).parameters


def test_driver_tasks_run_one_disable_at_each_slew(tmp_path):
    netlist = tmp_path / "odrv_x.spice"
    netlist.write_text(".subckt odrv_x A OE PAD VDD VSS\n.ends\n")
    (tmp_path / "dc").mkdir()
    (tmp_path / "dc" / "odrv_x.spice").write_text(netlist.read_text())
    cell = tri.ThreeStateDriver("odrv_x", "A", "OE", "PAD", pull_up_gate="pg", pull_down_gate="ng")
    corner = library.load_corners()[0]
    tasks = library.driver_tasks(cell, corner, netlist, tmp_path / "dc" / "odrv_x.spice", tmp_path / "work",
                                 tmp_path / "spice")
    disables = [key for key, _, _ in tasks if key[2] == "disable"]
    assert disables == [("odrv_x", corner.name, "disable", row) for row in range(len(library.DRIVER_SLEWS))]

# ----------------------------------------------------------------------------
# test_three_state.py    output-driver arcs, tables and assembly
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from scarpad import ScarpadError
from scarpad.characterise import library
from scarpad.characterise import three_state as tri
from scarpad.characterise.corners import load_corners
from scarpad.characterise.measure import Waveforms

CELL = tri.ThreeStateDriver("odrv_x", "A", "OE", "PAD", pull_up_gate="pg", pull_down_gate="ng")
COLUMNS = ["in", "out", "vdd_current", "in_current", "pull_up", "pull_down"]


# disable delay from waveforms

DISABLE_COLUMNS = ["in", "pull_down", "pull_up", "in_current", "drain_0", "drain_1"]


def disable_wave(tmp_path, enable_at, gate_at, off_at, floor=0.0):
    """OE falls through 50 % of 3.3 V at enable_at, the PMOS gate rises
    through 50 % at gate_at and both drain currents fall through 10 % of
    their first value at off_at (ns), down to floor times that value."""
    time = np.linspace(0, 4e-9, 4001)
    oe = np.interp(time, [0, enable_at * 1e-9 - 5e-11, enable_at * 1e-9 + 5e-11, 4e-9], [3.3, 3.3, 0, 0])
    gate = np.interp(time, [0, gate_at * 1e-9 - 5e-11, gate_at * 1e-9 + 5e-11, 4e-9], [0, 0, 3.3, 3.3])
    share = np.clip(0.1 - (time - off_at * 1e-9) / 1e-10 * 0.9, floor, 1.0)
    zeros = np.zeros_like(time)
    data = np.column_stack([time, oe, 3.3 - gate, gate, zeros, 3e-3 * share, -2e-3 * share])
    path = tmp_path / "wave.txt"
    np.savetxt(path, data)
    return Waveforms(path, DISABLE_COLUMNS)


@pytest.mark.parametrize("current", ["drain_0", "drain_1"])
@pytest.mark.parametrize("enable_at, gate_at, off_at", [(1.0, 1.3, 1.5), (1.0, 2.1, 1.2)])
def test_disable_delay_is_enable_to_drain_current(tmp_path, enable_at, gate_at, off_at, current):
    wave = disable_wave(tmp_path, enable_at, gate_at, off_at)
    disable = tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", current, 1, "case")
    assert disable["delay"] == pytest.approx((off_at - enable_at) * 1e-9, abs=1e-12)
    # 20 to 80 % of a 0.1 ns straight gate edge, over the derate of 0.6
    assert disable["slew"] == pytest.approx(0.06e-9 / 0.6, rel=1e-3)


def test_disable_delay_without_the_gate_edge_raises(tmp_path):
    wave = disable_wave(tmp_path, 1.0, 1.3, 1.5)
    with pytest.raises(ScarpadError, match="case: does not fall"):
        tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", "drain_0", -1, "case")


def test_disable_delay_with_the_gate_edge_outside_the_window_raises(tmp_path):
    wave = disable_wave(tmp_path, 1.0, 3.8, 1.5)
    with pytest.raises(ScarpadError, match="case: does not rise"):
        tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", "drain_0", 1, "case")


def test_disable_current_that_stays_above_ten_percent_raises(tmp_path):
    wave = disable_wave(tmp_path, 1.0, 1.3, 1.5, floor=0.11)
    with pytest.raises(ScarpadError, match="case: does not fall through 0.1 "):
        tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", "drain_0", 1, "case")


def test_disable_current_that_falls_before_oe_raises(tmp_path):
    wave = disable_wave(tmp_path, 2.0, 2.3, 1.5)
    with pytest.raises(ScarpadError, match="case: does not fall through 0.1 "):
        tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", "drain_0", 1, "case")


def test_disable_without_drain_current_raises(tmp_path):
    wave = disable_wave(tmp_path, 1.0, 1.3, 1.5)
    wave.columns["drain_0"] = np.zeros_like(wave.time)
    with pytest.raises(ScarpadError, match="case: no drain current before the edge"):
        tri.disable_edge(wave, 3.3, 0.5e-9, 3.5e-9, "pull_up", "drain_0", 1, "case")


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(ScarpadError, match="cannot read"):
        Waveforms(path, COLUMNS)


# run plan

def test_each_enable_starts_after_the_last_edge_settled():
    times = tri.enable_times(0.64, 30.0)
    order = ["rise", "first_off", "data_fall", "fall", "stop"]
    assert [times[name] for name in order] == sorted(times[name] for name in order)
    assert times["first_off"] - times["rise"] >= times["ramp"] + tri.settle_ns(30.0)
    assert times["stop"] - times["fall"] >= times["ramp"] + tri.settle_ns(30.0)


@pytest.mark.parametrize("load_pf, step_ps", [(2.0, 10.0), (2.6, 10.4), (14.0, 56.0), (25.0, 100.0), (30.0, 100.0)])
def test_time_step_limits(load_pf, step_ps):
    assert tri.time_step_ps(load_pf) == pytest.approx(step_ps)


def test_unknown_port_raises():
    with pytest.raises(ScarpadError, match="odrv_x: no node for port EN"):
        tri.port_line(CELL, ["A", "EN", "PAD", "VDD", "VSS"])


def test_port_order_follows_the_netlist():
    assert tri.port_line(CELL, ["PAD", "OE", "A", "VSS", "VDD"]) == "XDUT pad oe a vss vdd odrv_x"


def test_a_second_copy_shares_only_oe_and_the_supplies():
    assert tri.port_line(CELL, ["A", "OE", "PAD", "VDD", "VSS"], "1") == "XDUT1 a1 oe pad1 vdd vss odrv_x"


# Liberty cell from results

def edge(delay, energy, charge=1e-13):
    return {"delay": delay, "slew": 2 * delay, "energy": energy, "charge": charge, "window": 10e-9}


def driver_results(corner, disable_low, disable_high):
    key = (CELL.name, corner.name)
    results = {}
    for row in range(len(library.DRIVER_SLEWS)):
        for column in range(len(library.DRIVER_LOADS)):
            results[key + ("data", row, column)] = {"rise": edge(1e-9, 50e-12), "fall": edge(2e-9, 5e-12)}
            results[key + ("enable", row, column)] = {
                "rise": edge(3e-9, 60e-12), "fall": edge(4e-9, 6e-12)}
            results[key + ("disable", row, column)] = {0: {"delay": disable_low, "slew": 0.1e-9},
                                                       1: {"delay": disable_high, "slew": 0.3e-9}, "charge": 2e-13}
    results[key + ("pad_charge",)] = {"rise": 0.5e-12, "fall": 0.4e-12}
    for data in (0, 1):
        for enable in (0, 1):
            results[key + ("leakage", data, enable)] = 0.0
    return results


def timing(cell, kind):
    return next(arc for arc in cell.pins[2].timings if arc.kind == kind)


@pytest.mark.parametrize("low, high", [(0.2e-9, 0.9e-9), (0.9e-9, 0.2e-9)])
def test_disable_from_low_is_the_rise_table(low, high):
    corner = load_corners()[0]
    cell = library.driver_cell(CELL, corner, driver_results(corner, low, high), 100.0)
    disable = timing(cell, "three_state_disable")
    assert disable.sense == "negative_unate"
    assert disable.tables["cell_rise"].values[0][0] == pytest.approx(low * 1e9)
    assert disable.tables["cell_fall"].values[0][0] == pytest.approx(high * 1e9)
    assert disable.tables["rise_transition"].values[0][0] == pytest.approx(0.1)
    assert disable.tables["fall_transition"].values[0][0] == pytest.approx(0.3)


def test_load_energy_comes_off_only_where_the_supply_charges_pad():
    corner = load_corners()[0]
    cell = library.driver_cell(CELL, corner, driver_results(corner, 0.2e-9, 0.9e-9), 100.0)
    data, enable = cell.pins[2].powers
    for column, load_pf in enumerate(library.DRIVER_LOADS):
        stored = load_pf * corner.vdd ** 2
        assert data.tables["rise_power"].values[0][column] == pytest.approx(50.0 - stored)
        assert data.tables["fall_power"].values[0][column] == pytest.approx(5.0)
        assert enable.tables["rise_power"].values[0][column] == pytest.approx(60.0 - stored)
        assert enable.tables["fall_power"].values[0][column] == pytest.approx(6.0)


def test_enable_arc_and_pad_pin():
    corner = load_corners()[0]
    cell = library.driver_cell(CELL, corner, driver_results(corner, 0.2e-9, 0.9e-9), 100.0)
    enable = timing(cell, "three_state_enable")
    assert enable.sense == "positive_unate" and enable.related_pin == "OE"
    assert enable.tables["cell_rise"].values[0][0] == pytest.approx(3.0)
    assert enable.tables["cell_fall"].values[0][0] == pytest.approx(4.0)
    pad = cell.pins[2].attributes
    assert pad["three_state"] == "!OE" and pad["function"] == "A"
    assert pad["rise_capacitance"] == pytest.approx(0.5 / corner.vdd)
    assert pad["fall_capacitance"] == pytest.approx(0.4 / corner.vdd)


# assembly of the library files

def write_fragments(out, skip=None):
    for corner in load_corners():
        for name in library.CELLS:
            if (corner.name, name) == skip:
                continue
            path = library.fragment_path(out, corner, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"  cell ({name}) {{\n  }}\n")


def test_assembly_keeps_the_recipe_order(tmp_path):
    write_fragments(tmp_path)
    written = library.assemble(tmp_path)
    assert len(written) == len(load_corners())
    text = written[0].read_text()
    places = [text.index(f"cell ({name})") for name in library.CELLS]
    assert places == sorted(places)
    assert text.rstrip().endswith("}")


def test_assembly_with_a_cell_missing_raises(tmp_path):
    write_fragments(tmp_path, skip=("ss", "odrv_d1u"))
    with pytest.raises(ScarpadError, match="odrv_d1u not characterised"):
        library.assemble(tmp_path)


# floating level of PAD with OE low

@pytest.mark.parametrize("sign", [1, -1])
def test_floating_level_where_the_pad_current_crosses_zero(sign):
    voltage = [0.0, 1.0, 2.0, 3.0]
    pad_current = [sign * 3e-12, sign * 1e-12, sign * -1e-12, sign * -3e-12]
    supply = [1e-12, 2e-12, 4e-12, 8e-12]
    level, current = tri.floating_level(voltage, pad_current, supply)
    assert level == pytest.approx(1.5)
    assert current == pytest.approx(3e-12)


def test_floating_level_takes_the_first_crossing():
    level, _ = tri.floating_level([0.0, 1.0, 2.0, 3.0], [1.0, -1.0, 1.0, -1.0], [0.0, 0.0, 0.0, 0.0])
    assert level == pytest.approx(0.5)


def test_floating_level_without_a_crossing_raises():
    with pytest.raises(ScarpadError, match="keeps one sign"):
        tri.floating_level([0.0, 1.0, 2.0], [1e-12, 2e-12, 3e-12], [0.0, 0.0, 0.0])


@pytest.mark.parametrize("voltage, pad_current", [
    ([0.0, 2.0, 1.0], [1.0, -1.0, -2.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), -2.0]),
])
def test_floating_level_of_a_garbled_sweep_raises(voltage, pad_current):
    with pytest.raises(ScarpadError, match="does not rise steadily"):
        tri.floating_level(voltage, pad_current, [0.0, 0.0, 0.0])


# leakage netlist

def write_subcircuit(path, ports):
    path.write_text(f".subckt odrv_x {ports}\n.ends\n")
    return path


def test_leakage_runs_use_the_capacitance_only_netlist(tmp_path):
    corner = load_corners()[0]
    netlist = write_subcircuit(tmp_path / "rc.spice", "A OE PAD VDD VSS")
    dc = write_subcircuit(tmp_path / "dc.spice", "A OE PAD VDD VSS")
    tasks = library.driver_tasks(CELL, corner, netlist, dc, tmp_path / "work", tmp_path)
    leakage = [arguments for key, _, arguments in tasks if key[2] == "leakage"]
    assert len(leakage) == 4 and all(arguments[2] == str(dc.resolve()) for arguments in leakage)
    others = [arguments for key, _, arguments in tasks if key[2] != "leakage"]
    assert all(arguments[2] == str(netlist.resolve()) for arguments in others)


def test_leakage_netlist_with_other_ports_raises(tmp_path):
    corner = load_corners()[0]
    netlist = write_subcircuit(tmp_path / "rc.spice", "A OE PAD VDD VSS")
    dc = write_subcircuit(tmp_path / "dc.spice", "OE A PAD VDD VSS")
    with pytest.raises(ScarpadError, match="has other ports"):
        library.driver_tasks(CELL, corner, netlist, dc, tmp_path / "work", tmp_path)


def test_missing_leakage_netlist_raises(tmp_path):
    corner = load_corners()[0]
    netlist = write_subcircuit(tmp_path / "rc.spice", "A OE PAD VDD VSS")
    with pytest.raises(ScarpadError, match="not found"):
        library.driver_tasks(CELL, corner, netlist, tmp_path / "dc.spice", tmp_path / "work", tmp_path)

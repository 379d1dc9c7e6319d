# ----------------------------------------------------------------------------
# test_hand_models.py    extracted figures against hand calculations
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.blocks.odrv import VARIANTS, draw_odrv
from scarpad.blocks.rclamp import DEFAULTS as RCLAMP
from scarpad.blocks.rclamp import draw_rclamp
from scarpad.netlist import RCLAMP_LENGTH_UM, pmos_width_um
from scarpad.rules import load_rules
from scarpad.studies.bench_log import bench_figure, bench_seconds, current_agrees
from scarpad.studies.disable_current import (EDGES, POINTS, WAVE_FILE, DisableTable, bench_delays, disable_agrees,
                                             disable_delay, disable_tables, grid_points, read_vectors)
from scarpad.studies.drain_resistance import (agrees, bus_squares, drain_resistance, hand_drain_resistance,
                                              hand_pin_resistance, pin_resistance, supply_resistance_met)
from scarpad.studies.noise_hand import body_runs, clamp_models, junction_current
from scarpad.studies.series_resistance import hand_ohms, read_ohms, series_of, simulated_ohms
from scarpad.studies.trigger_tau import agrees as tau_agrees
from scarpad.studies.trigger_tau import hand_time_constant, simulated_time_constant, trigger_of

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"


# ----------------------------------------------------------------------------
# drain resistance, odrv_dmin
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand():
    rules = load_rules()
    fingers, width, drain_space = VARIANTS["odrv_dmin"]
    return hand_drain_resistance(draw_odrv(rules, "odrv_dmin", fingers, width, drain_space), rules)


def test_hand_counts_one_strip_per_two_fingers(hand):
    fingers = VARIANTS["odrv_dmin"][0]
    assert hand["NMOS"].strips == fingers // 2
    assert hand["PMOS"].strips == fingers


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("figure", ["parallel", "worst"])
def test_drain_resistance_against_hand(hand, kind, figure):
    # fails with a one-line message when signoff extract has not been run
    stage = drain_resistance(EXTRACTED / "odrv_dmin.spice").stages[kind]
    extracted = stage.parallel if figure == "parallel" else stage.worst[1]
    estimate = hand[kind].parallel if figure == "parallel" else hand[kind].worst_strip
    print(f"\nodrv_dmin {kind} {figure}: extracted {extracted:.3f} ohm, hand {estimate:.3f} ohm, "
          f"ratio {extracted / estimate:.3f}")
    assert agrees(estimate, extracted)
    assert not agrees(estimate, 2 * extracted)
    assert not agrees(estimate, extracted / 2)


def test_stack_over_the_link_lowers_only_the_pmos_path():
    rules = load_rules()
    fingers, width, drain_space = VARIANTS["odrv_dmin"]
    raised = hand_drain_resistance(draw_odrv(rules, "odrv_dmin", fingers, width, drain_space), rules)
    flat = draw_odrv(rules, "odrv_dmin", fingers, width, drain_space)
    flat.pins["PAD"].other_layers.clear()
    metal3_only = hand_drain_resistance(flat, rules)
    assert raised["NMOS"].parallel == metal3_only["NMOS"].parallel
    assert raised["PMOS"].link_ohms < 0.6 * metal3_only["PMOS"].link_ohms


@pytest.mark.parametrize("layer", ["Metal5.drawing", "TopVia1.drawing"])
def test_stack_without_a_layer_is_refused(layer):
    rules = load_rules()
    cell = draw_odrv(rules, "odrv_dmin", *VARIANTS["odrv_dmin"])
    del cell.shapes[layer]
    with pytest.raises(ScarpadError, match="link"):
        hand_drain_resistance(cell, rules)


@pytest.mark.parametrize("extracted, passes", [
    (1.0, True), (1.414, True), (1.415, False), (0.708, True), (0.707, False),
])
def test_band_edges(extracted, passes):
    assert agrees(1.0, extracted) is passes


def test_band_needs_a_positive_hand_value():
    with pytest.raises(ScarpadError, match="not positive"):
        agrees(0.0, 1.0)


@pytest.mark.parametrize("positions, feed, squares", [
    ([0.0, 6.0], 3.0, (27 + 27) / (3 * 36) / 2),      # fed in the middle: L / 12
    ([0.0, 6.0], 0.0, 6.0 / 3 / 2),                   # fed at one end: L / 3
    ([2.0, 6.0], 0.0, (2.0 + 4.0 / 3) / 2),           # fed short of the strips
    ([0.0, 6.0], 1.0, (1 + 125) / (3 * 36) / 2),
    ([0.0, 6.0], 5.0, (1 + 125) / (3 * 36) / 2),
])
def test_bus_squares(positions, feed, squares):
    assert bus_squares(positions, feed, 2.0) == pytest.approx(squares)


# ----------------------------------------------------------------------------
# supply resistance, rclamp
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rclamp_cell():
    rules = load_rules()
    return rules, draw_rclamp(rules, "rclamp", **RCLAMP)


@pytest.fixture(scope="module")
def supply_hand(rclamp_cell):
    rules, cell = rclamp_cell
    return {pin: hand_pin_resistance(cell, rules, pin) for pin in ("VDD", "VSS")}


def test_hand_counts_the_clamp_strips(supply_hand):
    # 50 fingers share 25 drain strips and 26 source strips
    assert supply_hand["VDD"].strips == RCLAMP["fingers"] // 2
    assert supply_hand["VSS"].strips == RCLAMP["fingers"] // 2 + 1


@pytest.mark.parametrize("pin", ["VDD", "VSS"])
def test_rclamp_supply_resistance_against_hand(supply_hand, pin):
    # fails with a one-line message when signoff extract has not been run
    extracted = pin_resistance(EXTRACTED / "rclamp.spice", pin, RCLAMP["width"], RCLAMP_LENGTH_UM).tied
    estimate = supply_hand[pin].ohms
    print(f"\nrclamp {pin}: extracted {extracted:.4f} ohm, hand {estimate:.4f} ohm, ratio {extracted / estimate:.3f}")
    assert agrees(estimate, extracted)
    assert not agrees(estimate, 2 * extracted)
    assert not agrees(estimate, extracted / 2)
    assert supply_resistance_met(extracted)


@pytest.mark.parametrize("ohms, met", [(0.0, True), (0.499, True), (0.5, False), (0.501, False)])
def test_supply_resistance_limit(ohms, met):
    assert supply_resistance_met(ohms) is met


@pytest.mark.parametrize("ohms", [-0.1, float("nan"), float("inf")])
def test_supply_resistance_refuses_what_is_no_resistance(ohms):
    with pytest.raises(ScarpadError, match="not a resistance"):
        supply_resistance_met(ohms)


def test_supply_hand_refuses_a_missing_pin_or_metal4(rclamp_cell):
    rules, cell = rclamp_cell
    with pytest.raises(ScarpadError, match="no pin VIO"):
        hand_pin_resistance(cell, rules, "VIO")
    bare = replace(cell, shapes={**cell.shapes, "Metal4.drawing": []})
    with pytest.raises(ScarpadError, match="first shape of VDD has no Metal4 over it"):
        hand_pin_resistance(bare, rules, "VDD")
    stripless = replace(cell, shapes={**cell.shapes, "Via2.drawing": []})
    with pytest.raises(ScarpadError, match="no diffusion strip under the first shape of VSS"):
        hand_pin_resistance(stripless, rules, "VSS")


# ----------------------------------------------------------------------------
# sink and source current, odrv_dmin at tt
# ----------------------------------------------------------------------------

SIGNOFF_SPEC = ROOT / "build" / "signoff" / "scarpad" / "spec"

# drain current per um at Vgs = Vds = 3.3 V, L = 0.60 um, tt (Scarpad
# Architecture, section 2)
NMOS_MA_PER_UM = 0.459
PMOS_MA_PER_UM = 0.149


def hand_currents(variant):
    fingers, width, _ = VARIANTS[variant]
    return {"sink": fingers * width * NMOS_MA_PER_UM, "source": 2 * fingers * pmos_width_um(width) * PMOS_MA_PER_UM}


def test_hand_currents_of_odrv_dmin():
    hand = hand_currents("odrv_dmin")
    assert hand["sink"] == pytest.approx(36.72)
    assert hand["source"] == pytest.approx(36.952)


@pytest.mark.signoff_figures
@pytest.mark.parametrize("edge", ["sink", "source"])
def test_odrv_current_against_hand(edge):
    # figures of the odrv_iv bench in the last signoff run; fails when there is none
    simulated = bench_figure(SIGNOFF_SPEC, "odrv_iv", "tt", f"dmin_{edge}_ma")
    estimate = hand_currents("odrv_dmin")[edge]
    print(f"\nodrv_dmin {edge}: signoff {simulated:.2f} mA, hand {estimate:.2f} mA, "
          f"ratio {simulated / estimate:.3f}")
    assert current_agrees(estimate, simulated)
    assert not current_agrees(estimate, 2 * simulated)
    assert not current_agrees(estimate, simulated / 2)
    assert not current_agrees(estimate, -simulated)


@pytest.mark.parametrize("simulated, passes", [
    (1.0, True), (1.25, True), (1.251, False), (0.8, True), (0.799, False), (-1.0, False),
])
def test_current_band_edges(simulated, passes):
    assert current_agrees(1.0, simulated) is passes


def test_bench_figure_from_a_log(tmp_path):
    log = tmp_path / "odrv_iv" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: odrv_iv\ndmin_sink_ma = 36.2224\ndmin_source_ma = 31.7379\n")
    assert bench_figure(tmp_path, "odrv_iv", "tt", "dmin_source_ma") == pytest.approx(31.7379)


def test_bench_figure_without_the_run_raises(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        bench_figure(tmp_path, "odrv_iv", "tt", "dmin_sink_ma")


@pytest.mark.parametrize("text, message", [
    ("dmin_source_ma = 31.7\n", "printed no dmin_sink_ma"),
    ("dmin_sink_ma = nan-ish\n", "is not a number"),
])
def test_bench_figure_missing_or_garbled_raises(tmp_path, text, message):
    log = tmp_path / "odrv_iv" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    with pytest.raises(ScarpadError, match=message):
        bench_figure(tmp_path, "odrv_iv", "tt", "dmin_sink_ma")


# ----------------------------------------------------------------------------
# bench run times
# ----------------------------------------------------------------------------

def write_run_log(folder, text):
    log = folder / "rclamp_edge" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_bench_seconds_from_the_log(tmp_path):
    write_run_log(tmp_path, "Total analysis time (seconds) = 8.29\n\nTotal elapsed time (seconds) = 8.706 \n")
    assert bench_seconds(tmp_path, "rclamp_edge", "tt") == pytest.approx(8.706)


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 8.29\n", "0 elapsed-time lines"),
    ("Total elapsed time (seconds) = 1.0\nTotal elapsed time (seconds) = 2.0\n", "2 elapsed-time lines"),
    ("Total elapsed time (seconds) = soon\n", "is not a number"),
])
def test_bench_seconds_of_a_garbled_log_raises(tmp_path, text, message):
    write_run_log(tmp_path, text)
    with pytest.raises(ScarpadError, match=message):
        bench_seconds(tmp_path, "rclamp_edge", "tt")


def test_bench_seconds_without_the_run_raises(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        bench_seconds(tmp_path, "rclamp_edge", "tt")


# ----------------------------------------------------------------------------
# rclamp trigger time constant
# ----------------------------------------------------------------------------

TRIGGER_CASES = ROOT / "tests" / "cases" / "trigger_tau"


@pytest.fixture(scope="module")
def rclamp_trigger():
    # fails with a one-line message when signoff extract has not been run
    return trigger_of(EXTRACTED / "rclamp.spice")


@pytest.fixture(scope="module")
def rclamp_simulated(rclamp_trigger, tmp_path_factory):
    return simulated_time_constant(rclamp_trigger, tmp_path_factory.mktemp("trigger_tau"))


def test_rclamp_trigger_is_one_rppd_and_four_mim_units(rclamp_trigger):
    assert (rclamp_trigger.supply_net, rclamp_trigger.ground_net) == ("VDD", "VSS")
    assert len(rclamp_trigger.resistors) == 1
    assert len(rclamp_trigger.capacitors) == 4


@pytest.mark.parametrize("figure", ["ohms", "farads", "seconds"])
def test_trigger_time_constant_against_ngspice(rclamp_trigger, rclamp_simulated, figure):
    hand = getattr(hand_time_constant(rclamp_trigger), figure)
    simulated = getattr(rclamp_simulated, figure)
    print(f"\nrclamp trigger {figure}: ngspice {simulated:.4g}, hand {hand:.4g}, ratio {simulated / hand:.3f}")
    assert tau_agrees(hand, simulated)
    assert not tau_agrees(hand, 2 * simulated)
    assert not tau_agrees(hand, simulated / 2)


@pytest.mark.parametrize("simulated, passes", [
    (1.0, True), (1.414, True), (1.415, False), (0.708, True), (0.707, False),
])
def test_trigger_band_edges(simulated, passes):
    assert tau_agrees(1.0, simulated) is passes


def test_trigger_band_needs_a_positive_hand_value():
    with pytest.raises(ScarpadError, match="not positive"):
        tau_agrees(0.0, 1.0)


@pytest.mark.parametrize("case", ["trigger.spice", "trigger_reversed.spice"])
def test_trigger_case_hand_values(case):
    trigger = trigger_of(TRIGGER_CASES / case)
    assert (trigger.supply_net, trigger.trigger_net, trigger.ground_net) == ("VDD", "trig", "VSS")
    assert [device.name for device in trigger.resistors] == ["X1", "X2"]
    hand = hand_time_constant(trigger)
    assert hand.ohms == pytest.approx(260 * 300)
    assert hand.farads == pytest.approx(1.5e-15 * 1500)


def test_trigger_case_against_ngspice(tmp_path):
    trigger = trigger_of(TRIGGER_CASES / "trigger.spice")
    simulated = simulated_time_constant(trigger, tmp_path)
    assert simulated.ohms == pytest.approx(260 * 300, rel=0.05)
    assert simulated.farads == pytest.approx(1.5e-15 * 1500, rel=0.05)


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "not found"),
    ("no_rppd.spice", "no rppd in clampcase"),
    ("no_cap.spice", "no cap_cmim in clampcase"),
    ("garbled_width.spice", "'wide' is not a number"),
    ("garbled_field.spice", "cannot read '25u'"),
    ("no_length.spice", "cap_cmim X3 has no l"),
    ("two_terminals.spice", "has 2 terminals, expected 3"),
    ("bent.spice", "has bends"),
    ("unknown_parameter.spice", "parameter ps is not one"),
    ("parallel.spice", "do not form one chain"),
    ("stray.spice", "X2 of clampcase do not form one chain"),
    ("chain_open.spice", "0 rppd end on mid"),
    ("split_caps.spice", "not all between one pair of nets"),
    ("chain_to_ground.spice", "ends on VSS"),
    ("no_ends.spice", "has no .ends"),
])
def test_trigger_bad_netlist_fails(case, message):
    with pytest.raises(ScarpadError, match=message):
        trigger_of(TRIGGER_CASES / case)


# ----------------------------------------------------------------------------
# igg series resistance
# ----------------------------------------------------------------------------

SERIES_CASES = ROOT / "tests" / "cases" / "series_resistance"


@pytest.fixture(scope="module")
def igg_series():
    # fails with a one-line message when signoff extract has not been run
    return series_of(EXTRACTED / "igg.spice")


def test_igg_series_is_one_rppd(igg_series):
    assert len(igg_series.resistors) == 1


def test_igg_series_resistance_against_rule_table(igg_series, tmp_path):
    hand = hand_ohms(igg_series)
    simulated = simulated_ohms(EXTRACTED / "igg.spice", tmp_path)
    print(f"\nigg series resistance: ngspice {simulated:.2f} ohm, rule table {hand:.2f} ohm, "
          f"ratio {simulated / hand:.3f}")
    assert tau_agrees(hand, simulated)
    assert not tau_agrees(hand, 2 * simulated)
    assert not tau_agrees(hand, simulated / 2)


@pytest.mark.parametrize("case", ["series.spice", "ports_reordered.spice"])
def test_series_case_hand_value(case):
    series = series_of(SERIES_CASES / case)
    assert [device.name for device in series.resistors] == ["X1", "X2"]
    assert hand_ohms(series) == pytest.approx(260 * 1.0 + 35 + 260 * 0.5 + 35)


@pytest.mark.parametrize("case", ["series.spice", "ports_reordered.spice"])
def test_series_case_against_ngspice(case, tmp_path):
    simulated = simulated_ohms(SERIES_CASES / case, tmp_path)
    assert simulated == pytest.approx(460, rel=0.02)


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "not found"),
    ("no_rppd.spice", "no rppd in clampcase"),
    ("no_core.spice", "has no port CORE"),
    ("chain_open.spice", "0 rppd end on mid"),
    ("stray.spice", "X2 of clampcase lie outside the chain"),
    ("parallel.spice", "2 rppd end on PAD"),
    ("garbled_width.spice", "'wide' is not a number"),
    ("no_ends.spice", "has no .ends"),
])
def test_series_bad_netlist_fails(case, message):
    with pytest.raises(ScarpadError, match=message):
        series_of(SERIES_CASES / case)


@pytest.mark.parametrize("text, message", [
    ("series_ohm = 203.75\n", None),
    ("", "printed no series_ohm"),
    ("series_ohm = open\n", "is not a number"),
    ("series_ohm = -203.75\n", "is not a positive resistance"),
    ("series_ohm = 0\n", "is not a positive resistance"),
])
def test_series_log_reader(text, message):
    if message is None:
        assert read_ohms(text, "case") == pytest.approx(203.75)
    else:
        with pytest.raises(ScarpadError, match=message):
            read_ohms(text, "case")


# ----------------------------------------------------------------------------
# disable delay of odrv_dmin, against the drain current
# ----------------------------------------------------------------------------

SIGNOFF_CONFIG = ROOT / "signoff" / "scarpad.toml"
DISABLE_BENCH = "odrv_disable"
DISABLE_SPEC = ROOT / "build" / "signoff" / f"scarpad.sim.{DISABLE_BENCH}" / "spec"
OTHER_EDGE = {"from_low": "from_high", "from_high": "from_low"}


def corner_liberty(corner):
    corners = tomllib.loads(SIGNOFF_CONFIG.read_text())["corner"]
    found = [entry["lib"] for entry in corners if entry["name"] == corner]
    assert len(found) == 1 and len(found[0]) == 1, f"{SIGNOFF_CONFIG}: corner {corner} needs one Liberty file"
    return ROOT / found[0][0]


@pytest.mark.signoff_figures
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("edge", EDGES)
def test_odrv_disable_against_drain_current(corner, point, edge):
    # figures of the odrv_disable bench and its post script, run by signoff sim after signoff run
    tables = disable_tables(corner_liberty(corner), "odrv_dmin")
    row, column = grid_points(tables[edge])[point]
    slew, load = tables[edge].slews[row], tables[edge].loads[column]
    bench_slew = bench_figure(DISABLE_SPEC, DISABLE_BENCH, corner, f"{point}_slew_ns")
    assert bench_slew == pytest.approx(slew, rel=1e-6), f"the bench ran {bench_slew:g} ns, the table's slew is {slew:g} ns"
    simulated = bench_figure(DISABLE_SPEC, DISABLE_BENCH, corner, f"{point}_{edge}_ns", log_name="post.log")
    liberty = tables[edge].values[row][column]
    swapped = tables[OTHER_EDGE[edge]].values[row][column]
    print(f"\nodrv_dmin disable {edge} at {corner}, {slew:g} ns, {load:g} pF: signoff {simulated:.4f} ns, "
          f"Liberty {liberty:.4f} ns, ratio {simulated / liberty:.3f}; other edge's table {swapped:.4f} ns")
    assert disable_agrees(liberty, simulated)
    assert not disable_agrees(liberty, 2 * simulated)
    assert not disable_agrees(liberty, simulated / 2)
    assert not disable_agrees(swapped, simulated)


@pytest.mark.parametrize("simulated, passes", [
    (1.0, True), (1.05, True), (1.051, False), (1 / 1.05 + 1e-6, True), (1 / 1.05 - 1e-3, False),
])
def test_disable_band_edges(simulated, passes):
    assert disable_agrees(1.0, simulated) is passes


def test_disable_band_needs_a_positive_liberty_value():
    with pytest.raises(ScarpadError, match="not positive"):
        disable_agrees(0.0, 1.0)


# reading the bench's waveforms

def disable_case(enable_at=1.0, off_at=1.3, before=3e-3, floor=0.0):
    """OE falls through 50 % of 3.3 V at enable_at; the current falls from
    `before` through 10 % of it at off_at (ns) to floor times `before`."""
    rows = []
    for step in range(401):
        time = step * 1e-11
        oe = 3.3 * min(1.0, max(0.0, 0.5 - (time - enable_at * 1e-9) / 0.2e-9))
        share = min(1.0, max(floor, 0.1 - (time - off_at * 1e-9) / 0.1e-9 * 0.9))
        rows.append((time, oe, before * share, -before * share))
    names = ["time", "v(oe_mid)", "i(vmid_from_low)", "i(vmid_from_high)"]
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n"


def case_vectors(tmp_path, text):
    path = tmp_path / WAVE_FILE
    path.write_text(text)
    return read_vectors(path)


@pytest.mark.parametrize("off_at", [1.3, 2.1])
@pytest.mark.parametrize("current", ["i(vmid_from_low)", "i(vmid_from_high)"])
def test_disable_delay_is_oe_to_ten_percent(tmp_path, off_at, current):
    vectors = case_vectors(tmp_path, disable_case(off_at=off_at))
    delay = disable_delay(vectors["time"], vectors["v(oe_mid)"], vectors[current], 3.3, "case")
    assert delay == pytest.approx((off_at - 1.0) * 1e-9, abs=1e-13)


def test_current_that_never_falls_to_ten_percent_is_refused(tmp_path):
    vectors = case_vectors(tmp_path, disable_case(floor=0.2))
    with pytest.raises(ScarpadError, match="never falls to 10%"):
        disable_delay(vectors["time"], vectors["v(oe_mid)"], vectors["i(vmid_from_low)"], 3.3, "case")


def test_current_that_falls_before_oe_is_refused(tmp_path):
    vectors = case_vectors(tmp_path, disable_case(enable_at=2.0, off_at=1.0))
    with pytest.raises(ScarpadError, match="before OE reaches 50%"):
        disable_delay(vectors["time"], vectors["v(oe_mid)"], vectors["i(vmid_from_low)"], 3.3, "case")


def test_oe_that_never_falls_is_refused(tmp_path):
    vectors = case_vectors(tmp_path, disable_case(enable_at=5.0))
    with pytest.raises(ScarpadError, match="OE does not fall"):
        disable_delay(vectors["time"], vectors["v(oe_mid)"], vectors["i(vmid_from_low)"], 3.3, "case")


def test_no_current_before_the_edge_is_refused(tmp_path):
    vectors = case_vectors(tmp_path, disable_case(before=0.0))
    with pytest.raises(ScarpadError, match="no drain current before the edge"):
        disable_delay(vectors["time"], vectors["v(oe_mid)"], vectors["i(vmid_from_low)"], 3.3, "case")


def test_missing_vector_is_refused(tmp_path):
    path = tmp_path / WAVE_FILE
    path.write_text(disable_case())
    with pytest.raises(ScarpadError, match=r"no vector v\(oe_heavy\)"):
        bench_delays(path, 3.3)


@pytest.mark.parametrize("text, message", [
    ("time v(oe_mid)\n0 3.3\n1e-9 x\n", "'x' is not a number"),
    ("time v(oe_mid)\n0 3.3\n1e-9\n", "1 values under 2 names"),
    ("time v(oe_mid)\n0 3.3\n", "2 lines"),
    ("time v(oe_mid)\n1e-9 3.3\n0 0\n", "time runs backwards"),
    ("t v(oe_mid)\n0 3.3\n1e-9 0\n", "no time column"),
    ("time v(oe_mid)\n0 3.3\n1e-9 nan\n", "not finite"),
])
def test_garbled_waveform_is_refused(tmp_path, text, message):
    path = tmp_path / WAVE_FILE
    path.write_text(text)
    with pytest.raises(ScarpadError, match=message):
        read_vectors(path)


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(ScarpadError, match="was not written"):
        bench_delays(tmp_path / WAVE_FILE, 3.3)


# the Liberty's disable tables

def disable_liberty(tmp_path, rise, fall, variable_1="input_net_transition", arcs=1):
    arc = f'''
      timing () {{
        related_pin : "OE";
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {{ index_1 ("0.1, 0.64"); index_2 ("14, 30"); values ("1, {rise}", "3, 4"); }}
        cell_fall (delay_2x2) {{ index_1 ("0.1, 0.64"); index_2 ("14, 30"); values ("5, {fall}", "7, 8"); }}
      }}'''
    text = f'''library (case) {{
  lu_table_template (delay_2x2) {{
    variable_1 : {variable_1};
    variable_2 : total_output_net_capacitance;
  }}
  cell (odrv_case) {{
    pin (PAD) {{
      direction : output;{arc * arcs}
    }}
  }}
}}
'''
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("rise, fall", [(0.3, 0.5), (0.5, 0.3)])
def test_disable_tables_read_each_edge_from_its_own_table(tmp_path, rise, fall):
    tables = disable_tables(disable_liberty(tmp_path, rise, fall), "odrv_case")
    assert tables["from_low"].values[0][1] == pytest.approx(rise)
    assert tables["from_high"].values[0][1] == pytest.approx(fall)
    assert tables["from_high"].values[1][0] == pytest.approx(7)
    assert (tables["from_low"].slews, tables["from_low"].loads) == ([0.1, 0.64], [14, 30])


def test_grid_points_are_the_middle_and_the_fastest_slew_into_the_largest_load():
    table = DisableTable([0.1, 0.64, 2.5], [2, 6, 14, 30], [[0] * 4] * 3)
    assert grid_points(table) == {"mid": (1, 2), "heavy": (0, 3)}


@pytest.mark.parametrize("arguments, message", [
    ({"variable_1": "input_transition_time"}, "not indexed by input slew and load"),
    ({"arcs": 0}, "0 three_state_disable arcs"),
    ({"arcs": 2}, "2 three_state_disable arcs"),
])
def test_disable_tables_of_an_unexpected_library_are_refused(tmp_path, arguments, message):
    with pytest.raises(ScarpadError, match=message):
        disable_tables(disable_liberty(tmp_path, 0.3, 0.5, **arguments), "odrv_case")


def test_disable_tables_of_a_missing_cell_or_file_are_refused(tmp_path):
    with pytest.raises(ScarpadError, match="no such cell"):
        disable_tables(disable_liberty(tmp_path, 0.3, 0.5), "odrv_none")
    with pytest.raises(ScarpadError, match="not found"):
        disable_tables(tmp_path / "none.lib", "odrv_case")


def test_disable_tables_without_a_fall_table_are_refused(tmp_path):
    path = disable_liberty(tmp_path, 0.3, 0.5)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "cell_fall" not in line))
    with pytest.raises(ScarpadError, match="no cell_fall"):
        disable_tables(path, "odrv_case")


# ----------------------------------------------------------------------------
# pad clamp junction path, odrv_dmin
# ----------------------------------------------------------------------------

# One height where the junctions sit on their exponential, where a factor of
# 2 in saturation current is a factor of 2 in current, and one where the
# card's bulk resistances carry the current.
JUNCTION_HEIGHTS_V = (0.8, 3.0)
SOURCE_OHM = 50.0


@pytest.fixture(scope="module", params=[corner.name for corner in load_corners()])
def pad_clamp(request, tmp_path_factory):
    corner = next(corner for corner in load_corners() if corner.name == request.param)
    folder = tmp_path_factory.mktemp(f"pad_clamp_{corner.name}")
    # fails with a one-line message when signoff extract has not been run
    clamps = clamp_models(EXTRACTED / "odrv_dmin.spice", corner, folder, SOURCE_OHM)
    runs = {height: body_runs(EXTRACTED / "odrv_dmin.spice", corner, folder / f"{height:g}", height, SOURCE_OHM)
            for height in JUNCTION_HEIGHTS_V}
    return corner, clamps, runs


@pytest.mark.parametrize("height", JUNCTION_HEIGHTS_V)
@pytest.mark.parametrize("polarity", ["over", "under"])
def test_junction_path_against_body_current(pad_clamp, polarity, height):
    # the output device of the polarity alone, its body on a node of its own
    corner, clamps, runs = pad_clamp
    run = runs[height][polarity]
    hand = junction_current(clamps[polarity], run.drain_v)
    print(f"\nodrv_dmin {polarity} {height:g} V at {corner.name}: PAD {run.drain_v:.4f} V beyond the rail, "
          f"body {1000 * run.body_a:.5g} mA, hand {1000 * hand:.5g} mA, ratio {run.body_a / hand:.4f}")
    assert current_agrees(hand, run.body_a)
    assert not current_agrees(hand, 2 * run.body_a)
    assert not current_agrees(hand, run.body_a / 2)

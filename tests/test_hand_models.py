# ----------------------------------------------------------------------------
# test_hand_models.py    extracted figures against hand calculations
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.blocks.odrv import VARIANTS, draw_odrv
from scarpad.netlist import pmos_width_um
from scarpad.rules import load_rules
from scarpad.studies.bench_log import bench_figure, bench_seconds, current_agrees
from scarpad.studies.drain_resistance import agrees, bus_squares, drain_resistance, hand_drain_resistance
from scarpad.studies.noise_hand import body_runs, clamp_models, junction_current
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

# ----------------------------------------------------------------------------
# test_noise_hand.py    two-path hand model of the tristated PAD
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from scarpad import ScarpadError
from scarpad.characterise.corners import load_corners
from scarpad.studies.drain_resistance import read_network
from scarpad.studies.noise_hand import (POLARITIES, BenchPoint, Card, Channel, Clamp, Junction, RailSide, clamp_models,
                                        compare, misses, pad_junction, rail_side, read_bench_log, square_law,
                                        thermal_voltage, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise_hand"
POST = ROOT / "benches" / "odrv_noise_post.py"

THERMAL = thermal_voltage(298.15)
SOURCE_OHM = 50.0
DRAIN_OHM = 0.5


def junction(saturation_a=1e-15, knee_v=5.0, series_ohm=0.0):
    return Junction(saturation_a, knee_v, THERMAL, series_ohm)


def clamp(polarity="under", junctions=(), channel=Channel(0.7, 0.0), rail_side=RailSide(), rail_v=None):
    rail = (3.3 if polarity == "over" else 0.0) if rail_v is None else rail_v
    return Clamp(POLARITIES[polarity], rail, tuple(junctions), channel, DRAIN_OHM, SOURCE_OHM, rail_side)


def case_card(name="card.lib"):
    return Card((CASES / name).read_text(), {"case_scale": 2.0}, name)


# ----------------------------------------------------------------------------
# the two paths
# ----------------------------------------------------------------------------

def test_junction_below_its_knee_is_the_ideal_diode():
    assert junction().diode_a(0.6) == pytest.approx(1e-15 * math.expm1(0.6 / THERMAL))


def test_junction_beyond_its_knee_goes_on_as_its_tangent():
    device = junction(knee_v=0.7)
    slope = 1e-15 * math.exp(0.7 / THERMAL) / THERMAL
    assert device.diode_a(0.8) == pytest.approx(device.diode_a(0.7) + 0.1 * slope, rel=1e-9)
    assert device.diode_a(0.7 - 1e-9) == pytest.approx(device.diode_a(0.7), rel=1e-6)


def test_junction_behind_a_resistance_shares_the_voltage():
    device = junction(series_ohm=100.0)
    current = float(device.current_a(1.2))
    assert current * 100.0 + THERMAL * math.log(current / 1e-15 + 1) == pytest.approx(1.2, abs=1e-6)


def test_channel_square_law_and_its_far_side_resistance():
    channel = Channel(0.7, 0.02)
    assert float(channel.current_a(1.2)) == pytest.approx(0.5 * 0.02 * 0.25)
    assert float(channel.current_a(0.6)) == 0.0
    current = float(channel.current_a(1.2, series_ohm=10.0))
    assert current == pytest.approx(0.5 * 0.02 * (1.2 - 10.0 * current - 0.7) ** 2, rel=1e-9)


# ----------------------------------------------------------------------------
# the clamp, on known parameters
# ----------------------------------------------------------------------------

def test_channel_alone_solves_the_quadratic():
    model = clamp(channel=Channel(0.7, 0.02))
    point = model.solve(3.0)

    # 3 = 0.7 + u + (gain / 2) u^2 (Rd + Rs), u the overdrive
    series = DRAIN_OHM + SOURCE_OHM
    overdrive = (-1 + math.sqrt(1 + 2 * 0.02 * series * 2.3)) / (0.02 * series)
    current = 0.5 * 0.02 * overdrive ** 2
    assert point.current_a == pytest.approx(-current, rel=1e-4)
    assert point.level_v == pytest.approx(-(0.7 + overdrive + current * DRAIN_OHM), abs=1e-4)
    assert point.junction_a == 0.0
    assert point.junction_share == 0.0


def test_junction_alone():
    device = junction(saturation_a=1e-16)
    point = clamp(junctions=[(device, 4)]).solve(2.0)
    drain_v = -point.level_v - abs(point.current_a) * DRAIN_OHM
    assert abs(point.current_a) == pytest.approx(4 * float(device.diode_a(drain_v)), rel=1e-3)
    assert abs(point.current_a) * SOURCE_OHM == pytest.approx(2.0 + point.level_v, abs=1e-5)
    assert point.channel_a == 0.0
    assert point.junction_share == 1.0


def test_height_at_which_neither_conducts():
    point = clamp(junctions=[(junction(), 1)], channel=Channel(0.7, 0.02)).solve(0.2)
    assert point.level_v == pytest.approx(-0.2, abs=1e-6)
    assert abs(point.current_a) < 1e-9
    assert point.channel_a == 0.0


@pytest.mark.parametrize("saturation_a, gain, junction_larger", [
    (1e-12, 1e-4, True),
    (1e-25, 5e-2, False),
])
def test_unequal_path_currents_in_both_orders(saturation_a, gain, junction_larger):
    point = clamp(junctions=[(junction(saturation_a), 1)], channel=Channel(0.5, gain)).solve(2.0)
    assert (point.junction_a > point.channel_a) is junction_larger
    assert (point.junction_share > 0.5) is junction_larger
    assert point.junction_a + point.channel_a == pytest.approx(abs(point.current_a))


def test_overshoot_clamps_above_the_supply_with_current_into_pad():
    over = clamp("over", channel=Channel(0.7, 0.02)).solve(2.0)
    under = clamp("under", channel=Channel(0.7, 0.02)).solve(2.0)
    assert over.level_v - 3.3 == pytest.approx(-under.level_v)
    assert over.current_a == pytest.approx(-under.current_a) and over.current_a > 0


def test_rail_side_wiring_lifts_the_level():
    bare = clamp(channel=Channel(0.7, 0.02)).solve(3.0)
    wired = clamp(channel=Channel(0.7, 0.02), rail_side=RailSide(shared_ohm=5.0)).solve(3.0)
    assert wired.level_v < bare.level_v
    drain_v = -wired.level_v - abs(wired.current_a) * DRAIN_OHM
    overdrive = drain_v - abs(wired.current_a) * 5.0 - 0.7
    assert abs(wired.current_a) == pytest.approx(0.5 * 0.02 * overdrive ** 2, rel=2e-3)


@pytest.mark.parametrize("height", [0.0, -1.0])
def test_height_must_be_positive(height):
    with pytest.raises(ScarpadError, match="not positive"):
        clamp(channel=Channel(0.7, 0.02)).solve(height)


def test_height_beyond_the_grid_is_refused():
    with pytest.raises(ScarpadError, match="beyond the model's grid"):
        clamp(channel=Channel(0.7, 1e-9)).solve(100.0)


# ----------------------------------------------------------------------------
# square law from one DC point
# ----------------------------------------------------------------------------

def test_square_law_through_a_point_and_its_slope():
    gain, threshold = 0.02, 0.6
    first = 0.5 * gain * (1.5 - threshold) ** 2
    second = 0.5 * gain * (1.51 - threshold) ** 2
    channel = square_law(first, second, "case")

    # the slope over the step is the square law's at 1.505 V
    overdrive = 0.9 ** 2 / 0.905
    assert channel.threshold_v == pytest.approx(1.5 - overdrive, abs=1e-9)
    assert channel.gain == pytest.approx(gain * 0.905 / overdrive, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.0, 1e-3), (1e-3, 1e-3), (1e-3, 5e-4)])
def test_square_law_below_threshold_is_refused(first, second):
    with pytest.raises(ScarpadError, match="not above threshold"):
        square_law(first, second, "case")


# ----------------------------------------------------------------------------
# card and netlist
# ----------------------------------------------------------------------------

def case_devices():
    return {device.name: device for device in read_network(CASES / "odrv_case.spice").devices}


def test_junction_from_the_card_at_its_reference_temperature():
    devices = case_devices()
    found = pad_junction(case_card(), devices["X1"], 25.0)
    bottom = 2e-7 * 2e-12
    assert found.saturation_a == pytest.approx(bottom + 1e-14 * (12e-6 - 10e-6))
    assert found.knee_v == pytest.approx(THERMAL * math.log(1e-3 / bottom + 1))
    assert found.series_ohm == pytest.approx(1000.0 * 0.06 + 0.001 / 10e-6)


def test_junction_on_the_source_side_takes_as_ps_and_rjunso():
    found = pad_junction(case_card(), case_devices()["X2"], 25.0)
    assert found.saturation_a == pytest.approx(2e-7 * 2e-12 + 1e-14 * 2e-6)
    assert found.series_ohm == pytest.approx(2000.0 * 0.06 + 100.0)


def test_junction_grows_with_temperature():
    device = case_devices()["X3"]
    assert pad_junction(case_card(), device, 125.0).saturation_a > 1e4 * pad_junction(case_card(), device,
                                                                                       25.0).saturation_a


def test_missing_juncap_parameter_is_refused():
    with pytest.raises(ScarpadError, match=r"^card_no_idsatrbot.lib: sg13g2_hv_nmos_psp has no JUNCAP parameter "
                                           r"idsatrbot$"):
        pad_junction(case_card("card_no_idsatrbot.lib"), case_devices()["X1"], 25.0)


def test_junction_by_instance_parameters_is_refused():
    with pytest.raises(ScarpadError, match="swjuncap 1"):
        pad_junction(case_card("card_swjuncap1.lib"), case_devices()["X1"], 25.0)


def test_rail_side_as_a_t():
    network = read_network(CASES / "odrv_case.spice")
    nmos = [device for device in network.devices if device.name in ("X1", "X2")]
    pmos = [device for device in network.devices if device.name in ("X3", "X4")]
    for devices, rail, expected in ((nmos, "VSS", (2.0, 1.0, 3.0)), (pmos, "VDD", (4.0, 0.0, 5.0))):
        found = rail_side(network, devices, rail)
        assert (found.shared_ohm, found.far_ohm, found.body_ohm) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("odrv_garbled.spice", r"^odrv_garbled.spice line 13: cannot read 'R6 VSS__m VSS__b 3.0 ohm'$"),
    ("odrv_no_vss.spice", r"^odrv_case: .subckt has no port VSS$"),
    ("missing.spice", "not found"),
])
def test_bad_netlist_is_refused(case, message, tmp_path):
    corner = load_corners()[0]
    with pytest.raises(ScarpadError, match=message):
        clamp_models(CASES / case, corner, tmp_path, SOURCE_OHM, card=case_card())


def test_case_netlist_gives_both_clamps(tmp_path):
    # the channel's DC point is a kit-model run of the case's fingers
    corner = next(corner for corner in load_corners() if corner.name == "tt")
    clamps = clamp_models(CASES / "odrv_case.spice", corner, tmp_path, SOURCE_OHM, card=case_card())
    assert clamps["under"].drain_ohm == pytest.approx(0.5)
    assert clamps["over"].drain_ohm == pytest.approx(0.5)
    assert sum(count for _, count in clamps["under"].junctions) == 2
    assert clamps["over"].rail_v == corner.vdd
    for model in clamps.values():
        assert model.channel.gain > 0


# ----------------------------------------------------------------------------
# bench log
# ----------------------------------------------------------------------------

def bench_log(heights=(("over", "2", 5.3), ("under", "0p8", -0.8)), drop=None, extra=()):
    lines = ["Circuit: odrv_noise"]
    for polarity, tag, source in heights:
        for figure, value in (("src_v", source), ("a0_v", source * 0.9), ("a1_v", source * 0.9),
                              ("a0_ma", 1.0), ("a1_ma", 1.0)):
            name = f"{polarity}_{tag}_{figure}"
            if name != drop:
                lines.append(f"{name:20s}=  {value:e}")
    return "\n".join(lines + list(extra)) + "\n"


def test_bench_log_is_read_by_polarity_height_and_copy():
    points = read_bench_log(bench_log(), 3.3)
    assert [(point.polarity, point.height_v, point.copy) for point in points] == [
        ("over", 2.0, "a0"), ("over", 2.0, "a1"), ("under", 0.8, "a0"), ("under", 0.8, "a1")]
    assert points[0].level_v == pytest.approx(4.77)


@pytest.mark.parametrize("text, message", [
    (bench_log(drop="under_0p8_a1_ma"), r"under 0.8 V: no a1_ma"),
    (bench_log(heights=(("over", "0x8", 4.1),)), r"cannot read a height in 'over_0x8_src_v"),
    (bench_log(extra=("over_2_a2_v = 1.0",)), r"cannot read 'over_2_a2_v = 1.0'"),
    (bench_log(extra=("over_3_a0_v = failed",)), r"failed is not a number"),
    (bench_log(extra=("over_2_a0_v = 4.7",)), r"over 2 V: a0_v printed twice"),
    (bench_log(heights=(("over", "2", 5.0),)), r"the source sat at 5 V, not at 5.3 V"),
    ("Circuit: odrv_noise\n", "no clamp figures"),
])
def test_bad_bench_log_is_refused(text, message):
    with pytest.raises(ScarpadError, match=message):
        read_bench_log(text, 3.3)


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

CASE_CLAMPS = {"over": clamp("over", [(junction(1e-16, series_ohm=20.0), 4)], Channel(0.6, 0.01)),
               "under": clamp("under", [(junction(1e-17, series_ohm=50.0), 2)], Channel(0.7, 0.03))}
HEIGHTS = (0.4, 1.2, 2.0, 5.0)


def points_of(clamps, polarity, heights=HEIGHTS):
    points = []
    for height in heights:
        point = clamps[polarity].solve(height)
        points += [BenchPoint(polarity, height, copy, point.level_v, 1000 * point.current_a) for copy in ("a0", "a1")]
    return points


def test_model_against_itself_agrees():
    found = worst(compare(points_of(CASE_CLAMPS, "over") + points_of(CASE_CLAMPS, "under"), CASE_CLAMPS))
    assert found.current_error < 1e-9 and found.level_error_v < 1e-9
    assert found.conducting == 2 * 2 * 3


def test_swapped_polarity_fails_the_comparison():
    # overshoot figures read as undershoot, and the reverse
    swapped = [BenchPoint("under" if point.polarity == "over" else "over", point.height_v, point.copy,
                          point.level_v, point.current_ma)
               for point in points_of(CASE_CLAMPS, "over") + points_of(CASE_CLAMPS, "under")]
    found = worst(compare(swapped, CASE_CLAMPS))
    assert found.current_error > 1.0
    assert found.level_error_v > 1.0


def test_swapped_clamps_fail_the_comparison():
    swapped = {"over": CASE_CLAMPS["under"], "under": CASE_CLAMPS["over"]}
    found = worst(compare(points_of(CASE_CLAMPS, "over") + points_of(CASE_CLAMPS, "under"), swapped))
    assert found.level_error_v > 1.0


def shifted(point, level_v=0.0, current_factor=1.0):
    return BenchPoint(point.polarity, point.height_v, point.copy, point.level_v + level_v,
                      point.current_ma * current_factor)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_largest_error_in_either_order(order):
    base = points_of(CASE_CLAMPS, "under", heights=(2.0, 5.0))[::2]
    points = [shifted(base[0], 0.03, 1.05), shifted(base[1], 0.07, 1.15)]
    found = worst(compare([points[index] for index in order], CASE_CLAMPS))
    assert found.level_error_v == pytest.approx(0.07)
    assert found.current_error == pytest.approx(0.15 / 1.15)


def test_conducting_share_just_either_side():
    # at 2 V a clamp current of 8 mA is 20 % of the 40 mA short-circuit current
    model = {"under": clamp("under", channel=Channel(5.0, 0.01))}
    at = [BenchPoint("under", 2.0, "a0", -1.6, -8.0), BenchPoint("under", 2.0, "a0", -1.6, -7.99)]
    judged = compare(at, model)
    assert [comparison.conducting for comparison in judged] == [True, False]


def test_nothing_conducting_is_refused():
    with pytest.raises(ScarpadError, match="conducts at none"):
        worst(compare(points_of(CASE_CLAMPS, "under", heights=(0.2,)), CASE_CLAMPS))


def test_misses_lists_each_side_of_each_tolerance():
    base = points_of(CASE_CLAMPS, "under", heights=(2.0,))[0]
    # a bench current of 1 / 0.81 of the hand's is 19 % off it, 1 / 0.79 is 21 %
    points = [shifted(base, 0.099), shifted(base, 0.101), shifted(base, 0.0, 1 / 0.81),
              shifted(base, 0.0, 1 / 0.79)]
    found = misses(compare(points, CASE_CLAMPS), 0.2, 0.1)
    assert [comparison.bench for comparison in found] == [points[1], points[3]]


# ----------------------------------------------------------------------------
# post script
# ----------------------------------------------------------------------------

def run_post(folder, corner="tt", vdd="3.3", temp="25"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd,
                       SIGNOFF_TEMP=temp, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("text, message", [
    (bench_log(drop="over_2_a0_v"), "over 2 V: no a0_v"),
    (bench_log(heights=(("under", "one", -1.0),)), "cannot read a height"),
])
def test_post_script_refuses_a_bad_log(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and message in result.stderr


def test_post_script_without_a_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1 and "run.log not found" in result.stderr


@pytest.mark.parametrize("corner, vdd, temp, message", [
    ("nokit", "3.3", "25", "'nokit' is not a locked corner"),
    ("tt", "3.0", "25", "SIGNOFF_VDD 3 is not corner tt's 3.3"),
    ("tt", "3.3", "hot", "SIGNOFF_TEMP 'hot' is not a number"),
])
def test_post_script_refuses_another_corner(tmp_path, corner, vdd, temp, message):
    (tmp_path / "run.log").write_text(bench_log())
    result = run_post(tmp_path, corner, vdd, temp)
    assert result.returncode == 1 and message in result.stderr

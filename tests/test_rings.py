# ----------------------------------------------------------------------------
# test_rings.py    guard-ring check on small drawn layouts
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.blocks.description import read_description
from scarpad.checks.rings import RingSpec, check_rings
from scarpad.cli import main
from scarpad.layers import Layers
from scarpad.rules import load_rules

REPO_ROOT = Path(__file__).resolve().parent.parent
LAYERS = Layers()
PITCH = load_rules()["ring_contact_pitch"]
SPECS = {spec.name: spec for spec in [
    RingSpec("nmos_inner", "ptap", "nmos", "VSS", PITCH),
    RingSpec("nmos_outer", "ntap", "nmos", "VDD", PITCH),
    RingSpec("pmos_inner", "ntap", "pmos", "VDD", PITCH),
    RingSpec("pmos_outer", "ptap", "pmos", "VSS", PITCH),
]}
HALF_WIDTH = 250
CELL = "ringtest"

# ring centrelines in nm, inner and outer around a device at the origin
INNER = (-1000, -1100, -1000 + 10 * PITCH, -1100 + 8 * PITCH)
OUTER = (-2000, -2100, -2000 + 15 * PITCH, -2100 + 13 * PITCH)
SIDES = ("bottom", "right", "top", "left")


class Sketch:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)

    def box(self, name, x0, y0, x1, y1):
        layer, datatype = LAYERS[name]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))

    def square(self, name, x, y, size):
        self.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, name, text, x, y):
        layer, texttype = LAYERS[name]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))

    def write(self, directory, name=CELL):
        library = gdstk.Library("scarpad", unit=1e-6, precision=1e-9)
        self.cell.name = name
        library.add(self.cell)
        path = directory / f"{name}.gds"
        library.write_gds(str(path))
        return path


def loop_point(loop, position):
    x0, y0, x1, y1 = loop
    width, height = x1 - x0, y1 - y0
    if position <= width:
        return x0 + position, y0
    if position <= width + height:
        return x1, y0 + position - width
    if position <= 2 * width + height:
        return x1 - (position - width - height), y1
    return x0, y1 - (position - 2 * width - height)


def side_box(loop, side):
    x0, y0, x1, y1 = loop
    edges = {"bottom": (x0, y0, x1, y0), "top": (x0, y1, x1, y1), "left": (x0, y0, x0, y1), "right": (x1, y0, x1, y1)}
    left, bottom, right, top = edges[side]
    return left - HALF_WIDTH, bottom - HALF_WIDTH, right + HALF_WIDTH, top + HALF_WIDTH


def draw_device(sketch, kind="nmos", dx=0):
    sketch.box("Activ.drawing", dx, 0, dx + 2000, 1000)
    sketch.box("GatPoly.drawing", dx + 900, -300, dx + 1100, 1300)
    if kind == "pmos":
        sketch.box("pSD.drawing", dx - 100, -100, dx + 2100, 1100)
        x0, y0, x1, y1 = INNER
        sketch.box("NWell.drawing", dx + x0 - 500, y0 - 500, dx + x1 + 500, y1 + 500)


def draw_ring(sketch, loop=INNER, tap="ptap", rail="VSS", dx=0, step=PITCH, skip=(), nudge=None,
              activ_sides=SIDES, metal_sides=SIDES, strap_side="left", via=True):
    loop = (loop[0] + dx, loop[1], loop[2] + dx, loop[3])
    for side in activ_sides:
        sketch.box("Activ.drawing", *side_box(loop, side))
        sketch.box("pSD.drawing" if tap == "ptap" else "NWell.drawing", *side_box(loop, side))
    for side in metal_sides:
        sketch.box("Metal1.drawing", *side_box(loop, side))

    # contacts along the centreline, corner first
    length = 2 * (loop[2] - loop[0] + loop[3] - loop[1])
    for index, position in enumerate(range(0, length, step)):
        if index not in skip:
            shift = nudge[1] if nudge and nudge[0] == index else 0
            sketch.square("Cont.drawing", *loop_point(loop, position + shift), 160)

    # via stack to a Metal3 strap with the rail label
    x = loop[0] if strap_side == "left" else loop[2]
    y = (loop[1] + loop[3]) // 2
    if via:
        sketch.square("Via1.drawing", x, y, 190)
    sketch.square("Metal2.drawing", x, y, 480)
    sketch.square("Via2.drawing", x, y, 190)
    sketch.square("Metal3.drawing", x, y, 900)
    sketch.square("Metal3.pin", x, y, 900)
    sketch.label("Metal3.text", rail, x, y)


def check(path, *names):
    return check_rings(path, CELL, [SPECS[name] for name in names], LAYERS)


def one_ring(tmp_path, device_dx=0, **ring):
    sketch = Sketch()
    draw_device(sketch, dx=device_dx)
    draw_ring(sketch, **ring)
    report = check(sketch.write(tmp_path), "nmos_inner")
    assert len(report.results) == 1
    return report.results[0]


def refusal(call):
    with pytest.raises(ScarpadError) as caught:
        call()
    assert "\n" not in str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# one ring
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    result = one_ring(tmp_path)
    assert result.passed, result.message
    assert result.contacts == 2 * (INNER[2] - INNER[0] + INNER[3] - INNER[1]) // PITCH
    assert result.worst_step == PITCH


@pytest.mark.parametrize("ring, worst", [
    ({"skip": (3,)},           2 * PITCH),
    ({"skip": (0,)},           2 * PITCH),
    ({"step": 2 * PITCH},      2 * PITCH),
    ({"nudge": (1, 5)},        PITCH + 5),
    ({"nudge": (1, -5)},       PITCH + 5),
])
def test_wide_contact_step_fails(tmp_path, ring, worst):
    result = one_ring(tmp_path, **ring)
    assert result.worst_step == worst
    assert not result.passed
    assert "contact step" in result.message


def test_wide_step_is_located(tmp_path):
    result = one_ring(tmp_path, skip=(3,))
    x, y = INNER[0] + 3 * PITCH, INNER[1]
    assert f"at ({x / 1000:.3f}, {y / 1000:.3f}) um" in result.message


@pytest.mark.parametrize("ring, problem", [
    ({"activ_sides": SIDES[:3]},   "no closed ptap ring around the nmos"),
    ({"device_dx": 6000},          "no closed ptap ring around the nmos"),
    ({"metal_sides": SIDES[1:]},   "Metal1 does not cover the whole loop"),
    ({"via": False},               "does not reach a VSS label"),
    ({"rail": "VDD"},              "reaches label VDD, not VSS"),
    ({"skip": range(100)},         "no contact on the ring"),
])
def test_broken_ring_fails(tmp_path, ring, problem):
    result = one_ring(tmp_path, **ring)
    assert not result.passed
    assert problem in result.message
    assert "\n" not in result.message


def test_ring_without_device_fails(tmp_path):
    sketch = Sketch()
    draw_ring(sketch)
    result = check(sketch.write(tmp_path), "nmos_inner").results[0]
    assert "no closed ptap ring around the nmos, and no nmos Activ" in result.message


@pytest.mark.parametrize("extra, problem", [
    ((INNER[0] - 1250, 0, INNER[0], 500),    "not a rectangular annulus"),
    ((INNER[0], 1400, INNER[2], 1600),       "ptap ring has 2 holes, not 1"),
])
def test_misshapen_ring_fails(tmp_path, extra, problem):
    sketch = Sketch()
    draw_device(sketch)
    draw_ring(sketch)
    sketch.box("Activ.drawing", *extra)
    sketch.box("pSD.drawing", *extra)
    result = check(sketch.write(tmp_path), "nmos_inner").results[0]
    assert problem in result.message


def test_two_rings_around_one_device_fail(tmp_path):
    sketch = Sketch()
    draw_device(sketch)
    draw_ring(sketch)
    draw_ring(sketch, loop=OUTER, strap_side="right")
    result = check(sketch.write(tmp_path), "nmos_inner").results[0]
    assert "2 closed ptap rings around the nmos" in result.message


# ----------------------------------------------------------------------------
# nested rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spec_order", [("nmos_inner", "nmos_outer"), ("nmos_outer", "nmos_inner")])
@pytest.mark.parametrize("outer_first", [False, True])
@pytest.mark.parametrize("inner_step, outer_step, worst_ring", [
    (PITCH // 2, PITCH,      "nmos_outer"),
    (PITCH,      PITCH // 2, "nmos_inner"),
])
def test_worst_step_of_two_rings(tmp_path, spec_order, outer_first, inner_step, outer_step, worst_ring):
    rings = [dict(step=inner_step), dict(loop=OUTER, tap="ntap", rail="VDD", step=outer_step, strap_side="right")]
    sketch = Sketch()
    draw_device(sketch)
    for ring in reversed(rings) if outer_first else rings:
        draw_ring(sketch, **ring)
    report = check(sketch.write(tmp_path), *spec_order)
    assert report.passed, report.lines()
    assert report.worst.spec.name == worst_ring
    assert report.worst.worst_step == PITCH
    assert report.lines()[-1].endswith(f"on {worst_ring}")


# ----------------------------------------------------------------------------
# refusals and command line
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    assert "not found" in refusal(lambda: check(tmp_path / "none.gds", "nmos_inner"))


@pytest.mark.parametrize("damage", ["garbage", "truncated"])
def test_garbled_layout_fails(tmp_path, damage):
    sketch = Sketch()
    draw_device(sketch)
    draw_ring(sketch)
    path = sketch.write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(b"not a layout at all" if damage == "garbage" else data[: len(data) // 2])
    assert "cannot read" in refusal(lambda: check(path, "nmos_inner"))


def test_missing_cell_fails(tmp_path):
    sketch = Sketch()
    draw_device(sketch)
    path = sketch.write(tmp_path)
    assert "no cell other" in refusal(lambda: check_rings(path, "other", [SPECS["nmos_inner"]], LAYERS))


def draw_driver(sketch, pmos_outer_via=True):
    pmos = 10000
    draw_device(sketch, "nmos")
    draw_ring(sketch, tap="ptap", rail="VSS")
    draw_ring(sketch, loop=OUTER, tap="ntap", rail="VDD", strap_side="right")
    draw_device(sketch, "pmos", dx=pmos)
    draw_ring(sketch, tap="ntap", rail="VDD", dx=pmos)
    draw_ring(sketch, loop=OUTER, tap="ptap", rail="VSS", dx=pmos, strap_side="right", via=pmos_outer_via)


def sketch_description(name, pmos=10000):
    """Description of the sketched driver: both devices, both rings each."""
    def device(kind, dx, inner, outer):
        return {"name": kind, "kind": kind, "activ_um": [dx / 1000, 0, (dx + 2000) / 1000, 1],
                "rings": [{"position": "inner", "tap": inner[0], "layers": inner[1], "rail": inner[2]},
                          {"position": "outer", "tap": outer[0], "layers": outer[1], "rail": outer[2]}]}
    ptap = ("ptap1", ["Activ.drawing", "pSD.drawing"])
    ntap = ("ntap1", ["Activ.drawing", "NWell.drawing"])
    return {"cell": name, "written_by": "tests", "contact_step_um": PITCH / 1000,
            "devices": [device("nmos", 0, (*ptap, "VSS"), (*ntap, "VDD")),
                        device("pmos", pmos, (*ntap, "VDD"), (*ptap, "VSS"))]}


def write_description(directory, text, name):
    path = directory / f"{name}.rings.json"
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


@pytest.mark.parametrize("passing", [True, False])
def test_command_status(tmp_path, capsys, passing):
    sketch = Sketch()
    draw_driver(sketch, pmos_outer_via=passing)
    sketch.write(tmp_path, "odrv_test")
    write_description(tmp_path, sketch_description("odrv_test"), "odrv_test")
    assert main(["check", "rings", "--gds-dir", str(tmp_path), "odrv_test"]) == (0 if passing else 1)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert ("FAIL" in lines[3]) != passing and "pmos_outer" in lines[3]


def test_command_fails_on_missing_layout(tmp_path, capsys):
    assert main(["check", "rings", "--gds-dir", str(tmp_path), "odrv_none"]) == 1
    assert "not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# ring descriptions
# ----------------------------------------------------------------------------

def test_description_picks_each_device_by_its_box(tmp_path):
    sketch = Sketch()
    draw_driver(sketch)
    sketch.write(tmp_path, "any_name")
    path = write_description(tmp_path, sketch_description("any_name"), "any_name")
    specs = [RingSpec(r.name, r.tap, r.device, r.rail, r.max_step, r.box)
             for r in read_description(path, "any_name", LAYERS.table)]
    assert [spec.name for spec in specs] == ["nmos_inner", "nmos_outer", "pmos_inner", "pmos_outer"]
    report = check_rings(tmp_path / "any_name.gds", "any_name", specs, LAYERS)
    assert report.passed, report.lines()


def test_box_without_a_device_fails(tmp_path):
    sketch = Sketch()
    draw_driver(sketch)
    sketch.write(tmp_path, "moved")
    text = sketch_description("moved")
    text["devices"][0]["activ_um"] = [40, 40, 42, 41]
    path = write_description(tmp_path, text, "moved")
    specs = [RingSpec(r.name, r.tap, r.device, r.rail, r.max_step, r.box)
             for r in read_description(path, "moved", LAYERS.table)]
    report = check_rings(tmp_path / "moved.gds", "moved", specs, LAYERS)
    assert not report.results[0].passed
    assert "no nmos Activ under GatPoly in its described box" in report.results[0].message
    assert report.results[2].passed


def damaged(change, name="cell"):
    text = sketch_description(name)
    change(text)
    return text


def drop_outer(text):
    text["devices"][1]["rings"].pop()


def misname_layer(text):
    text["devices"][0]["rings"][0]["layers"] = ["Activ.drawing", "pSD.drawng"]


def swap_layer(text):
    text["devices"][0]["rings"][0]["layers"] = ["Activ.drawing", "NWell.drawing"]


@pytest.mark.parametrize("text, named", [
    (damaged(drop_outer),                                            "device pmos has no outer ring"),
    (damaged(misname_layer),                                         "layer 'pSD.drawng' is not a layer of the kit"),
    (damaged(swap_layer),                                            "where a ptap1 ring is Activ.drawing and pSD.drawing"),
    (damaged(lambda t: t["devices"][0]["rings"][0].update(tap="ptap")), "tap 'ptap' is not one of"),
    (damaged(lambda t: t["devices"][0]["rings"].append(t["devices"][0]["rings"][0])), "two inner rings"),
    (damaged(lambda t: t["devices"][0]["rings"][0].update(position="middle")), "ring at 'middle'"),
    (damaged(lambda t: t["devices"][0]["rings"][0].pop("rail")),     "no rail"),
    (damaged(lambda t: t["devices"][0].update(kind="npn")),          "kind 'npn' is not one of"),
    (damaged(lambda t: t["devices"][0].update(activ_um=[0, 0, 1])),  "activ_um has 3 values"),
    (damaged(lambda t: t["devices"][0].update(activ_um=[2, 0, 1, 1])), "activ_um is an empty box"),
    (damaged(lambda t: t["devices"][1].update(name="nmos")),         "repeated"),
    (damaged(lambda t: t.update(devices=[])),                        "no devices"),
    (damaged(lambda t: t.update(contact_step_um="0.4")),             "is not a number"),
    (damaged(lambda t: t.update(contact_step_um=0)),                 "is not positive"),
    (damaged(lambda t: t.update(cell="other")),                      "describes other, not cell"),
    ("{\"cell\": \"cell\", ",                                        "cannot read"),
    ("[]",                                                           "no cell"),
])
def test_damaged_description_is_refused(tmp_path, text, named):
    path = write_description(tmp_path, text, "cell")
    message = refusal(lambda: read_description(path, "cell", LAYERS.table))
    assert named in message


def test_missing_description_is_refused(tmp_path):
    assert "cell.rings.json not found" in refusal(
        lambda: read_description(tmp_path / "cell.rings.json", "cell", LAYERS.table))


def test_driver_of_any_name_is_checked(tmp_path):
    """A driver drawn by the command under a name that no family starts with."""
    out = tmp_path / "drawn"
    drawn = subprocess.run([sys.executable, "-m", "scarpad.cli", "odrv", "--fingers", "2", "--width", "2",
                            "--name", "draw_07", "--out", str(out)], cwd=REPO_ROOT, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    checked = subprocess.run([sys.executable, "-m", "scarpad.cli", "check", "rings", "--gds-dir", str(out), "draw_07"],
                             cwd=REPO_ROOT, capture_output=True, text=True)
    assert checked.returncode == 0, checked.stdout + checked.stderr
    lines = checked.stdout.splitlines()
    assert [line.split()[1] for line in lines[:4]] == ["nmos_inner", "nmos_outer", "pmos_inner", "pmos_outer"]
    assert all(line.split()[2] == "pass" for line in lines[:4])


def test_command_refuses_a_damaged_description_in_one_line(tmp_path, capsys):
    sketch = Sketch()
    draw_driver(sketch)
    sketch.write(tmp_path, "odrv_test")
    write_description(tmp_path, damaged(misname_layer, "odrv_test"), "odrv_test")
    assert main(["check", "rings", "--gds-dir", str(tmp_path), "odrv_test"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "not a layer of the kit" in error

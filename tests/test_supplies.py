# ----------------------------------------------------------------------------
# test_supplies.py    supply trace of block cells inside a routed block
# ----------------------------------------------------------------------------

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.checks.supplies import read_block_pins, read_components, trace_supplies
from scarpad.layers import Layers

BLOCK_LEF = """VERSION 5.8 ;
MACRO blk
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10 BY 20 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0 10 2 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0 18 10 20 ;
    END
  END VSS
END blk
END LIBRARY
"""

# stripes of the routed block, x in um; each crosses both pins of a block at x 10
STRIPES = {"VDD": 13.0, "VSS": 17.0}


@pytest.fixture(scope="module")
def layers():
    return Layers()


def shape(cell, layers, name, box):
    number, datatype = layers[name]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))


def via(cell, layers, name, x, y):
    shape(cell, layers, name, (x - 0.095, y - 0.095, x + 0.095, y + 0.095))


def write_case(folder, layers, instances, joined, placed=None, well_path=()):
    """A routed block 'top' with block 'blk' at each (name, x, y, mirrored)
    of instances; joined names the (instance, supply) pairs that a Via3
    joins to their stripe; placed, the DEF components (default: instances).
    Returns the GDS, DEF and LEF folder."""
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    block = library.new_cell("blk")
    shape(block, layers, "Metal3.drawing", (0, 0, 10, 2))
    shape(block, layers, "Metal3.drawing", (0, 18, 10, 20))
    # the block's own labels, which name its pins and not the routed block's
    number, datatype = layers["Metal3.text"]
    block.add(gdstk.Label("VDD", (5, 1), layer=number, texttype=datatype),
              gdstk.Label("VSS", (5, 19), layer=number, texttype=datatype))
    top = library.new_cell("top")
    for supply, x in STRIPES.items():
        shape(top, layers, "Metal4.drawing", (x, 0, x + 1, 60))
        number, datatype = layers["Metal4.text"]
        top.add(gdstk.Label(supply, (x + 0.5, 59), layer=number, texttype=datatype))
    for name, x, y, mirrored in instances:
        top.add(gdstk.Reference(block, (x, y + 20 if mirrored else y), x_reflection=mirrored))
        for supply, stripe in STRIPES.items():
            pin_y = (1 if (supply == "VDD") != mirrored else 19) + y
            if (name, supply) in joined:
                via(top, layers, "Via3.drawing", stripe + 0.5, pin_y)
    for name, supply in well_path:
        # stripe and pin each come down to an ntap1 in one NWell, and no
        # metal joins them
        x, y = next((x, y) for entry, x, y, _ in instances if entry == name)
        stripe = STRIPES[supply] + 0.5
        shape(top, layers, "NWell.drawing", (x + 0.5, y - 4, stripe + 1.5, y - 1))
        for point in ((stripe, y - 2.5), (x + 1.5, y - 2.5)):
            shape(top, layers, "Activ.drawing", (point[0] - 0.3, point[1] - 0.3, point[0] + 0.3, point[1] + 0.3))
            shape(top, layers, "Cont.drawing", (point[0] - 0.08, point[1] - 0.08, point[0] + 0.08, point[1] + 0.08))
            shape(top, layers, "Metal1.drawing", (point[0] - 0.3, point[1] - 0.3, point[0] + 0.3, point[1] + 0.3))
        shape(top, layers, "Metal1.drawing", (stripe - 0.3, y - 2.8, stripe + 0.3, y - 2.2))
        for name_via, low, high in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
            for point in ((stripe, y - 2.5), (x + 1.5, y - 2.5)):
                via(top, layers, f"{name_via}.drawing", *point)
                shape(top, layers, f"{high}.drawing",
                      (point[0] - 0.3, point[1] - 0.3, point[0] + 0.3, point[1] + 0.3))
        via(top, layers, "Via3.drawing", stripe, y - 2.5)
        shape(top, layers, "Metal3.drawing", (x + 1.2, y - 2.8, x + 1.8, y + 0.5))
    gds = folder / "top.gds"
    library.write_gds(str(gds))

    components = placed if placed is not None else instances
    lines = ["VERSION 5.8 ;", "DESIGN top ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(components) + 1} ;",
             "    - tap_1 htap + PLACED ( 0 0 ) N ;"]
    for name, x, y, mirrored in components:
        lines.append(f"    - {name} blk + FIXED ( {round(x * 1000)} {round(y * 1000)} ) {'FS' if mirrored else 'N'} ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    def_path = folder / "top.def"
    def_path.write_text("\n".join(lines))
    lef_dir = folder / "lef"
    lef_dir.mkdir(exist_ok=True)
    (lef_dir / "blk.lef").write_text(BLOCK_LEF)
    return gds, def_path, lef_dir


ALL = {(name, supply) for name in ("u1", "u2") for supply in STRIPES}


def trace(tmp_path, layers, instances, joined=ALL, **extra):
    return trace_supplies(*write_case(tmp_path, layers, instances, joined, **extra), layers)


# ----------------------------------------------------------------------------
# traces
# ----------------------------------------------------------------------------

def test_straps_joined_by_metal_pass(tmp_path, layers):
    report = trace(tmp_path, layers, [("u1", 10, 10, False)])
    assert report.passed and report.checked == 2, report.text()


def test_mirrored_instance_found_and_joined(tmp_path, layers):
    report = trace(tmp_path, layers, [("u1", 10, 10, True)])
    assert report.passed, report.text()


def test_strap_joined_only_through_a_well_fails(tmp_path, layers):
    report = trace(tmp_path, layers, [("u1", 10, 10, False)], joined={("u1", "VSS")},
                   well_path=[("u1", "VDD")])
    assert not report.passed
    assert report.problems == ["u1 VDD at (15.000, 11.000) on Metal3: does not reach the top VDD by metal"]


@pytest.mark.parametrize("order", [("u1", "u2"), ("u2", "u1")])
def test_unequal_faults_in_both_orders(tmp_path, layers, order):
    where = {"u1": (10, 10, False), "u2": (10, 35, False)}
    instances = [(name, *where[name]) for name in order]
    report = trace(tmp_path, layers, instances, joined={("u1", "VSS")})
    assert not report.passed
    assert sorted(problem.split(" at ")[0] for problem in report.problems) == ["u1 VDD", "u2 VDD", "u2 VSS"]


def test_missing_instance_fails(tmp_path, layers):
    placed = [("u1", 10, 10, False), ("u2", 10, 35, False)]
    report = trace(tmp_path, layers, [("u1", 10, 10, False)], placed=placed)
    assert not report.passed
    assert report.problems == ["u2 (blk) at (10.000, 35.000) N: no such instance in top"]


def test_instance_off_its_place_fails(tmp_path, layers):
    report = trace(tmp_path, layers, [("u1", 10, 10, False)], placed=[("u1", 10.48, 10, False)])
    assert not report.passed and "no such instance" in report.problems[0]


# ----------------------------------------------------------------------------
# refused inputs, one line each
# ----------------------------------------------------------------------------

def refusal(call):
    with pytest.raises(ScarpadError) as caught:
        call()
    assert "\n" not in str(caught.value)
    return str(caught.value)


def test_unreadable_gds_refused(tmp_path, layers):
    gds, def_path, lef_dir = write_case(tmp_path, layers, [("u1", 10, 10, False)], ALL)
    gds.write_bytes(b"not a stream file\n" * 20)
    assert "top.gds: cannot read" in refusal(lambda: trace_supplies(gds, def_path, lef_dir, layers))


def test_missing_gds_refused(tmp_path, layers):
    gds, def_path, lef_dir = write_case(tmp_path, layers, [("u1", 10, 10, False)], ALL)
    gds.unlink()
    assert "not found" in refusal(lambda: trace_supplies(gds, def_path, lef_dir, layers))


def test_missing_supply_label_refused(tmp_path, layers):
    gds, def_path, lef_dir = write_case(tmp_path, layers, [("u1", 10, 10, False)], ALL)
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.cells if cell.name == "top")
    top.remove(*[label for label in top.labels if label.text == "VSS"])
    library.write_gds(str(gds))
    assert refusal(lambda: trace_supplies(gds, def_path, lef_dir, layers)) == \
        "top: no VSS label on metal in the top cell"


def test_def_without_block_components_refused(tmp_path, layers):
    gds, def_path, lef_dir = write_case(tmp_path, layers, [("u1", 10, 10, False)], ALL, placed=[])
    assert "nothing to trace" in refusal(lambda: trace_supplies(gds, def_path, lef_dir, layers))


@pytest.mark.parametrize("line, says", [
    ("    - u1 blk + FIXED ( 10000 ) N ;", "no placement of component u1"),
    ("    u1 blk + FIXED ( 10000 10000 ) N ;", "unreadable component"),
    ("    - u1 blk + FIXED ( 10000 10000 ) Q ;", "no placement of component u1"),
])
def test_garbled_def_refused(tmp_path, line, says):
    path = tmp_path / "top.def"
    path.write_text(f"UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n{line}\nEND COMPONENTS\n")
    assert says in refusal(lambda: read_components(path, {"blk"}))


def test_component_count_off_refused(tmp_path):
    path = tmp_path / "top.def"
    path.write_text("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n - u1 blk + FIXED ( 0 0 ) N ;\nEND COMPONENTS\n")
    assert "COMPONENTS says 2, 1 found" in refusal(lambda: read_components(path, {"blk"}))


def test_block_without_vss_pin_refused(tmp_path):
    (tmp_path / "blk.lef").write_text(BLOCK_LEF.replace("PIN VSS", "PIN VSX").replace("END VSS", "END VSX"))
    assert refusal(lambda: read_block_pins(tmp_path)) == "blk.lef: block blk has no VSS pin shape"


def test_no_block_in_lef_refused(tmp_path):
    (tmp_path / "blk.lef").write_text(BLOCK_LEF.replace("CLASS BLOCK", "CLASS CORE"))
    assert "no CLASS BLOCK macro" in refusal(lambda: read_block_pins(tmp_path))


PAD_LEF = """VERSION 5.8 ;
MACRO pad
  CLASS BLOCK ;
  SIZE 80 BY 87 ;
  PIN PAD
    PORT
      LAYER TopMetal2 ;
        RECT 0 0 80 80 ;
    END
  END PAD
END pad
END LIBRARY
"""


def test_block_without_supply_pins_left_out(tmp_path):
    (tmp_path / "blk.lef").write_text(BLOCK_LEF)
    (tmp_path / "pad.lef").write_text(PAD_LEF)
    assert sorted(read_block_pins(tmp_path)) == ["blk"]
    (tmp_path / "blk.lef").unlink()
    assert "no CLASS BLOCK macro with supply pins" in refusal(lambda: read_block_pins(tmp_path))

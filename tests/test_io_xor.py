# ----------------------------------------------------------------------------
# test_io_xor.py    library cells against the kit's sg13g2_io cells
# ----------------------------------------------------------------------------

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.checks.io_xor import LAYERS, Pair, closest, compare, compare_all, kit_io_gds, read_cells
from scarpad.cli import main
from scarpad.layers import Layers

LAYER_MAP = Layers()
NUMBERS = [LAYER_MAP[name] for name in LAYERS]
KIT_CELL = "sg13g2_io_inv_x1"

# a small cell: (layer, x0, y0, x1, y1) in nm, not symmetric under any turn
SKETCH = [
    ("Activ.drawing", 0, 0, 2000, 600),
    ("Activ.drawing", 0, 1500, 1200, 2600),
    ("GatPoly.drawing", 700, -200, 1150, 2800),
    ("Metal1.drawing", 100, 100, 400, 2400),
    ("Metal1.drawing", 1400, 300, 1900, 900),
]


def write_gds(path, cells):
    """cells: {name: [(layer, x0, y0, x1, y1)]} in nm."""
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    for name, shapes in cells.items():
        cell = library.new_cell(name)
        for layer, x0, y0, x1, y1 in shapes:
            number, datatype = LAYER_MAP[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def turned_and_mirrored(shapes):
    """R90 then a mirror about the y axis (M45 in all), moved well away from
    the origin."""
    moved = []
    for layer, x0, y0, x1, y1 in shapes:
        corners = [(-y, x) for x, y in ((x0, y0), (x1, y1))]
        corners = [(-x + 50000, y + 7000) for x, y in corners]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        moved.append((layer, min(xs), min(ys), max(xs), max(ys)))
    return moved


def regions(tmp_path, name, shapes):
    return read_cells(write_gds(tmp_path / f"{name}.gds", {name: shapes}), NUMBERS)[name]


# ----------------------------------------------------------------------------
# pairs
# ----------------------------------------------------------------------------

def test_equal_pair(tmp_path):
    pair = compare("mine", regions(tmp_path, "mine", SKETCH), "kit", regions(tmp_path, "kit", SKETCH))
    assert pair.equal and pair.fraction == 0 and pair.turn == "R0"


def test_equal_pair_turned_and_mirrored(tmp_path):
    theirs = regions(tmp_path, "kit", turned_and_mirrored(SKETCH))
    pair = compare("mine", regions(tmp_path, "mine", SKETCH), "kit", theirs)
    assert pair.equal, pair
    assert pair.turn == "M45"


def test_one_shape_shifted_by_one_grid_step_differs(tmp_path):
    shifted = SKETCH[:-1] + [("Metal1.drawing", 1405, 300, 1905, 900)]
    pair = compare("mine", regions(tmp_path, "mine", SKETCH), "kit", regions(tmp_path, "kit", shifted))
    assert not pair.equal
    assert 0 < pair.fraction < 0.01


def test_a_missing_layer_differs(tmp_path):
    without_poly = [shape for shape in SKETCH if shape[0] != "GatPoly.drawing"]
    for mine, theirs in ((SKETCH, without_poly), (without_poly, SKETCH)):
        pair = compare("mine", regions(tmp_path, "mine", mine), "kit", regions(tmp_path, "kit", theirs))
        assert not pair.equal and pair.fraction > 0.1


def test_a_kit_cell_with_none_of_the_layers_is_wholly_different(tmp_path):
    empty = read_cells(write_gds(tmp_path / "kit.gds", {"kit": [("TopMetal2.drawing", 0, 0, 3000, 3000)]}),
                       NUMBERS)["kit"]
    assert compare("mine", regions(tmp_path, "mine", SKETCH), "kit", empty).fraction == 1.0


def test_a_library_cell_with_none_of_the_layers_fails(tmp_path):
    empty = read_cells(write_gds(tmp_path / "mine.gds", {"mine": [("TopMetal2.drawing", 0, 0, 3000, 3000)]}),
                       NUMBERS)["mine"]
    with pytest.raises(ScarpadError, match="mine has no Activ, GatPoly or Metal1"):
        compare("mine", empty, "kit", regions(tmp_path, "kit", SKETCH))


def test_closest_picks_the_least_in_both_orders():
    near, far = Pair("mine", "near", 0.1, "R0"), Pair("mine", "far", 0.3, "R90")
    assert closest([near, far])["mine"] is near
    assert closest([far, near])["mine"] is near


def test_every_cell_meets_every_kit_cell(tmp_path):
    kit = read_cells(write_gds(tmp_path / "kit.gds", {"same": SKETCH, "other": SKETCH[:2]}), NUMBERS)
    mine = {"mine": regions(tmp_path, "mine", SKETCH)}
    pairs = compare_all(mine, kit)
    assert [(pair.kit_cell, pair.equal) for pair in pairs] == [("other", False), ("same", True)]


# ----------------------------------------------------------------------------
# the kit's own cell, read at test time
# ----------------------------------------------------------------------------

def test_a_kit_io_cell_is_reported_equal(tmp_path):
    kit = read_cells(kit_io_gds(), NUMBERS)
    assert len(kit) > 40 and KIT_CELL in kit
    copy = tmp_path / "copy"
    copy.mkdir()
    library = gdstk.read_gds(str(kit_io_gds()))
    cell = next(cell for cell in library.cells if cell.name == KIT_CELL)
    flat = cell.copy("copy_of_inv").flatten()
    kept = gdstk.Library("copy", unit=1e-6, precision=1e-9)
    kept.add(flat)
    flat.filter([LAYER_MAP[name] for name in LAYERS], remove=False)
    kept.write_gds(str(copy / "copy_of_inv.gds"))
    mine = read_cells(copy / "copy_of_inv.gds", NUMBERS)
    pairs = [pair for pair in compare_all(mine, kit) if pair.equal]
    assert [pair.kit_cell for pair in pairs] == [KIT_CELL]


# ----------------------------------------------------------------------------
# missing and unreadable files, through the command
# ----------------------------------------------------------------------------

def test_missing_gds_fails_with_one_line(tmp_path, capsys):
    assert main(["check", "io-xor", "--gds-dir", str(tmp_path), "mine"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "mine.gds not found" in err[0]


def test_unreadable_gds_fails_with_one_line(tmp_path, capsys):
    (tmp_path / "mine.gds").write_bytes(b"not a stream file\n" * 4)
    assert main(["check", "io-xor", "--gds-dir", str(tmp_path), "mine"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "cannot be read" in err[0]


def test_unreadable_kit_gds_fails_with_one_line(tmp_path, capsys):
    write_gds(tmp_path / "mine.gds", {"mine": SKETCH})
    (tmp_path / "kit.gds").write_bytes(b"")
    assert main(["check", "io-xor", "--gds-dir", str(tmp_path), "--kit-gds", str(tmp_path / "kit.gds"), "mine"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "kit.gds" in err[0]


def test_a_gds_without_the_named_cell_fails(tmp_path, capsys):
    write_gds(tmp_path / "mine.gds", {"other": SKETCH})
    assert main(["check", "io-xor", "--gds-dir", str(tmp_path), "mine"]) == 1
    assert "holds no cell mine" in capsys.readouterr().err


def test_command_fails_on_an_equal_pair_and_passes_otherwise(tmp_path, capsys):
    write_gds(tmp_path / "mine.gds", {"mine": SKETCH})
    write_gds(tmp_path / "kit.gds", {"kit_a": SKETCH[:3], "kit_b": turned_and_mirrored(SKETCH)})
    arguments = ["check", "io-xor", "--gds-dir", str(tmp_path), "--kit-gds", str(tmp_path / "kit.gds"),
                 "--out", str(tmp_path / "pairs.csv"), "mine"]
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert "mine equals kit_b" in captured.err
    assert (tmp_path / "pairs.csv").read_text().splitlines()[1:] == [
        "cell,kit_cell,xor_fraction,turn", f"mine,kit_a,{compare_fraction(tmp_path):.6f},R0", "mine,kit_b,0.000000,M45"]

    write_gds(tmp_path / "kit.gds", {"kit_a": SKETCH[:3]})
    assert main(arguments) == 0
    assert "0 equal pairs" in capsys.readouterr().out


def compare_fraction(tmp_path):
    return compare("mine", regions(tmp_path, "m2", SKETCH), "kit_a", regions(tmp_path, "k2", SKETCH[:3])).fraction

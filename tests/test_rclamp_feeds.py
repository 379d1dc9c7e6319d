# ----------------------------------------------------------------------------
# test_rclamp_feeds.py    feed points and moved labels of the feed study
# ----------------------------------------------------------------------------

import gdstk
import pytest

from scarpad import ScarpadError
from scarpad.geometry import CellLayout, Rect
from scarpad.layers import Layers
from scarpad.studies.rclamp_feeds import INSET_NM, feed_points, relabelled


def two_pin_cell():
    cell = CellLayout("clamp", 20000, 30000)
    cell.add_pin("VDD", "INOUT", Rect(0, 0, 20000, 4000), use="POWER", layer="Metal3")
    cell.add_pin("VSS", "INOUT", Rect(0, 5000, 20000, 9000), use="GROUND", layer="Metal3")
    cell.add_pin("VSS", "INOUT", Rect(2000, 9000, 6000, 30000), use="GROUND", layer="Metal3")
    return cell


def test_feed_points_take_the_label_then_every_corner():
    feeds = [(feed.pin, feed.shape, feed.where, feed.x_nm, feed.y_nm) for feed in feed_points(two_pin_cell())]
    low, high = INSET_NM, 20000 - INSET_NM
    assert feeds == [
        ("VDD", 0, "label", 10000, 2000),
        ("VDD", 0, "lower left", low, low),
        ("VDD", 0, "lower right", high, low),
        ("VDD", 0, "upper left", low, 4000 - INSET_NM),
        ("VDD", 0, "upper right", high, 4000 - INSET_NM),
        ("VSS", 0, "label", 10000, 7000),
        ("VSS", 0, "lower left", low, 5000 + INSET_NM),
        ("VSS", 0, "lower right", high, 5000 + INSET_NM),
        ("VSS", 0, "upper left", low, 9000 - INSET_NM),
        ("VSS", 0, "upper right", high, 9000 - INSET_NM),
        ("VSS", 1, "lower left", 2000 + INSET_NM, 9000 + INSET_NM),
        ("VSS", 1, "lower right", 6000 - INSET_NM, 9000 + INSET_NM),
        ("VSS", 1, "upper left", 2000 + INSET_NM, 30000 - INSET_NM),
        ("VSS", 1, "upper right", 6000 - INSET_NM, 30000 - INSET_NM),
    ]


def test_feed_points_refuse_a_missing_pin_or_a_narrow_shape():
    cell = two_pin_cell()
    with pytest.raises(ScarpadError, match="no pin VIO"):
        feed_points(cell, ("VDD", "VIO"))
    cell.add_pin("VDD", "INOUT", Rect(0, 10000, 20000, 10000 + 2 * INSET_NM), use="POWER", layer="Metal3")
    with pytest.raises(ScarpadError, match="too narrow"):
        feed_points(cell)


def labels(path):
    top = gdstk.read_gds(str(path)).top_level()[0]
    return {label.text: tuple(round(value, 3) for value in label.origin) for label in top.labels}


def test_relabelled_moves_one_label_only(tmp_path):
    source = tmp_path / "clamp.gds"
    two_pin_cell().write_gds(source, Layers())
    assert labels(source) == {"VDD": (10.0, 2.0), "VSS": (10.0, 7.0)}
    target = tmp_path / "feeds" / "clamp.gds"
    relabelled(source, target, "VSS", 4.0, 29.5)
    assert labels(target) == {"VDD": (10.0, 2.0), "VSS": (4.0, 29.5)}


def test_relabelled_refuses_missing_garbled_or_doubled_input(tmp_path):
    with pytest.raises(ScarpadError, match="not found"):
        relabelled(tmp_path / "none.gds", tmp_path / "out.gds", "VDD", 0, 0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(ScarpadError, match="cannot read"):
        relabelled(garbled, tmp_path / "out.gds", "VDD", 0, 0)
    source = tmp_path / "clamp.gds"
    two_pin_cell().write_gds(source, Layers())
    with pytest.raises(ScarpadError, match="0 labels VIO"):
        relabelled(source, tmp_path / "out.gds", "VIO", 0, 0)
    library = gdstk.read_gds(str(source))
    library.top_level()[0].add(gdstk.Label("VDD", (1, 1), layer=30, texttype=25))
    doubled = tmp_path / "doubled.gds"
    library.write_gds(str(doubled))
    with pytest.raises(ScarpadError, match="2 labels VDD"):
        relabelled(doubled, tmp_path / "out.gds", "VDD", 0, 0)

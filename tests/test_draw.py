from pathlib import Path

import pytest

from dense_pulse import draw
from dense_pulse.draw import Cell, nm
from dense_pulse.schematic import SchematicError

ROOT = Path(__file__).resolve().parents[1]


def test_grid():
    assert nm(0.005) == 5
    assert nm(1.305) == 1305
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        nm(0.1234)


def test_pin_width_limit():
    cell = Cell("dp_test_1", 3)
    cell.pin("A", 0.085, 1.095, 0.595, 1.285)
    with pytest.raises(ValueError, match="less than 0.51"):
        cell.pin("B", 0.765, 1.095, 1.27, 1.285)


def test_empty_rectangle_fails():
    cell = Cell("dp_test_1", 3)
    with pytest.raises(ValueError, match="empty li1 rectangle"):
        cell.rect("li1", 0.5, 0.2, 0.5, 0.4)


def test_frame_rails_span_the_cell(tmp_path):
    import gdstk

    cell = Cell("dp_test_1", 3)
    cell.frame()
    path = tmp_path / "frame.gds"
    cell.write(str(path))
    top = gdstk.read_gds(str(path)).top_level()[0]
    rails = [[round(v, 3) for corner in p.bounding_box() for v in corner]
             for p in top.polygons if (p.layer, p.datatype) == (68, 20)]
    assert sorted(rails) == [[0.0, -0.24, 1.38, 0.24], [0.0, 2.48, 1.38, 2.96]]
    mcons = [p for p in top.polygons if (p.layer, p.datatype) == (67, 44)]
    assert len(mcons) == 6


def test_strip_places_contacts_and_gates_by_the_rules():
    lay = draw.Cell("dp_strip_1", 4)
    strip = draw.Strip(lay, 0.135, [("c", "s"), ("g", "A"), ("c", "m"), ("g", "B"), ("s", 0.1),
                                    ("g", "C"), ("c", "d")])
    # by hand: an end contact is 0.06 + 0.17 + 0.055 = 0.285, an inner one 0.055 + 0.17 + 0.055
    assert strip.gate["A"] == pytest.approx(0.135 + 0.285)
    assert strip.contact["s"] == pytest.approx(0.135 + 0.06)
    assert strip.contact["m"] == pytest.approx(0.42 + 0.15 + 0.055)
    assert strip.gate["B"] == pytest.approx(0.42 + 0.15 + 0.28)
    assert strip.gate["C"] == pytest.approx(strip.gate["B"] + 0.15 + 0.1)
    assert strip.x1 == pytest.approx(strip.gate["C"] + 0.15 + 0.285)


def test_snap_rounds_to_the_grid():
    assert draw.snap(0.1234) == 0.125
    assert draw.snap(0.1224) == 0.12


def test_size_table_devices_by_name(tmp_path):
    devices = draw.size_table_devices(ROOT / "cells" / "pe4di" / "dp_pe4di_1.sizes.toml")
    assert devices["MNF"]["fingers"] == 2 and devices["MND0"]["gate"] == "D0"


def test_size_table_devices_of_a_garbled_or_missing_table(tmp_path):
    garbled = tmp_path / "dp_x_1.sizes.toml"
    garbled.write_text('cell = "dp_x_1"\n[[device]\n')
    with pytest.raises(SchematicError):
        draw.size_table_devices(garbled)
    with pytest.raises(FileNotFoundError):
        draw.size_table_devices(tmp_path / "none.sizes.toml")

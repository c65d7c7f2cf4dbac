import importlib.util
from pathlib import Path

import pytest

from dense_pulse import lef
from dense_pulse.draw import Cell

ROOT = Path(__file__).resolve().parents[1]
FAMILY = ROOT / "cells/msnor4f"

spec = importlib.util.spec_from_file_location("msnor4f_layout", FAMILY / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.mark.parametrize("cell", ["dp_msnor4f_1", "dp_msnor4f_2"])
def test_drawing_gives_the_committed_lef(tmp_path, cell):
    gds = tmp_path / f"{cell}.gds"
    layout.draw(cell, str(gds))
    assert lef.cell_lef(gds) == (FAMILY / f"{cell}.lef").read_text()


def test_drive_2_is_14_sites(tmp_path):
    gds = tmp_path / "dp_msnor4f_2.gds"
    layout.draw("dp_msnor4f_2", str(gds))
    assert "  SIZE 6.440 BY 2.720 ;\n" in lef.cell_lef(gds)


# a footer or input finger count the drive 2 plan does not hold must stop the drawing
@pytest.mark.parametrize("name, fingers", [("MNF", 3), ("MNA", 1), ("MPD", 3)])
def test_drive_2_refuses_other_folds(name, fingers):
    dev = layout.devices("dp_msnor4f_2")
    dev[name] = dict(dev[name], fingers=fingers)
    lay = Cell("dp_msnor4f_2", layout.SITES["dp_msnor4f_2"])
    with pytest.raises(AssertionError):
        layout.draw_drive_2(lay, dev, layout.Rows(lay, dev))


def test_drive_2_refuses_a_narrower_cell():
    dev = layout.devices("dp_msnor4f_2")
    lay = Cell("dp_msnor4f_2", layout.SITES["dp_msnor4f_2"] - 1)
    with pytest.raises(AssertionError, match="n row does not fit"):
        layout.draw_drive_2(lay, dev, layout.Rows(lay, dev))


def test_missing_size_table():
    with pytest.raises(FileNotFoundError):
        layout.devices("dp_msnor4f_9")

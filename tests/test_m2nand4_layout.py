import importlib.util
from pathlib import Path

import pytest

from dense_pulse import lef

ROOT = Path(__file__).resolve().parents[1]
FAMILY = ROOT / "cells/m2nand4"

spec = importlib.util.spec_from_file_location("m2nand4_layout", FAMILY / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_drawing_gives_the_committed_lef(tmp_path):
    gds = tmp_path / "dp_m2nand4_1.gds"
    layout.draw("dp_m2nand4_1", str(gds))
    assert lef.cell_lef(gds) == (FAMILY / "dp_m2nand4_1.lef").read_text()


def test_is_21_sites(tmp_path):
    gds = tmp_path / "dp_m2nand4_1.gds"
    layout.draw("dp_m2nand4_1", str(gds))
    assert "  SIZE 9.660 BY 2.720 ;\n" in lef.cell_lef(gds)


def test_refuses_a_narrower_cell(tmp_path, monkeypatch):
    monkeypatch.setitem(layout.SITES, "dp_m2nand4_1", layout.SITES["dp_m2nand4_1"] - 1)
    with pytest.raises(AssertionError, match="does not fit"):
        layout.draw("dp_m2nand4_1", str(tmp_path / "narrow.gds"))


def test_refuses_another_fold(tmp_path, monkeypatch):
    dev = layout.devices("dp_m2nand4_1")
    dev["MN2"] = dict(dev["MN2"], fingers=3)
    monkeypatch.setattr(layout, "devices", lambda cell: dev)
    with pytest.raises(AssertionError):
        layout.draw("dp_m2nand4_1", str(tmp_path / "other.gds"))


def test_missing_size_table():
    with pytest.raises(FileNotFoundError):
        layout.devices("dp_m2nand4_9")

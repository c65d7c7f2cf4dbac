import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from dense_pulse import cellinfo, lef, liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SIZES = CASES / "lef_twosite.sizes.toml"
LIBERTY = ROOT / "lib/dense_pulse__tt_025C_1v80.lib"

spec = importlib.util.spec_from_file_location("lef_twosite", CASES / "lef_twosite.gds.py")
twosite = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twosite)


def build(tmp_path, fault=None, sizes=SIZES, capsys=None):
    gds = tmp_path / f"cell_{fault or 'good'}.gds"
    twosite.draw(str(gds), fault)
    out = tmp_path / f"cell_{fault or 'good'}.lef"
    code = lef.main(["--sizes", str(sizes), str(gds), str(out)])
    return code, out


def test_twosite_cell_lef(tmp_path):
    gds = tmp_path / "dp_testinv_1.gds"
    out = tmp_path / "lef/dp_testinv_1.lef"
    twosite.draw(str(gds))
    run = subprocess.run([sys.executable, "-m", "dense_pulse.lef", "--sizes", str(SIZES), str(gds), str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (CASES / "lef_twosite.expected.lef").read_text()


def test_key_lines(tmp_path):
    code, out = build(tmp_path)
    assert code == 0
    text = out.read_text()
    assert "  SIZE 0.920 BY 2.720 ;\n" in text
    assert "    ANTENNAGATEAREA 0.213000 ;\n" in text
    assert "RECT 0.000 -0.240 0.920 0.240 ;" in text
    assert "RECT 0.000 0.000 0.920 1.305 ;" in text
    assert "RECT -0.190 1.305 1.110 2.910 ;" in text
    assert text.count("SHAPE ABUTMENT") == 2
    assert text.rstrip().endswith("END dp_testinv_1\nEND LIBRARY")


def test_rebuild_is_byte_identical(tmp_path):
    _, first = build(tmp_path)
    again = tmp_path / "again.lef"
    assert lef.main(["--sizes", str(SIZES), str(tmp_path / "cell_good.gds"), str(again)]) == 0
    assert again.read_bytes() == first.read_bytes()


@pytest.mark.parametrize("fault, message", [
    ("no_cells", "needs exactly one top cell, found 0"),
    ("two_tops", "needs exactly one top cell, found 2"),
    ("no_boundary", "no areaid.standardc"),
    ("width", "cell width 0.930 is not a multiple"),
    ("height", "cell height 2.730 is not 2.720"),
    ("unpinned_label", "label Y at (0.170, 0.250) has no 67/16 pin shape"),
    ("unlabelled_pin", "67/16 pin shape at (0.100, 0.100) has no label"),
    ("no_y", "ports of the size table missing from the layout: Y"),
    ("pin_off_li1", "pin shape of Y is not covered by li1 (67/20) drawing"),
    ("short_rail", "VGND rail (0.000, -0.240)-(0.920, 0.240) is not drawn on met1"),
])
def test_layout_faults(tmp_path, capsys, fault, message):
    code, out = build(tmp_path, fault)
    assert code != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_gds(tmp_path, capsys):
    assert lef.main(["--sizes", str(SIZES), str(tmp_path / "none.gds"), str(tmp_path / "none.lef")]) != 0
    assert "no such file" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    twosite.draw(str(gds))
    gds.write_bytes(gds.read_bytes()[:300])
    assert lef.main(["--sizes", str(SIZES), str(gds), str(tmp_path / "garbled.lef")]) != 0
    assert "garbled.gds" in capsys.readouterr().err


def test_garbled_size_table(tmp_path, capsys):
    sizes = tmp_path / "bad.sizes.toml"
    sizes.write_text(SIZES.read_text().replace('w = 1.0', 'w = "wide"'))
    code, _ = build(tmp_path, sizes=sizes)
    assert code != 0
    assert "device MP w is not a number" in capsys.readouterr().err


def test_fingers_must_add_up(tmp_path, capsys):
    sizes = tmp_path / "fingers.sizes.toml"
    sizes.write_text(SIZES.read_text().replace("finger_w = 0.5", "finger_w = 0.495"))
    code, _ = build(tmp_path, sizes=sizes)
    assert code != 0
    assert "2 fingers of 0.495 do not add up to w = 1.0" in capsys.readouterr().err


def test_missing_size_table(tmp_path, capsys):
    code, _ = build(tmp_path, sizes=tmp_path / "none.sizes.toml")
    assert code != 0
    assert "cannot read size table" in capsys.readouterr().err


def test_merge(tmp_path):
    _, cell = build(tmp_path)
    other = tmp_path / "other.lef"
    other.write_text(cell.read_text().replace("dp_testinv_1", "dp_atest_1"))
    merged = tmp_path / "lib.lef"

    assert lef.main(["--merge", str(merged), str(cell), str(other)]) == 0
    text = merged.read_text()
    assert text.startswith("# Written by `python -m dense_pulse.lef --merge`")
    assert text.count("VERSION 5.7") == 1 and text.count("END LIBRARY") == 1
    assert text.index("MACRO dp_atest_1") < text.index("MACRO dp_testinv_1")

    swapped = tmp_path / "swapped.lef"
    assert lef.main(["--merge", str(swapped), str(other), str(cell)]) == 0
    assert swapped.read_bytes() == merged.read_bytes()


def test_merge_rejects_duplicate_and_garbled(tmp_path, capsys):
    _, cell = build(tmp_path)
    assert lef.main(["--merge", str(tmp_path / "lib.lef"), str(cell), str(cell)]) != 0
    assert "given twice" in capsys.readouterr().err

    cut = tmp_path / "cut.lef"
    cut.write_text(cell.read_text().split("  OBS")[0])
    assert lef.main(["--merge", str(tmp_path / "lib.lef"), str(cut)]) != 0
    assert "has no closing 'END dp_testinv_1'" in capsys.readouterr().err


def test_region_rects_of_an_l():
    region = lef.Region.from_polygons([[(0, 0), (300, 0), (300, 500), (100, 500), (100, 200), (0, 200)]])
    assert region.rects() == [(0, 0, 300, 200), (100, 200, 300, 500)]
    assert region.covers(100, 0, 300, 500)
    assert not region.covers(0, 0, 300, 201)


def small_cell(outputs, clocks=("CLK",)):
    return cellinfo.CellInfo("dp_test_1", "test", (), (), Path("test"), outputs, clocks)


@pytest.mark.parametrize("name, direction", [
    ("Y", ("OUTPUT", "SIGNAL")), ("A", ("INPUT", "SIGNAL")), ("CLK", ("INPUT", "CLOCK")),
    ("VGND", ("INOUT", "GROUND")), ("VNB", ("INOUT", "GROUND")), ("VPB", ("INOUT", "POWER")),
    ("VPWR", ("INOUT", "POWER")),
])
def test_pin_direction(name, direction):
    assert small_cell(("Y",)).pin_direction(name) == direction


def test_direction_follows_the_size_table_not_the_name():
    # P is an input of a pulsed latch and the output of the pulse generator
    assert small_cell(("Q",)).pin_direction("P") == ("INPUT", "SIGNAL")
    assert small_cell(("P",)).pin_direction("P") == ("OUTPUT", "SIGNAL")


def test_clock_use_follows_the_size_table_not_the_name():
    assert small_cell(("Y",), clocks=()).pin_direction("CLK") == ("INPUT", "SIGNAL")
    assert small_cell(("Y",), clocks=("P",)).pin_direction("P") == ("INPUT", "CLOCK")


def test_every_clocked_cell_marks_its_clock_in_lef_and_liberty():
    library = liberty.read(LIBERTY.read_text(), str(LIBERTY))
    for path in sorted(ROOT.glob("cells/*/dp_*.lef")):
        cell = path.stem
        info = cellinfo.read_sizes(cellinfo.sizes_path(cell, ROOT))
        assert info.clocks == ("CLK",), cell
        block = path.read_text().split("  PIN CLK\n", 1)[1].split("  END CLK", 1)[0]
        assert "    USE CLOCK ;" in block, cell
        others = [p for p in info.ports if cellinfo.is_signal(p) and p != "CLK"]
        for pin in others:
            block = path.read_text().split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}", 1)[0]
            assert "    USE SIGNAL ;" in block, (cell, pin)
        if cell in {c.name for c in library.all("cell")}:
            pins = {p.name: p for p in library.first("cell", cell).all("pin")}
            assert pins["CLK"].attributes["clock"] == "true", cell
            assert all(pins[p].attributes.get("clock", "false") == "false" for p in others
                       if pins[p].attributes.get("direction") == "input"), cell


def test_sizes_path_from_cell_name():
    assert cellinfo.sizes_path("dp_msnor4f_1", "ROOT") == Path("ROOT/cells/msnor4f/dp_msnor4f_1.sizes.toml")
    with pytest.raises(cellinfo.CellInfoError, match="does not follow"):
        cellinfo.sizes_path("nor4_1")

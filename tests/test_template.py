import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from dense_pulse import template

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "make_template.py"
CASES = Path(__file__).resolve().parent / "cases"
KIT_HD = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_GDS = KIT_HD / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = KIT_HD / "lef" / "sky130_fd_sc_hd.lef"
KIT_TECHLEF = KIT_HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"

spec = importlib.util.spec_from_file_location("make_template", SCRIPT)
make_template = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_template)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", *args],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def assert_fails(result, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert "Traceback" not in message
    assert len(message.splitlines()) == 1, message
    assert message.startswith("make_template: ")
    for word in words:
        assert word in message, message


def test_committed_table_matches_kit():
    result = run()
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == ""


# garbled and missing inputs

@pytest.fixture
def small_gds(tmp_path):
    library = gdstk.Library()
    library.new_cell("sky130_fd_sc_hd__other").add(gdstk.rectangle((0, 0), (0.46, 2.72)))
    path = tmp_path / "small.gds"
    library.write_gds(path)
    return path


def test_truncated_gds(small_gds):
    data = small_gds.read_bytes()
    small_gds.write_bytes(data[: len(data) // 2])
    assert_fails(run("--gds", str(small_gds)), str(small_gds), "not a readable GDS file")


def test_gds_without_the_cells(small_gds):
    assert_fails(run("--gds", str(small_gds)), "cell sky130_fd_sc_hd__nor4_1 not found")


def test_missing_gds(tmp_path):
    missing = tmp_path / "missing.gds"
    assert_fails(run("--gds", str(missing)), str(missing), "file not found")


def test_cells_disagreeing_by_one_nm(tmp_path):
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS), unit=1e-6).cells}
    library = gdstk.Library()
    for name in make_template.CELLS:
        cell = kit[make_template.PREFIX + name].copy(make_template.PREFIX + name)
        if name == "inv_1":
            nwell = [p for p in cell.polygons if (p.layer, p.datatype) == (64, 20)]
            cell.remove(*nwell)
            for shape in nwell:
                (x0, y0), (x1, y1) = shape.bounding_box()
                cell.add(gdstk.rectangle((x0, y0 + 0.001), (x1, y1), layer=64, datatype=20))
        library.add(cell)
    path = tmp_path / "moved_nwell.gds"
    library.write_gds(path)
    assert_fails(run("--gds", str(path)), "nwell low edge disagrees", "nor4_1 1305", "inv_1 1306")


def test_lef_without_the_site(tmp_path):
    path = tmp_path / "no_site.lef"
    path.write_text(re.sub(r"^\s*SITE unithd ;\n", "", KIT_LEF.read_text(), flags=re.M))
    assert_fails(run("--lef", str(path)), str(path), "does not use SITE unithd")


def test_lef_with_garbled_size(tmp_path):
    path = tmp_path / "garbled_size.lef"
    text = KIT_LEF.read_text()
    start = text.index("MACRO sky130_fd_sc_hd__inv_1\n")
    garbled = text[start:].replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY two ;", 1)
    path.write_text(text[:start] + garbled)
    assert_fails(run("--lef", str(path)), str(path), "garbled SIZE line", "inv_1")


def test_techlef_without_the_site(tmp_path):
    path = tmp_path / "no_site.tlef"
    path.write_text(re.sub(r"^SITE unithd\n.*?^END unithd\n", "", KIT_TECHLEF.read_text(),
                           flags=re.M | re.S))
    assert_fails(run("--techlef", str(path)), str(path), "no SITE unithd")


def test_missing_tracks(tmp_path):
    missing = tmp_path / "make_tracks.tcl"
    assert_fails(run("--tracks", str(missing)), str(missing), "file not found")


def test_garbled_tracks():
    path = CASES / "template_tracks_garbled.tcl"
    assert_fails(run("--tracks", str(path)), str(path), "line 2 is not a make_tracks line")


def test_tracks_without_met1():
    path = CASES / "template_tracks_no_met1.tcl"
    assert_fails(run("--tracks", str(path)), str(path), "no make_tracks line for met1")


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_environment(variable):
    env = {k: v for k, v in os.environ.items() if k != variable}
    assert_fails(run(env=env), f"{variable}: not set")


# choices between values

def test_agree_needs_equal_values():
    measure = make_template.Measure("hd.gds", {}, {}, {})
    assert measure.agree("edge", {"a": 1305, "b": 1305, "c": None}) == (1305, ["a", "b"])
    for values in ({"a": 1305, "b": 1306}, {"a": 1306, "b": 1305}):
        with pytest.raises(make_template.SourceError, match="edge disagrees"):
            measure.agree("edge", values)
    with pytest.raises(make_template.SourceError, match="found in none"):
        measure.agree("edge", {"a": None})


def test_stricter_takes_the_larger_rule_in_both_orders():
    assert make_template.stricter(0.07, "c4m", 0.18, "kit") == (0.18, "kit, stricter than c4m (0.07)")
    assert make_template.stricter(0.18, "kit", 0.07, "c4m") == (0.18, "kit, stricter than c4m (0.07)")


@pytest.mark.parametrize("order", [1, -1])
def test_diffusion_envelope_picks_extremes(order):
    cells = {
        "low": [("n", 195, 885), ("p", 1485, 2485)],
        "tall": [("n", 235, 1015), ("p", 1485, 2585)],
        "bare": [],
    }
    items = make_template.diffusion_envelope(dict(list(cells.items())[::order]))
    assert items["ndiff_y_low"][0] == 195
    assert items["ndiff_max_height"][0] == 780
    assert items["pdiff_y_high"][0] == 2585
    assert items["pdiff_max_height"][0] == 1100
    assert "bare" not in items["ndiff_y_low"][1]


# reader

def test_reader_values_and_layers():
    table = template.load()
    assert table.value("cell_height") == 2.72
    assert table.value("li_space") == 0.17
    assert table.layer("met1") == (68, 20)
    assert table.source("pin_min_width").startswith("design choice:")


def test_reader_missing_key():
    table = template.load()
    with pytest.raises(template.TemplateError, match="no template or rule item named 'rail_width'"):
        table.value("rail_width")
    with pytest.raises(template.TemplateError, match="no layer item named 'met9'"):
        table.layer("met9")


def test_reader_missing_file(tmp_path):
    with pytest.raises(template.TemplateError, match="file not found"):
        template.load(tmp_path / "template.toml")


def test_reader_garbled_file():
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(CASES / "template_garbled.toml")


def test_reader_item_without_source():
    with pytest.raises(template.TemplateError, match="cell_height is not a"):
        template.load(CASES / "template_no_source.toml")

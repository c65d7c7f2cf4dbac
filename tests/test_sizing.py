import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dense_pulse import schematic, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "sizing"
TABLE = ROOT / "cells" / "msnor4f" / "dp_msnor4f_1.sizes.toml"
SCHEMATIC = ROOT / "cells" / "msnor4f" / "dp_msnor4f_1.spice"
UNIT_PMOS = ROOT / "tech" / "unit_pmos.toml"


def family(name):
    return {module.__name__: module for module in sizing.family_modules()}[f"cells.{name}.sizer"]


def unit_record():
    return tomllib.loads(UNIT_PMOS.read_text())


def committed_devices():
    return {device["name"]: device for device in tomllib.loads(TABLE.read_text())["device"]}


# keeper

def test_keeper_exactly_at_minimum_is_logged_as_tie():
    log = []
    assert sizing.keeper_width(4200, "cell MK", log) == 420
    assert log == ["cell MK: minimum by a tie, 10 % of the fought 4.20 um gives exactly "
                   "the minimum device 0.42 um"]


def test_keeper_just_above_minimum_follows_rule():
    log = []
    assert sizing.keeper_width(4250, "cell MK", log) == 425
    assert log == []


def test_keeper_just_below_minimum_takes_minimum():
    log = []
    assert sizing.keeper_width(4190, "cell MK", log) == 420
    assert log == ["cell MK: minimum wins, 10 % of the fought 4.19 um gives 0.419 um, "
                   "under the minimum device 0.42 um"]


def test_keeper_rounds_up_to_grid():
    assert sizing.keeper_width(4210, "cell MK", []) == 425


# footer

def test_footer_just_under_half_is_raised():
    assert sizing.footer_width(1255, [630] * 4) == 1260


def test_footer_at_half_is_kept():
    assert sizing.footer_width(1260, [630] * 4) == 1260


def test_footer_above_half_is_kept():
    assert sizing.footer_width(1300, [630] * 4) == 1300


# critical path

def test_critical_path_just_under_unit_is_widened():
    widened = sizing.widen_path([840, 835], 420)
    assert sizing.series_width([840, 835]) < 420
    assert sizing.series_width(widened) >= 420
    assert widened == [845, 840]


def test_critical_path_at_unit_is_kept():
    assert sizing.series_width([840, 840]) == 420
    assert sizing.widen_path([840, 840], 420) == [840, 840]
    assert sizing.widen_path([630, 1260], 420) == [630, 1260]


# skew ratio

def test_skew_floor():
    log = []
    assert sizing.skew_width(1600, 4, "cell MP", log) == 420
    assert "minimum wins" in log[0]
    log = []
    assert sizing.skew_width(1680, 4, "cell MP", log) == 420
    assert "minimum by a tie" in log[0]
    log = []
    assert sizing.skew_width(1700, 4, "cell MP", log) == 425
    assert log == []
    assert sizing.skew_width(1700, 2, "cell MP", []) == 850


# fingers

@pytest.mark.parametrize("total, limit, expected", [
    (650, 650, (1, 650)),
    (655, 650, (2, 330)),
    (1300, 650, (2, 650)),
    (1305, 650, (3, 435)),
    (1000, 1000, (1, 1000)),
    (1005, 1000, (2, 505)),
    (1380, 1000, (2, 690)),
])
def test_finger_split(total, limit, expected):
    assert sizing.split_fingers(total, limit) == expected


def test_off_grid_device_is_refused():
    device = sizing.Device("MX", "nfet_01v8", "Y", "A", "VGND", "VNB", 632, "")
    with pytest.raises(sizing.SizingError, match="off the 5 nm grid"):
        device.split()


# cell sizes

def test_msnor4f_drive_1():
    log = []
    devices = {d.name: d for d in family("msnor4f").size_msnor4f("dp_msnor4f_1", 1380, 1, log)}
    for name in ("MNA", "MNB", "MNC", "MND"):
        assert (devices[name].width, devices[name].fingers) == (630, 1)
    assert (devices["MNF"].fingers, devices["MNF"].finger_width) == (2, 630)
    assert devices["MPP"].width == 420
    for name in ("MPA", "MPB", "MPC", "MPD"):
        assert (devices[name].fingers, devices[name].finger_width) == (2, 690)
    assert any("MPP: choice" in line for line in log)
    assert any("MPP: minimum wins" in line for line in log)


def test_msnor4f_drive_2_doubles_critical_network_only():
    devices = {d.name: d for d in family("msnor4f").size_msnor4f("dp_msnor4f_2", 1380, 2, [])}
    assert devices["MNA"].width == 1260
    assert devices["MNF"].width == 2520
    assert devices["MPP"].width == 420
    assert devices["MPA"].width == 1380


def test_msnand4_drive_1():
    log = []
    devices = {d.name: d for d in family("msnand4").size_msnand4("dp_msnand4_1", 1380, 1, log)}
    for name in ("MPA", "MPB", "MPC", "MPD"):
        assert (devices[name].width, devices[name].fingers, devices[name].finger_width) == (1380, 2, 690)
        assert (devices[name].drain, devices[name].source) == ("Y", "VPWR")
    chain = [(devices[n].drain, devices[n].source) for n in ("MNA", "MNB", "MNC", "MND")]
    assert chain == [("Y", "s1"), ("s1", "s2"), ("s2", "s3"), ("s3", "VGND")]
    assert all(devices[n].width == 420 for n in ("MNA", "MNB", "MNC", "MND", "MNP", "MNI", "MPI"))
    assert (devices["MNP"].gate, devices["MNI"].drain, devices["MPI"].drain) == ("CLKB", "CLKB", "CLKB")
    assert sum("minimum by a tie" in line for line in log) == 4
    assert any("MNP: minimum wins" in line for line in log)


def test_msnand4_critical_pmos_follows_unit_pmos():
    devices = {d.name: d for d in family("msnand4").size_msnand4("dp_msnand4_1", 1490, 1, [])}
    assert devices["MPA"].width == 1490
    assert devices["MNA"].width == 420


def test_every_cell_is_listed_once():
    names = [spec.name for spec in sizing.cell_specs()]
    assert sorted(names) == ["dp_m2nand4_1", "dp_msnand4_1", "dp_msnor4f_1", "dp_msnor4f_2", "dp_pe4di_1",
                            "dp_tspcdff_1"]


def test_committed_table_matches_brief_nets():
    devices = committed_devices()
    nets = {name: (d["drain"], d["gate"], d["source"], d["bulk"]) for name, d in devices.items()}
    assert nets == {
        "MNA": ("Y", "A", "foot", "VNB"), "MNB": ("Y", "B", "foot", "VNB"),
        "MNC": ("Y", "C", "foot", "VNB"), "MND": ("Y", "D", "foot", "VNB"),
        "MNF": ("foot", "CLK", "VGND", "VNB"), "MPP": ("Y", "CLK", "VPWR", "VPB"),
        "MPA": ("k1", "A", "VPWR", "VPB"), "MPB": ("k2", "B", "k1", "VPB"),
        "MPC": ("k3", "C", "k2", "VPB"), "MPD": ("Y", "D", "k3", "VPB"),
    }
    assert tomllib.loads(TABLE.read_text())["unit_pmos"] == unit_record()["width"]


# fold estimate

def test_estimate_picks_busier_row_in_both_orders():
    assert sizing.estimate_width({"p": [1, 4, 4], "n": [6]})[0] == "p"
    assert sizing.estimate_width({"p": [6], "n": [1, 4, 4]})[0] == "n"


def test_estimate_of_msnor4f():
    # by hand: strips of 1, 4 and 4 gates are 0.72, 2.01 and 2.01 um (ends of
    # 0.06 + 0.17 + 0.055), with two gaps of 0.27 and two edges of 0.135: 5.55 um
    assert sizing.row_width([1, 4, 4]) == 5550
    assert sizing.estimate_width({"p": [1, 4, 4], "n": [6]}) == ("p", 5550, 13)


def test_fold_that_cannot_abut_is_refused():
    devices = family("msnor4f").size_msnor4f("dp_msnor4f_1", 1380, 1, [])
    spec = family("msnor4f").CELLS[0]
    broken = sizing.CellSpec(**{**spec.__dict__,
                                "p_strips": (("MPP",), ("MPA", "MPB", "MPA", "MPB"),
                                             ("MPC", "MPC", "MPD", "MPD"))})
    with pytest.raises(sizing.SizingError, match="cannot share diffusion"):
        sizing.check_fold(broken, devices)


def test_fold_missing_a_finger_is_refused():
    devices = family("msnor4f").size_msnor4f("dp_msnor4f_1", 1380, 1, [])
    spec = family("msnor4f").CELLS[0]
    broken = sizing.CellSpec(**{**spec.__dict__, "n_strips": (("MNA", "MNB", "MNC", "MND", "MNF"),)})
    with pytest.raises(sizing.SizingError, match="n row fold places fingers"):
        sizing.check_fold(broken, devices)


def test_kit_lef_width():
    assert sizing.lef_width(sizing.kit_lef(), "sky130_fd_sc_hd__nor4_1") == 2300


def test_lef_without_macro_or_size_is_refused(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO dp_msnor4f_1\n  CLASS CORE ;\nEND dp_msnor4f_1\n")
    with pytest.raises(sizing.SizingError, match="no readable SIZE line"):
        sizing.lef_width(lef, "dp_msnor4f_1")
    with pytest.raises(sizing.SizingError, match="has no macro nokit"):
        sizing.lef_width(lef, "nokit")
    with pytest.raises(sizing.SizingError, match="cannot read LEF"):
        sizing.lef_width(tmp_path / "missing.lef", "dp_msnor4f_1")


def test_off_site_width_is_refused():
    assert sizing.sites(2300, "x") == 5
    with pytest.raises(sizing.SizingError, match="not a whole number"):
        sizing.sites(2310, "x")


# unit pMOS record

def test_unit_pmos_recorded_with_hand_estimate():
    record = unit_record()
    hand = record["hand_estimate"]
    assert record["nmos_current_ua"] > 0 and hand["pmos_current_ua"] > 0
    estimate = hand["w0"] * record["nmos_current_ua"] / hand["pmos_current_ua"]
    assert hand["width"] == pytest.approx(estimate, abs=0.0005)
    assert abs(record["width"] - estimate) <= 0.1 * estimate
    assert record["below_current_ua"] < record["nmos_current_ua"] <= record["pmos_current_ua"]
    assert sizing.load_unit_pmos(UNIT_PMOS) == round(record["width"] * 1000)


def edited_record(tmp_path, change):
    record = unit_record()
    change(record)
    path = tmp_path / "unit_pmos.toml"
    path.write_text(sizing.unit_pmos_text(record))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda r: r["hand_estimate"].update(pmos_current_ua=147.77, width=1.254), "differ by more than 10 %"),
    (lambda r: r["hand_estimate"].update(pmos_current_ua=120.89, width=1.533), "differ by more than 10 %"),
    (lambda r: r["hand_estimate"].update(width=1.5), "does not follow from its currents"),
    (lambda r: r.update(nmos_current_ua=0.185374), "check the width units"),
    (lambda r: r.update(nmos_current_ua=99.999), "check the width units"),
    (lambda r: r.update(nmos_current_ua=400.001), "check the width units"),
    (lambda r: r.update(width=1.385), "not a whole 0.01 um step"),
    (lambda r: r.update(below_current_ua=190.0), "do not bracket"),
])
def test_bad_unit_pmos_record_is_refused(tmp_path, change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_unit_pmos(edited_record(tmp_path, change))


@pytest.mark.parametrize("current, width", [(147.761, 1.255), (120.90, 1.533)])
def test_hand_estimate_just_inside_ten_percent_is_kept(tmp_path, current, width):
    # 1.38 um against estimates just above 1.38 / 1.1 and just under 1.38 / 0.9
    def change(record):
        record["hand_estimate"].update(pmos_current_ua=current, width=width)
    assert sizing.load_unit_pmos(edited_record(tmp_path, change)) == 1380


def test_garbled_unit_pmos_record_is_refused(tmp_path):
    path = tmp_path / "unit_pmos.toml"
    path.write_text(UNIT_PMOS.read_text() + "width = = 1.38\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load_unit_pmos(path)
    path.write_text("\n".join(line for line in UNIT_PMOS.read_text().splitlines()
                              if not line.startswith("pmos_current_ua")))
    with pytest.raises(sizing.SizingError, match="pmos_current_ua missing"):
        sizing.load_unit_pmos(path)
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load_unit_pmos(tmp_path / "missing.toml")


def test_search_that_did_not_close_is_refused(monkeypatch, tmp_path):
    printed = {"in_n": 185.374e-6, "ip_w0": 133.735e-6, "lo": 136.0, "ip_lo": 184.3e-6,
               "hi": 138.0, "ip_hi": 186.42e-6, "steps": 12.0}
    monkeypatch.setattr(spice, "run", lambda deck, names, run_dir: printed)
    with pytest.raises(sizing.SizingError, match="did not close to one 0.01 um step in 12 steps"):
        sizing.search_unit_pmos(tmp_path)
    printed["lo"] = 137.0
    assert sizing.search_unit_pmos(tmp_path)["width"] == 1.38


@pytest.fixture(scope="session")
def unit_pmos_search():
    return sizing.search_unit_pmos(BUILD / "unit_pmos")


def test_unit_pmos_search_matches_record(unit_pmos_search):
    record = unit_record()
    assert unit_pmos_search["width"] == record["width"]
    assert unit_pmos_search["nmos_current_ua"] == pytest.approx(record["nmos_current_ua"], rel=1e-4)
    assert unit_pmos_search["pmos_current_ua"] == pytest.approx(record["pmos_current_ua"], rel=1e-4)
    assert unit_pmos_search["nmos_current_ua"] == pytest.approx(200, rel=0.25)
    assert unit_pmos_search["hand_estimate"]["difference_pct"] <= 10


# schematic

def test_schematic_lines_follow_table():
    lines = SCHEMATIC.read_text().splitlines()
    assert lines[0].startswith("* Written by `python -m dense_pulse.sizing`")
    assert lines[1] == ".subckt dp_msnor4f_1 A B C D CLK VGND VNB VPB VPWR Y"
    assert "XMNA Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15" in lines
    assert "XMNF_0 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15" in lines
    assert "XMNF_1 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15" in lines
    assert lines[-1] == ".ends"
    fingers = sum(device["fingers"] for device in committed_devices().values())
    assert len(lines) == fingers + 3


@pytest.mark.parametrize("old, new, message", [
    ('finger_w = 0.63\nrule = "footer', 'finger_w = 0.62\nrule = "footer', "do not add up"),
    ('type = "nfet_01v8"', 'type = "nfet_nokit"', "unknown type"),
    ('bulk = "VNB"', "", "key 'bulk' missing"),
    ("w = 0.63 ", "w = 0.6325 ", "not a positive whole number of nm"),
    ('outputs = ["Y"]\n', "", "outputs must be"),
    ('outputs = ["Y"]', 'outputs = ["Z"]', "outputs must be"),
    ('clocks = ["CLK"]\n', "", "clocks must be"),
    ('clocks = ["CLK"]', 'clocks = ["Y"]', "clocks must be"),
    ('clocks = ["CLK"]', 'clocks = ["PHI"]', "clocks must be"),
])
def test_bad_size_table_is_refused(old, new, message):
    text = TABLE.read_text()
    assert old in text
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.parse_table(text.replace(old, new, 1))


def test_schematic_loads_and_evaluates_with_models():
    # one instance per input case: (CLK, A, B, C, D) and the expected level of Y
    cases = [((1, 0, 0, 0, 0), 1), ((1, 1, 0, 0, 0), 0), ((1, 0, 0, 0, 1), 0),
             ((0, 1, 1, 1, 1), 1)]
    lines = ["dp_msnor4f_1 load check", spice.model_library("tt"),
             f".include {SCHEMATIC}", "vdd vdd 0 1.8", "vss vss 0 0"]
    names = []
    for k, (levels, _) in enumerate(cases):
        pins = [f"in{k}_{port}" for port in "CLK A B C D".split()]
        for pin, level in zip(pins, levels):
            lines.append(f"v{pin} {pin} 0 {1.8 * level}")
        clk, a, b, c, d = pins
        lines.append(f"X{k} {a} {b} {c} {d} {clk} vss vss vdd vdd y{k} dp_msnor4f_1")
        names.append(f"y{k}")
    lines += [".control", "op"] + [f"let y{k} = v(y{k})" for k in range(len(cases))]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", names, BUILD / "schematic_op")
    for k, (_, high) in enumerate(cases):
        if high:
            assert values[f"y{k}"] > 1.7, cases[k]
        else:
            assert values[f"y{k}"] < 0.1, cases[k]


# --check

def run_sizing(*arguments):
    return subprocess.run([sys.executable, "-m", "dense_pulse.sizing", *arguments], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def copy_outputs(tmp_path):
    (tmp_path / "tech").mkdir()
    shutil.copy(UNIT_PMOS, tmp_path / "tech")
    shutil.copytree(ROOT / "cells", tmp_path / "cells",
                    ignore=shutil.ignore_patterns("__pycache__", "layout.py"))


def test_check_passes_on_committed_outputs():
    result = run_sizing("--check")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "outputs match the rules" in result.stdout


def test_check_fails_on_changed_width(tmp_path):
    copy_outputs(tmp_path)
    table = tmp_path / "cells" / "msnor4f" / "dp_msnor4f_1.sizes.toml"
    text = table.read_text()
    table.write_text(text.replace("finger_w = 0.69", "finger_w = 0.70", 1))
    result = run_sizing("--check", "--root", str(tmp_path))
    assert result.returncode == 1
    assert "-finger_w = 0.70" in result.stdout and "+finger_w = 0.69" in result.stdout
    assert "differ from the rules" in result.stderr


def test_check_fails_on_missing_output(tmp_path):
    copy_outputs(tmp_path)
    (tmp_path / "cells" / "sizing.log").unlink()
    result = run_sizing("--check", "--root", str(tmp_path))
    assert result.returncode == 1
    assert "cells/sizing.log is missing" in result.stdout


def test_report_names_drawn_width_once_a_lef_exists(tmp_path):
    copy_outputs(tmp_path)
    (tmp_path / "cells" / "msnor4f" / "dp_msnor4f_1.lef").write_text(
        "MACRO dp_msnor4f_1\n  CLASS CORE ;\n  SIZE 5.060 BY 2.720 ;\nEND dp_msnor4f_1\n")
    report = sizing.generate(tmp_path)[Path("cells") / "sizing.md"]
    assert "| drawn layout (LEF) | 11 | 5.06 |" in report
    assert "| estimated from the p row | 13 | 5.55 |" in report
    assert "| sky130_fd_sc_hd__nor4_1 | 5 | 2.30 |" in report


def test_report_says_not_drawn_without_a_lef(tmp_path):
    copy_outputs(tmp_path)
    (tmp_path / "cells" / "msnor4f" / "dp_msnor4f_1.lef").unlink(missing_ok=True)
    report = sizing.generate(tmp_path)[Path("cells") / "sizing.md"]
    assert "| drawn layout | not drawn yet | |" in report

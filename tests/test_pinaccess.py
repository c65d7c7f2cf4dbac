import subprocess
import sys
from pathlib import Path

import pytest

from dense_pulse import pinaccess
from dense_pulse.lef import Region

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run(*lefs):
    return subprocess.run([sys.executable, "-m", "dense_pulse.pinaccess", *map(str, lefs)],
                          cwd=ROOT, capture_output=True, text=True)


def last_figure(result):
    assert result.returncode == 0, result.stderr
    last = result.stdout.strip().splitlines()[-1]
    assert last.startswith("cell_min_points = ")
    return int(last.split("=")[1])


def test_seventeen_distinct_offsets():
    offsets = [offset for _, offset in pinaccess.track_offsets()]
    assert len(set(offsets)) == 17
    assert sorted(offsets) == list(range(10, 340, 20))


def test_pin_051_wide_everywhere():
    assert last_figure(run(CASES / "lef_pin_051.lef")) == 4


def test_pin_050_wide_misses_a_placement():
    result = run(CASES / "lef_pin_050.lef")
    assert last_figure(result) == 0


@pytest.mark.parametrize("width, always", [(510, True), (500, False)])
def test_width_limit_at_every_position(width, always):
    counts = [pinaccess.pin_figure(Region.from_rects([(x, 255, x + width, 1785)]), 920)[0] for x in range(0, 400, 5)]
    assert (min(counts) >= 1) == always


def test_mirrored_placements():
    region = Region.from_rects([(100, 255, 610, 600), (100, 600, 300, 1785)])
    assert region.mirrored(920).rects() == [(310, 255, 820, 600), (620, 600, 820, 1785)]

    # with widths a multiple of 0.46 every mirrored placement sees the tracks of some unflipped one
    unflipped = {pinaccess.access_points(region, offset) for _, offset in pinaccess.track_offsets()}
    mirrored = {pinaccess.access_points(region.mirrored(920), offset) for _, offset in pinaccess.track_offsets()}
    assert mirrored == unflipped
    assert pinaccess.pin_figure(region, 920)[0] == min(unflipped)


@pytest.mark.parametrize("case", ["lef_two_pins_ab.lef", "lef_two_pins_ba.lef"])
def test_least_pin_is_picked(case):
    result = run(CASES / case)
    rows = {line.split()[1]: int(line.split()[2]) for line in result.stdout.splitlines()[1:-1]}
    assert sorted(rows.values()) == [4, 8]
    assert last_figure(result) == 4


@pytest.mark.parametrize("order", [("lef_pin_051.lef", "lef_pin_050.lef"), ("lef_pin_050.lef", "lef_pin_051.lef")])
def test_least_cell_is_picked(order):
    assert last_figure(run(*(CASES / name for name in order))) == 0


@pytest.mark.parametrize("case, message", [
    ("lef_garbled_rect.lef", "RECT needs four numbers, found 3"),
    ("lef_garbled_cut.lef", "PIN A has no END"),
    ("lef_pin_met1_only.lef", "pin A of dp_pamet1_1 has no li1 shapes"),
])
def test_bad_lef_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "cell_min_points" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.lef")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_arguments_fails():
    assert run().returncode != 0


# the netlist binds the count to the circuit that signoff simulates

def write_netlist(tmp_path, ports):
    path = tmp_path / "cell.spice"
    path.write_text(f"* test\n.subckt dp_patwoab_1 {ports}\n+ VPWR\n.ends\n")
    return path


def test_netlist_ports_match(tmp_path):
    netlist = write_netlist(tmp_path, "A B VGND VNB VPB")
    result = run("--netlist", netlist, CASES / "lef_two_pins_ab.lef")
    assert last_figure(result) >= 0


@pytest.mark.parametrize("ports", ["A VGND VPB VNB", "A B C VGND VNB VPB"])
def test_netlist_ports_differ_fails(tmp_path, ports):
    netlist = write_netlist(tmp_path, ports)
    result = run("--netlist", netlist, CASES / "lef_two_pins_ab.lef")
    assert result.returncode == 1
    assert "netlist ports and LEF pins differ" in result.stderr


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt dp_other_1 A VGND VPWR\n.ends\n")
    result = run("--netlist", netlist, CASES / "lef_two_pins_ab.lef")
    assert result.returncode == 1
    assert "no subcircuit of the LEF's cells" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("--netlist", tmp_path / "absent.spice", CASES / "lef_two_pins_ab.lef")
    assert result.returncode == 1


def test_committed_cell_against_hand_count():
    # By hand: each pin of dp_msnor4f_1 is 0.51 um wide and 0.19 um tall on the
    # track y = 1.19. A 0.17 um mcon fits on one horizontal track, and on one or
    # two vertical tracks (0.51 - 0.17 = 0.34, one pitch), so the least is 1.
    result = run(ROOT / "cells/msnor4f/dp_msnor4f_1.lef")
    assert last_figure(result) == 1
    counts = [int(line.split()[2]) for line in result.stdout.splitlines()[1:-1]]
    assert len(counts) == 6 and set(counts) == {1}

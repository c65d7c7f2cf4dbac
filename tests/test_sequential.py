import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dense_pulse import characterise, liberty, sequential, verilog
from dense_pulse.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TIMING = ROOT / "cells/tspcdff/timing.toml"
VDD = 1.8


# capture criterion

def q_wave(crossing, final, rising=True):
    """Q moving from the other rail at 20 ps per 10 % through `crossing`, ending at `final` volts."""
    time = np.linspace(0, 2e-9, 4001)
    start = 0.0 if rising else VDD
    slope = (VDD / 200e-12) * (1 if rising else -1)
    volts = start + slope * (time - (crossing - 100e-12))
    low, high = sorted((start, final))
    return time, np.clip(volts, low, high)


@pytest.mark.parametrize("final, expected", [(VDD * 0.901, True), (VDD * 0.899, False)])
def test_capture_band_on_a_rising_q(final, expected):
    time, volts = q_wave(0.5e-9, final)
    assert sequential.judge_capture(time, volts, VDD, 1, 0.4e-9, 1e-9) is expected


@pytest.mark.parametrize("final, expected", [(VDD * 0.099, True), (VDD * 0.101, False)])
def test_capture_band_on_a_falling_q(final, expected):
    time, volts = q_wave(0.5e-9, final, rising=False)
    assert sequential.judge_capture(time, volts, VDD, 0, 0.4e-9, 1e-9) is expected


@pytest.mark.parametrize("reference, expected", [(100e-12 / 1.099, True), (100e-12 / 1.101, False)])
def test_push_out_limit(reference, expected):
    # Q crosses 50 % 100 ps after the clock's 50 % point
    time, volts = q_wave(0.5e-9, VDD)
    assert sequential.judge_capture(time, volts, VDD, 1, 0.4e-9, reference) is expected


def test_no_crossing_is_no_capture():
    time = np.linspace(0, 2e-9, 101)
    assert not sequential.judge_capture(time, np.full_like(time, VDD), VDD, 1, 0.4e-9, 100e-12)


# timing description

def test_state_levels():
    assert sequential.state_levels("CLK & !D & Q", "CLK", "D", "Q") == {"CLK": 1, "D": 0, "Q": 1}
    assert sequential.state_levels("CLK & !D", "CLK", "D", "Q") is None
    assert sequential.state_levels("CLK | (D & Q)", "CLK", "D", "Q") is None
    assert sequential.state_levels("CLK & & D", "CLK", "D", "Q") is None


def test_committed_timing_reads():
    timing = sequential.read_timing(TIMING)
    assert (timing.clock, timing.data, timing.output, timing.state) == ("CLK", "D", "Q", "IQ")
    assert timing.functions == {"Q": "IQ"}
    assert len(timing.leakage) == 8
    assert sequential.is_register(TIMING)
    assert not sequential.is_register(ROOT / "cells/pe4di/timing.toml")


@pytest.mark.parametrize("levels, x, y, qb", [
    ({"CLK": 0, "D": 0, "Q": 1}, 1, 1, 0),
    ({"CLK": 0, "D": 1, "Q": 0}, 0, 1, 1),
    ({"CLK": 1, "D": 0, "Q": 0}, 1, 0, 1),
    ({"CLK": 1, "D": 1, "Q": 0}, 0, 0, 1),
    ({"CLK": 1, "D": 0, "Q": 1}, 0, 1, 0),
])
def test_storage_node_levels(levels, x, y, qb):
    nodes = sequential.read_timing(TIMING).nodes
    assert [sequential.node_level(nodes[n], levels) for n in ("x", "y", "qb")] == [x, y, qb]


@pytest.mark.parametrize("old, new, message", [
    ('next_state = "D"', 'next_state = "Q"', "next state"),
    ('kind = "register"', 'kind = "gate"', "are all needed"),
    ('"CLK & D & Q",', '"CLK & D",', "does not name one level"),
    ('D = ["!CLK", "CLK"]', 'D = ["!Q"]', "takes a level of CLK"),
    ('qb = "!Q"', 'qb = "!N"', "must be a function"),
    ('[ff]', '[ff', "cannot read"),
])
def test_bad_timing_is_refused(tmp_path, old, new, message):
    text = TIMING.read_text()
    assert old in text
    path = tmp_path / "timing.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CharacteriseError, match=message):
        sequential.read_timing(path)


def test_missing_timing_is_refused(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        sequential.read_timing(tmp_path / "timing.toml")


# searches on a bench whose cell passes above fixed thresholds

class ThresholdBench(sequential.RegisterBench):
    def __init__(self, thresholds):
        self.cell, self.data, self.thresholds = "dp_fake_1", "D", thresholds

    def pulse_passes(self, phase, value, clock_slew, width, load):
        return width >= self.thresholds[value]

    def captures(self, value, clock_slew, data_slew, load, setup=None, hold=None):
        return (setup if setup is not None else hold) >= self.thresholds[value]


@pytest.mark.parametrize("thresholds", [{0: 100e-12, 1: 150e-12}, {0: 150e-12, 1: 100e-12}])
def test_pulse_width_takes_the_longer_value(thresholds):
    width = ThresholdBench(thresholds).pulse_width("high", 0.01e-9, 1e-15)
    assert 150e-12 <= width <= 150e-12 + 3e-9 / 2 ** characterise.SEARCH_STEPS


def test_pulse_width_is_the_ramp_when_the_ramp_already_captures():
    ramp = characterise.ramp(0.5e-9)
    assert ThresholdBench({0: 100e-12, 1: 100e-12}).pulse_width("low", 0.5e-9, 1e-15) == ramp


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_lands_on_the_passing_side(kind):
    bench = ThresholdBench({0: 37e-12, 1: -20e-12})
    for value, threshold in ((0, 37e-12), (1, -20e-12)):
        found = bench.search(kind, value, 0.01e-9, 0.01e-9, 1e-15)
        assert threshold <= found <= threshold + 1.4e-9 / 2 ** characterise.SEARCH_STEPS


def test_search_refuses_a_range_that_always_passes():
    with pytest.raises(CharacteriseError, match="already passes"):
        ThresholdBench({0: -10e-9, 1: -10e-9}).search("setup", 1, 0.01e-9, 0.01e-9, 1e-15)


def test_search_refuses_a_range_that_never_passes():
    with pytest.raises(CharacteriseError, match="still fails"):
        ThresholdBench({0: 10e-9, 1: 10e-9}).search("hold", 0, 0.01e-9, 0.01e-9, 1e-15)


# capture runs on a bench whose Q rises after the timed edge and may fall again later

class LosingBench(sequential.RegisterBench):
    def __init__(self, lost_after):
        self.cell, self.clock, self.data, self.output = "dp_fake_1", "CLK", "D", "Q"
        self.vdd, self.load, self.settle_scale, self.lost_after = VDD, 0.5e-15, 1, lost_after
        self.runs = []

    def reference(self, new, clock_slew, load):
        return {"delay": 200e-12, "full": 300e-12}

    def run(self, start, edges, load, end, max_step=characterise.MAX_STEP):
        edge = [time for pin, time, _, _ in edges if pin == self.clock][-1]
        self.runs.append({"edge": edge, "end": end, "max_step": max_step})
        time = np.linspace(0, end, 200001)
        volts = np.clip((time - edge - 100e-12) * VDD / 200e-12, 0, VDD)
        if self.lost_after is not None:
            volts = np.where(time > edge + self.lost_after, 0.0, volts)
        return SimpleNamespace(time=time, q=volts)

    def q(self, wave):
        return wave.q


@pytest.mark.parametrize("move", [{"setup": 100e-12}, {"hold": -50e-12}])
def test_a_capture_runs_through_the_high_phase(move):
    bench = LosingBench(None)
    assert bench.captures(1, 0.5e-9, 0.01e-9, 0.5e-15, **move)
    run = bench.runs[-1]
    assert run["end"] >= run["edge"] + characterise.ramp(0.5e-9) / 2 + sequential.HIGH_PHASE
    assert run["max_step"] == sequential.CAPTURE_STEP


@pytest.mark.parametrize("lost_after, expected", [(5e-9, False), (0.9e-6, False), (None, True)])
def test_a_value_lost_within_the_high_phase_is_no_capture(lost_after, expected):
    assert LosingBench(lost_after).captures(1, 0.01e-9, 0.01e-9, 0.5e-15, hold=-50e-12) is expected


# Liberty and Verilog

def grid(value, step=0.0):
    return [[value + step * k for k in range(7)] for _ in range(7)]


def register_result():
    slews = [0.01e-9 * 2 ** k for k in range(7)]
    loads = [0.5e-15 * 2 ** k for k in range(7)]
    three = [[10e-12, 20e-12, 30e-12], [40e-12, 50e-12, 60e-12], [70e-12, 80e-12, 90e-12]]
    edges = {edge: {"delay": grid(delay, 10e-12), "slew": grid(50e-12), "energy": grid(2e-15)}
             for edge, delay in (("rise", 100e-12), ("fall", 150e-12))}
    pins = {pin: [{"when": when, "rise": {"energy": [1e-15] * 7, "capacitance": 2e-15, "state": when},
                   "fall": {"energy": [2e-15] * 7, "capacitance": 3e-15, "state": when}}
                  for when in whens] for pin, whens in (("CLK", ("!D", "D")), ("D", ("!CLK", "CLK")))}
    return {"cell": "dp_tspcdff_1", "corner": "tt", "kind": "register", "criterion": "a stated criterion",
            "index": {"slews": slews, "loads": loads, "constraint_slews": [0.01e-9, 0.5e-9, 1.5e-9],
                      "max_transition": 1.5e-9},
            "arcs": [{"related": "CLK", "output": "Q", "type": "rising_edge", "edges": edges}],
            "setup": {}, "constraints": {"setup": {"rise": three, "fall": three},
                                         "hold": {"rise": three, "fall": [[-v for v in r] for r in three]}},
            "pulse": {"high": [0.1e-9, 0.8e-9, 2.5e-9], "low": [0.2e-9, 0.9e-9, 2.6e-9]},
            "pins": pins, "leakage": [{"when": "CLK & D & Q", "watts": 5e-12}]}


def tt():
    return next(corner for corner in characterise.corners(ROOT) if corner.name == "tt")


@pytest.fixture
def lef_beside(tmp_path):
    """A project root whose register family has a LEF, so the writer can read the area."""
    family = tmp_path / "cells/tspcdff"
    family.mkdir(parents=True)
    shutil.copy(TIMING, family / "timing.toml")
    (family / "dp_tspcdff_1.lef").write_text("MACRO dp_tspcdff_1\n  SIZE 5.060 BY 2.720 ;\nEND dp_tspcdff_1\n")
    return tmp_path


def test_register_liberty_reads_back(lef_beside):
    text = liberty.library_text(tt(), [register_result()], lef_beside)
    cell = liberty.read(text).first("cell", "dp_tspcdff_1")
    assert text.splitlines()[1] == "/* Registers, a stated criterion */"
    assert float(cell.attributes["area"]) == pytest.approx(5.06 * 2.72, abs=1e-4)
    ff = cell.first("ff")
    assert (ff.attributes["clocked_on"], ff.attributes["next_state"]) == ("CLK", "D")
    q = cell.first("pin", "Q")
    assert q.attributes["function"] == "IQ"
    arc = q.first("timing")
    assert (arc.attributes["timing_type"], arc.attributes["timing_sense"]) == ("rising_edge", "non_unate")
    assert arc.first("cell_rise").numbers("values")[0][0] == pytest.approx(0.1)
    assert arc.first("cell_fall").numbers("values")[0][0] == pytest.approx(0.15)
    d = {t.attributes["timing_type"]: t for t in cell.first("pin", "D").all("timing")}
    assert d["hold_rising"].first("fall_constraint").numbers("values")[1][1] == pytest.approx(-0.05)
    assert d["setup_rising"].first("rise_constraint").numbers("values")[2][0] == pytest.approx(0.07)
    clock = cell.first("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    pulse = clock.first("timing")
    assert pulse.first("rise_constraint").numbers("values")[0] == pytest.approx([0.1, 0.8, 2.5])
    assert pulse.first("fall_constraint").numbers("values")[0] == pytest.approx([0.2, 0.9, 2.6])


def test_register_liberty_refuses_a_gate_result(lef_beside):
    result = register_result()
    del result["kind"]
    with pytest.raises(liberty.LibertyError, match="not that of a register"):
        liberty.library_text(tt(), [result], lef_beside)


def register_model(lef_beside, change=None):
    text = liberty.library_text(tt(), [register_result()], lef_beside)
    if change:
        text = change(text)
    library = liberty.read(text)
    return verilog.model("dp_tspcdff_1", library, ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), ("Q",))


def test_register_verilog_specify(lef_beside):
    text = register_model(lef_beside)
    assert "    always @(posedge CLK) IQ <= D;" in text
    assert "        (posedge CLK => (Q +: D)) = (0.1300, 0.1800);" in text
    assert "        $setuphold(posedge CLK, posedge D, 0.0500, 0.0500);" in text
    assert "        $setuphold(posedge CLK, negedge D, 0.0500, -0.0500);" in text
    assert "        $width(posedge CLK, 0.8000);" in text
    assert "        $width(negedge CLK, 0.9000);" in text


def test_register_verilog_needs_the_hold(lef_beside):
    def drop_hold(text):
        return text.replace('timing_type : "hold_rising"', 'timing_type : "hold_falling"')
    with pytest.raises(verilog.VerilogError, match="lacks its hold"):
        register_model(lef_beside, drop_hold)


TESTBENCH = CASES / "tb_dp_tspcdff_1.v"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["plain", "power_pins"])
def test_register_model_captures_on_the_rising_edge(tmp_path, defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"
    model = ROOT / "cells/tspcdff/dp_tspcdff_1.v"
    binary = tmp_path / "sim"
    compiled = subprocess.run(["iverilog", "-g2005", "-Wall", *defines, "-o", str(binary), str(TESTBENCH),
                               str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "PASS 8 captures" in run.stdout, run.stdout
    assert "FAIL" not in run.stdout, run.stdout

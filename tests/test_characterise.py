from pathlib import Path

import numpy as np
import pytest

from dense_pulse import characterise, logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# bisection

def test_bisect_closes_on_the_passing_side():
    limit = 123e-12
    found = characterise.bisect(lambda t: t >= limit, -1e-9, 1e-9, 10, "case")
    assert limit <= found <= limit + 2e-9 / 1024


def test_bisect_counts_its_steps():
    calls = []
    characterise.bisect(lambda t: calls.append(t) or t >= 0, -1, 1, 7, "case")
    assert len(calls) == 2 + 7


def test_bisect_just_past_each_end_of_its_range():
    # the limit sits just inside the top, then just past it
    assert characterise.bisect(lambda t: t >= 0.999, 0, 1, 10, "case") <= 1
    with pytest.raises(characterise.CharacteriseError, match="top of its range"):
        characterise.bisect(lambda t: t >= 1.001, 0, 1, 10, "case")
    with pytest.raises(characterise.CharacteriseError, match="bottom of its range"):
        characterise.bisect(lambda t: t >= -0.001, 0, 1, 10, "case")


# slowest side state

def test_pick_slowest_in_both_orders():
    assert characterise.pick_slowest([[1, 1, 1], [2, 2, 2]]) == [1]
    assert characterise.pick_slowest([[2, 2, 2], [1, 1, 1]]) == [0]


def test_pick_slowest_keeps_a_probe_winner_past_the_margin():
    ps = 1e-12
    # the middle winner is 100 ps; a state 1.5 ps slower at the first probe is kept
    assert characterise.pick_slowest([[100 * ps, 100 * ps, 100 * ps],
                                      [101.5 * ps, 99 * ps, 99 * ps]]) == [0, 1]
    # one only 0.9 ps slower is within the margin and left out
    assert characterise.pick_slowest([[100 * ps, 100 * ps, 100 * ps],
                                      [100.9 * ps, 99 * ps, 99 * ps]]) == [0]


def test_pick_slowest_margin_is_a_share_on_long_delays():
    ps = 1e-12
    # at 1 ns, 1 % is 10 ps: 9 ps slower is close, 11 ps slower is not
    assert characterise.pick_slowest([[1000 * ps] * 3, [999 * ps, 999 * ps, 1009 * ps]]) == [0]
    assert characterise.pick_slowest([[1000 * ps] * 3, [999 * ps, 999 * ps, 1011 * ps]]) == [0, 1]


def test_pick_slowest_needs_measurements():
    with pytest.raises(characterise.CharacteriseError):
        characterise.pick_slowest([])


# index of the kit's tables

def test_kit_index_of_a_small_library():
    index = characterise.kit_index((CASES / "kit_index_small.lib").read_text(),
                                   "sky130_fd_sc_hd__nor4_1", "case")
    assert index["slews"][0] == pytest.approx(0.01e-9)
    assert index["loads"][-1] == pytest.approx(0.037e-12)
    assert index["constraint_slews"] == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
    assert index["max_transition"] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("name, cell, message", [
    ("kit_index_falling.lib", "sky130_fd_sc_hd__nor4_1", "does not rise"),
    ("kit_index_garbled.lib", "sky130_fd_sc_hd__nor4_1", "not a list of numbers"),
    ("kit_index_small.lib", "nokit_nor4_1", "has no cell nokit_nor4_1"),
    ("kit_index_no_limit.lib", "sky130_fd_sc_hd__nor4_1", "no max_transition"),
])
def test_bad_kit_index_is_refused(name, cell, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.kit_index((CASES / name).read_text(), cell, name)


def test_kit_index_of_the_kit_counterparts():
    for corner in characterise.corners(ROOT):
        text = characterise.kit_lib_path(corner).read_text()
        index = characterise.kit_index(text, "sky130_fd_sc_hd__nand4_1", corner.name)
        assert index["slews"][0] == pytest.approx(0.01e-9)
        assert index["loads"][0] == pytest.approx(0.5e-15)
        assert index["max_transition"] == pytest.approx(1.5e-9)


def test_corners_come_from_the_locked_limits():
    found = {corner.name: corner for corner in characterise.corners(ROOT)}
    assert (found["tt"].vdd, found["tt"].temp, found["tt"].tag) == (1.8, 25, "tt_025C_1v80")
    assert (found["ss"].vdd, found["ss"].temp, found["ss"].tag) == (1.6, 100, "ss_100C_1v60")


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="cannot read the corners"):
        characterise.corners(tmp_path)


# timing descriptions

def test_family_descriptions_read():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    nand = characterise.read_timing(ROOT / "cells" / "msnand4" / "timing.toml")
    assert nor.gate.precharged == {"Y": 1} and nand.gate.precharged == {"Y": 0}
    assert len(nor.arcs) == len(nand.arcs) == 5


@pytest.mark.parametrize("name, message", [
    ("timing_no_sense.toml", "needs a sense"),
    ("timing_unknown_pin.toml", "no inputs"),
    ("timing_no_leakage.toml", "are all needed"),
    ("timing_setup_on_clock.toml", "needs a data pin"),
    ("timing_setup_bad_edge.toml", "needs a data pin"),
    ("timing_setup_names_itself.toml", "must name only the other data pins"),
    ("timing_setup_garbled.toml", "setup of A"),
    ("timing_node_is_a_pin.toml", "clashes with a pin"),
    ("timing_pin_power_self.toml", "pins other than the other inputs"),
    ("timing_pin_power_unknown.toml", "must list the whens of an input"),
    ("timing_pin_power_garbled.toml", "pin_power of A"),
    ("missing.toml", "cannot read"),
])
def test_bad_timing_description_is_refused(name, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_timing(CASES / name)


def test_leakage_state_must_name_one_vector():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    assert characterise.state_vector(nor.gate, "CLK & A & !B & !C & !D") == (1, 1, 0, 0, 0)
    with pytest.raises(characterise.CharacteriseError, match="names 2 legal vectors"):
        characterise.state_vector(nor.gate, "CLK & A & !B & !C")


def test_data_arc_leaves_the_clock_moves_to_the_clock_arc():
    nand = characterise.read_timing(ROOT / "cells" / "msnand4" / "timing.toml")
    gate, arc = nand.gate, nand.arcs[1]
    falls = gate.candidates(arc.related, "Y", 0, arc.when)
    assert falls and all("CLK" in change.moved for change in falls)
    assert characterise.sense_filter(falls, arc, 0, "CLK") == []
    rises = characterise.sense_filter(gate.candidates(arc.related, "Y", 1, arc.when), arc, 1, "CLK")
    assert [change.moved for change in rises] == [(arc.related,)]


def test_sense_against_the_function_is_refused():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    wrong = characterise.Arc("CLK", "Y", "positive_unate")
    with pytest.raises(characterise.CharacteriseError, match="the other way"):
        characterise.sense_filter(nor.gate.candidates("CLK", "Y", 0), wrong, 0, "CLK")


# waveform files

def test_wrdata_reads():
    wave = characterise.read_wrdata(CASES / "wrdata_good.txt")
    assert wave.volts("y")[2] == pytest.approx(0.9)
    assert wave.amperes("vvpwr")[1] == pytest.approx(-1e-5)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt",
                                  "missing.txt"])
def test_bad_wrdata_is_refused(name):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_wrdata(CASES / name)


def test_ramp_matches_the_slew_thresholds():
    # a 20-80 % slew of 60 ps is a 100 ps rail-to-rail ramp
    assert characterise.ramp(60e-12) == pytest.approx(100e-12)


def test_gates_of_the_families_agree_with_logic():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    for vector in nor.gate.vectors():
        levels = dict(zip(nor.gate.inputs, vector))
        expected = 0 if levels["CLK"] and any(levels[p] for p in "ABCD") else 1
        assert nor.gate.levels(vector)["Y"] == expected
    assert isinstance(nor.gate, logic.Gate)


# constraint searches and the nodes they watch

def test_default_setups_move_each_idle_pin_to_its_idle_level():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    assert characterise.Setup("A", "fall", "!B & !C & !D") in nor.setups
    assert len(nor.setups) == 4


def test_side_state_must_be_one_vector():
    priority = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
    gate = priority.gate
    assert characterise.side_state(gate, characterise.Setup("D0", "rise", "D1 & D2 & D3 & !N")) == \
        {"D1": 1, "D2": 1, "D3": 1, "N": 0}
    with pytest.raises(characterise.CharacteriseError, match="allows 2 side states"):
        characterise.side_state(gate, characterise.Setup("D0", "rise", "D1 & D2 & D3"))
    with pytest.raises(characterise.CharacteriseError, match="allows 0 side states"):
        characterise.side_state(gate, characterise.Setup("D0", "rise", "D1 & !D1 & D2 & D3 & !N"))


def test_holding_leaves_out_what_the_final_levels_move():
    priority = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
    final = {"CLK": 1, "D0": 1, "D1": 1, "D2": 1, "D3": 1, "N": 0}
    assert characterise.holding(priority, final) == {
        "EP1": 0, "EP2": 0, "EP3": 0, "x1": 1, "x2": 1, "x3": 1}
    final = {"CLK": 1, "D0": 0, "D1": 0, "D2": 0, "D3": 0, "N": 0}
    assert characterise.holding(priority, final) == {
        "EP0": 0, "EP1": 0, "EP2": 0, "EP3": 0, "x0": 1, "x1": 1, "x2": 1, "x3": 1}


def test_holding_with_nothing_held_fails():
    nand = characterise.read_timing(ROOT / "cells" / "msnand4" / "timing.toml")
    with pytest.raises(characterise.CharacteriseError, match="no output or node"):
        characterise.holding(nand, {"CLK": 1, "A": 0, "B": 1, "C": 1, "D": 1})


# limits of the measurements

def test_pulse_width_just_either_side_of_the_ramp():
    # a 60 ps slew is a 100 ps ramp: the output's time plus half the ramp wins above 50 ps
    assert characterise.pulse_width(51e-12, 60e-12) == pytest.approx(101e-12)
    assert characterise.pulse_width(49e-12, 60e-12) == pytest.approx(100e-12)


def test_glitch_limit_just_either_side():
    assert characterise.within_glitch(0.1)
    assert not characterise.within_glitch(0.1001)


class FakeWave:
    def __init__(self, time, volts):
        self.time = np.asarray(time)
        self._volts = np.asarray(volts)

    def volts(self, node):
        return self._volts

    def amperes(self, source):
        return np.zeros_like(self.time)


class FakeBench(characterise.Bench):
    """A bench whose transients return a given waveform, with no ngspice behind it."""

    def __init__(self, shape):
        self.cell, self.vdd, self.count = "dp_fake_1", 1.8, 0
        self.inputs, self.outputs = ["CLK", "A"], ["Y"]
        self.supplies = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
        self.timing = characterise.Timing(logic.Gate(["CLK", "A"], {"Y": "!(CLK & A)"}), [], {"A": 0}, [],
                                          {"Y": "!(CLK & A)"})
        self.edges, self.measured = 2, {}
        self.relearn()
        self.shape = shape

    def transient(self, start, edges, loads, end):
        self.count += 1
        time = np.linspace(0, end, 400)
        return FakeWave(time, self.shape(time, edges))


def falling_output(time, edges):
    middle = edges[-1][1]
    return np.where(time < middle, 1.8, np.maximum(0.0, 1.8 - (time - middle) / 50e-12 * 1.8))


def test_change_measures_a_clean_fall():
    bench = FakeBench(falling_output)
    found = bench.change([(0, 0), (1, 0)], "Y", 0, 10e-12, 1e-15)
    # by hand: a 50 ps linear fall from the input's 50 % point crosses 50 % after 25 ps
    assert found["delay"] == pytest.approx(25e-12, abs=0.5e-12)
    assert bench.count == 1


def test_change_that_never_settles_fails_after_its_retries():
    bench = FakeBench(lambda time, edges: np.full_like(time, 1.0))
    with pytest.raises(characterise.CharacteriseError, match="did not settle"):
        bench.change([(0, 0), (1, 0)], "Y", 0, 10e-12, 1e-15)
    assert bench.count == characterise.RETRIES


def test_output_not_ready_before_the_move_doubles_the_settling():
    # the output is at 0 before the timed move, so it never starts from its precharged 1
    bench = FakeBench(lambda time, edges: np.zeros_like(time))
    with pytest.raises(characterise.CharacteriseError):
        bench.change([(0, 0), (1, 0)], "Y", 0, 10e-12, 1e-15)
    assert bench.settle_scale == 2 ** characterise.RETRIES and bench.tail_scale == 1


def test_outputs_that_move_together_share_one_transient():
    bench = FakeBench(falling_output)
    bench.outputs = ["Y", "Z"]
    first = bench.change([(0, 0), (1, 0)], "Y", 0, 10e-12, 1e-15)
    second = bench.change([(0, 0), (1, 0)], "Z", 0, 10e-12, 1e-15)
    assert bench.count == 1 and second == first
    bench.change([(0, 0), (1, 0)], "Z", 0, 20e-12, 1e-15)
    assert bench.count == 2


def test_energy_of_a_move_leaves_out_every_load_it_charges():
    rising = lambda time, edges: 1.8 - falling_output(time, edges)  # noqa: E731
    bench = FakeBench(rising)
    bench.outputs = ["Y", "Z"]
    found = bench.change([(0, 0), (1, 0)], "Y", 1, 10e-12, 2e-15, others=3e-15)
    # no supply current flows in the fake, so only the two loads' CV2 is taken off
    assert found["energy"] == pytest.approx(-(2e-15 + 3e-15) * 1.8 ** 2)


# a state with a data pin raised in precharge, reached both ways

def test_a_walk_from_a_raised_pin_is_also_reached_through_the_idle_precharge():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    # inputs CLK, A, B, C, D
    path = ((0, 1, 0, 0, 0), (1, 1, 0, 0, 0))
    assert characterise.through_precharge(nor, path) == ((0, 0, 0, 0, 0),) + path
    assert characterise.through_precharge(nor, ((0, 0, 0, 0, 0), (1, 0, 0, 0, 0))) is None


def test_the_idle_precharge_of_an_unfooted_gate_has_its_inputs_high():
    nand = characterise.read_timing(ROOT / "cells" / "msnand4" / "timing.toml")
    assert characterise.idle_precharge(nand) == (0, 1, 1, 1, 1)
    assert characterise.through_precharge(nand, ((0, 1, 1, 1, 1), (1, 1, 1, 1, 1))) is None


def test_a_walk_that_starts_with_the_clock_high_fails():
    nor = characterise.read_timing(ROOT / "cells" / "msnor4f" / "timing.toml")
    with pytest.raises(characterise.CharacteriseError, match="clock high"):
        characterise.through_precharge(nor, ((1, 1, 0, 0, 0), (0, 1, 0, 0, 0)))


def test_a_raised_start_is_one_away_from_the_idle_level():
    priority = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
    nand = characterise.read_timing(ROOT / "cells" / "msnand4" / "timing.toml")
    assert characterise.raised_start(priority, characterise.Setup("D3", "fall", "1"))
    assert not characterise.raised_start(priority, characterise.Setup("D0", "rise", "1"))
    assert characterise.raised_start(nand, characterise.Setup("A", "rise", "1"))


class TwoStartBench(FakeBench):
    """A bench whose fall is `raised` (delay, slew) when the walk starts idle and raises A in
    precharge, and `held` when it starts with A already high."""

    def __init__(self, held, raised):
        super().__init__(None)
        self.figures = {False: held, True: raised}

    def transient(self, start, edges, loads, end):
        self.count += 1
        raised = len(edges) == 2
        delay, slew = self.figures[raised]
        middle = edges[-1][1] + delay
        time = np.linspace(0, end, 4000)
        volts = np.clip(1.8 / 2 - (time - middle) / (slew / 0.6) * 1.8, 0.0, 1.8)
        return FakeWave(time, volts)


@pytest.mark.parametrize("held, raised", [((60e-12, 40e-12), (50e-12, 45e-12)),
                                          ((50e-12, 45e-12), (60e-12, 40e-12))])
def test_change_takes_the_larger_figure_of_either_start(held, raised):
    bench = TwoStartBench(held, raised)
    found = bench.change(((0, 1), (1, 1)), "Y", 0, 10e-12, 1e-15)
    assert bench.count == 2
    assert found["delay"] == pytest.approx(60e-12, abs=0.5e-12)
    assert found["slew"] == pytest.approx(45e-12, abs=0.5e-12)


def test_change_from_the_idle_precharge_runs_once():
    bench = TwoStartBench((60e-12, 40e-12), (50e-12, 45e-12))
    found = bench.change(((0, 0), (1, 0)), "Y", 0, 10e-12, 1e-15)
    assert bench.count == 1
    assert found["delay"] == pytest.approx(60e-12, abs=0.5e-12)


class GlitchBench:
    """Stands in for a bench in setup_holds: each start's glitch is given, and each run is counted."""

    def __init__(self, timing, raised, held):
        self.timing, self.runs = timing, []
        self.shares = {True: raised, False: held}

    def glitch(self, constraint, clock_slew, data_slew, setup, load, raised=False):
        self.runs.append(raised)
        return self.shares[raised]


@pytest.mark.parametrize("raised, held, holds, runs", [(0.05, 0.05, True, [True, False]),
                                                       (0.11, 0.05, False, [True]),
                                                       (0.05, 0.11, False, [True, False])])
def test_a_setup_holds_only_from_both_starts(raised, held, holds, runs):
    priority = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
    bench = GlitchBench(priority, raised, held)
    fall = characterise.Setup("D3", "fall", "!D0 & !D1 & !D2 & !N")
    assert characterise.setup_holds(bench, fall, 10e-12, 10e-12, 0.0, 1e-15) is holds
    assert bench.runs == runs


def test_a_setup_from_the_idle_level_has_one_start():
    priority = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
    bench = GlitchBench(priority, 0.5, 0.05)
    rise = characterise.Setup("D0", "rise", "D1 & D2 & D3 & !N")
    assert characterise.setup_holds(bench, rise, 10e-12, 10e-12, 0.0, 1e-15)
    assert bench.runs == [False]


class EdgeBench(characterise.Bench):
    """A priority-cell bench that records the edges of one glitch run, with no ngspice behind it."""

    def __init__(self):
        self.timing = characterise.read_timing(ROOT / "cells" / "pe4di" / "timing.toml")
        self.cell, self.vdd, self.count = "dp_pe4di_1", 1.8, 0
        self.inputs, self.outputs = list(self.timing.gate.inputs), ["EP0", "EP1", "EP2", "EP3"]
        self.seen = []

    def transient(self, start, edges, loads, end):
        self.seen.append((start, edges))
        time = np.linspace(0, end, 100)
        return WaveOf(time, {p: 0.0 for p in self.outputs}, 1.8)


class WaveOf:
    def __init__(self, time, levels, high):
        self.time, self.levels, self.high = time, levels, high

    def volts(self, node):
        return np.full_like(self.time, 0.0 if node.upper() in self.levels else self.high)


@pytest.mark.parametrize("raised", [False, True])
def test_the_raised_start_of_a_fall_setup_starts_idle_and_rises_in_precharge(raised):
    bench = EdgeBench()
    fall = characterise.Setup("D3", "fall", "!D0 & !D1 & !D2 & !N")
    assert bench.glitch(fall, 10e-12, 10e-12, 50e-12, 1e-15, raised) == 0.0
    start, edges = bench.seen[0]
    moves = sorted((time, level) for pin, time, level, _ in edges if pin == "D3")
    assert start["D3"] == (0.0 if raised else 1.8)
    assert [level for _, level in moves] == ([1.8, 0.0] if raised else [0.0])
    clock = next(time for pin, time, _, _ in edges if pin == "CLK")
    assert clock - moves[-1][0] == pytest.approx(50e-12)


def test_job_size_puts_the_priority_cell_before_a_nor4():
    assert characterise.job_size("dp_pe4di_1", ROOT) > characterise.job_size("dp_msnor4f_1", ROOT)
    with pytest.raises(characterise.CharacteriseError):
        characterise.job_size("dp_nokit_1", ROOT)


def test_median_index_in_any_order():
    assert characterise.median_index([3.0, 1.0, 2.0]) == 2
    assert characterise.median_index([1.0, 2.0, 3.0]) == 1
    assert characterise.median_index([4.0, 1.0, 3.0, 2.0]) == 3
    with pytest.raises(characterise.CharacteriseError):
        characterise.median_index([])

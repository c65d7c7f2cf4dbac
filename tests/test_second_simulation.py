# Liberty entries that signoff does not simulate, each against a deck of its own at tt
from pathlib import Path

import pytest

from dense_pulse import liberty, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "second"
LIBRARY = ROOT / "lib" / "dense_pulse__tt_025C_1v80.lib"
VDD = 1.8
PORTS = "A B C D CLK VGND VNB VPB VPWR Y"
NS = 1e-9


@pytest.fixture(scope="module")
def models():
    return spice.model_section("tt", BUILD / "models_tt.spice")


@pytest.fixture(scope="module")
def library():
    return liberty.read(LIBRARY.read_text(), str(LIBRARY))


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def ramp(slew):
    return slew / 0.6


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edges(start, moves):
    """PWL points of a pin that starts at `start` volts and makes (50 % time, volts, ramp) moves."""
    points, level = [(0, start)], start
    for middle, volts, length in moves:
        points += [(middle - length / 2, level), (middle + length / 2, volts)]
        level = volts
    return points


def deck(models, cell, sources, load, stop, measures):
    lines = [f"{cell} second simulation", models, ".temp 25", f'.include "{netlist(cell)}"',
             "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    for k, levels in enumerate(sources):
        nodes = []
        # each copy has supplies of its own, the n-well's VPB among them
        lines += [f"vvpwr{k} vpwr{k} 0 {VDD}", f"vvpb{k} vpb{k} 0 {VDD}"]
        for pin in PORTS.split():
            if pin in ("VPWR", "VPB"):
                nodes.append(f"{pin.lower()}{k}")
            elif pin in ("VGND", "VNB"):
                nodes.append(pin.lower())
            elif pin == "Y":
                nodes.append(f"y{k}")
            else:
                nodes.append(f"{pin.lower()}{k}")
                lines.append(f"v{pin.lower()}{k} {pin.lower()}{k} 0 {pwl(levels[pin])}")
        lines += [f"x{k} {' '.join(nodes)} {cell}", f"cload{k} y{k} 0 {load:g}"]
    lines += [".control", f"tran 1p {stop:.6g} 0 10p"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, names, folder):
    """Run a deck whose measures are named `names`; meas lines print more than the value, so
    each is printed again on its own."""
    for name in names:
        text = text.replace(f"meas tran {name} ", f"meas tran measured_{name} ")
    text = text.replace(".endc", "\n".join(f"let {name} = measured_{name}\nprint {name}" for name in names)
                        + "\n.endc")
    return spice.run(text, names, BUILD / folder)


def cell_group(library, cell):
    return library.first("cell", cell)


def timing_of(pin_group, timing_type, related=None):
    for timing in pin_group.all("timing"):
        if timing.attributes.get("timing_type") == timing_type and \
                (related is None or timing.attributes.get("related_pin") == related):
            return timing
    raise AssertionError(f"no {timing_type} timing on {pin_group.name}")


# non_seq setup: the data edge at the stated time keeps the output within 10 % of its rail,
# and the same edge a little later does not

SETUP_CASES = [("dp_msnor4f_1", "fall", 1.8, 0.0, "min", 0.9 * VDD),
               ("dp_msnand4_1", "rise", 0.0, 1.8, "max", 0.1 * VDD)]


@pytest.mark.parametrize("cell, edge, before, after, kind, bound", SETUP_CASES)
def test_setup_against_a_second_simulation(models, library, cell, edge, before, after, kind, bound):
    timing = timing_of(cell_group(library, cell).first("pin", "A"), "non_seq_setup_rising", "CLK")
    table = timing.first(f"{edge}_constraint")
    values, clock_slews, data_slews = table.numbers("values"), table.numbers("index_1")[0], table.numbers("index_2")[0]
    # the entry of largest size, where a factor of 2 is far above the search's resolution
    i, j = max(((i, j) for i in range(3) for j in range(3)), key=lambda ij: abs(values[ij[0]][ij[1]]))
    setup, clock_slew, data_slew = values[i][j] * NS, clock_slews[i] * NS, data_slews[j] * NS
    resolution = (ramp(clock_slew) + ramp(data_slew) + 1.3 * NS) / 2 ** 8
    clock_time = 8 * NS
    later = setup - 3 * resolution - 2e-12
    idle = 1.8 if cell == "dp_msnand4_1" else 0.0
    sources = []
    for lead in (setup, later, setup / 2 if setup > 0 else 2 * setup):
        levels = {pin: [(0, idle)] for pin in "BCD"}
        levels["A"] = edges(before, [(clock_time - lead, after, ramp(data_slew))])
        levels["CLK"] = edges(0.0, [(clock_time, VDD, ramp(clock_slew))])
        sources.append(levels)
    measures = [f"meas tran y{k}_{kind} {kind} v(y{k}) from={clock_time:.6g} to={clock_time + 6 * NS:.6g}"
                for k in range(3)]
    found = run(deck(models, cell, sources, 0.5e-15, clock_time + 6 * NS, measures),
                [f"y{k}_{kind}" for k in range(3)], f"setup_{cell}")
    inside = (lambda v: v >= bound) if kind == "min" else (lambda v: v <= bound)
    assert inside(found[f"y0_{kind}"]), f"stated setup {setup * 1e12:.1f} ps fails: {found}"
    assert not inside(found[f"y1_{kind}"]), f"{later * 1e12:.1f} ps still passes: {found}"
    assert not inside(found[f"y2_{kind}"]), f"a setup of half or twice passes: {found}"


# min_pulse_width: the output comes within 10 % of its rail before the end of the stated
# pulse, and not before the end of 70 % of it

@pytest.mark.parametrize("cell", ["dp_msnor4f_1", "dp_msnand4_1"])
@pytest.mark.parametrize("phase", ["high", "low"])
def test_pulse_width_against_a_second_simulation(models, library, cell, phase):
    group = cell_group(library, cell)
    timing = timing_of(group.first("pin", "CLK"), "min_pulse_width")
    table = timing.first("rise_constraint" if phase == "high" else "fall_constraint")
    width, slew = table.numbers("values")[0][0] * NS, table.numbers("index_1")[0][0] * NS
    # the pulses are characterised at the middle load of the delay tables
    load = timing_of(group.first("pin", "Y"), "combinational", "CLK").first("cell_fall").numbers(
        "index_2")[0][3] * 1e-12
    rise_at, length = 2 * NS, ramp(slew)
    sources = []
    for share in (1.0, 0.7):
        fall_at = rise_at + share * width
        if cell == "dp_msnor4f_1":
            # A stays high: CLK high evaluates Y to 0, CLK low precharges it to 1
            levels = {"A": [(0, VDD)], "B": [(0, 0)], "C": [(0, 0)], "D": [(0, 0)]}
            if phase == "high":
                levels["CLK"] = edges(0, [(rise_at, VDD, length), (fall_at, 0, length)])
            else:
                levels["CLK"] = edges(0, [(rise_at - 1 * NS, VDD, length), (rise_at, 0, length),
                                          (fall_at, VDD, length)])
        else:
            # A falls with CLK rising and rises with CLK falling, the legal extremes
            levels = {"B": [(0, VDD)], "C": [(0, VDD)], "D": [(0, VDD)]}
            if phase == "high":
                levels["CLK"] = edges(0, [(rise_at, VDD, length), (fall_at, 0, length)])
                levels["A"] = edges(VDD, [(rise_at, 0, length), (fall_at, VDD, length)])
            else:
                levels["CLK"] = edges(0, [(rise_at - 1 * NS, VDD, length), (rise_at, 0, length),
                                          (fall_at, VDD, length)])
                levels["A"] = edges(VDD, [(rise_at - 0.5 * NS, 0, length), (rise_at, VDD, length)])
        sources.append(levels)
    evaluated_low = (cell == "dp_msnor4f_1") == (phase == "high")
    kind = "min" if evaluated_low else "max"
    measures = [f"meas tran y{k} {kind} v(y{k}) from={rise_at:.6g} to={rise_at + share * width:.6g}"
                for k, share in enumerate((1.0, 0.7))]
    found = run(deck(models, cell, sources, load, rise_at + width + 2 * NS, measures), ["y0", "y1"],
                f"pulse_{cell}_{phase}")
    reached = (lambda v: v <= 0.1 * VDD) if evaluated_low else (lambda v: v >= 0.9 * VDD)
    assert reached(found["y0"]), f"{phase} pulse of {width * 1e12:.1f} ps: {found}"
    assert not reached(found["y1"]), f"70 % of the {phase} pulse suffices: {found}"


# the precharge arc of the unfooted gate, which signoff's input sequences never reach, and
# its supply energy

def test_unfooted_precharge_arc_against_a_second_simulation(models, library):
    group = cell_group(library, "dp_msnand4_1")
    timing = timing_of(group.first("pin", "Y"), "combinational", "CLK")
    assert timing.attributes["when"] == "A & B & C & D"
    table = timing.first("cell_fall")
    stated, slew, load = (table.numbers("values")[0][0] * NS, table.numbers("index_1")[0][0] * NS,
                          table.numbers("index_2")[0][0] * 1e-12)
    power = [p for p in group.first("pin", "Y").all("internal_power") if p.attributes["related_pin"] == "CLK"][0]
    stated_energy = power.first("fall_power").numbers("values")[0][0] * 1e-12
    length, quick = ramp(slew), ramp(50e-12)
    rise_at, fall_at = 1 * NS, 3 * NS
    sources = []
    # the last input low before the clock falls is each of A to D in turn
    for low in "ABCD":
        levels = {pin: [(0, VDD)] for pin in "ABCD"}
        levels[low] = edges(VDD, [(2 * NS, 0, quick), (fall_at, VDD, length)])
        levels["CLK"] = edges(0, [(rise_at, VDD, quick), (fall_at, 0, length)])
        sources.append(levels)
    measures = [f"meas tran d{k} trig v(clk{k}) val=0.9 fall=1 targ v(y{k}) val=0.9 fall=1" for k in range(4)]
    window = (fall_at - length - quick, fall_at + 2 * NS)
    measures += [f"let supply{k} = i(vvpwr{k}) + i(vvpb{k})" for k in range(4)]
    measures += [f"meas tran q{k} integ supply{k} from={window[0]:.6g} to={window[1]:.6g}" for k in range(4)]
    measures += [f"meas tran s{k} find supply{k} at={window[1]:.6g}" for k in range(4)]
    names = [f"{kind}{k}" for kind in "dqs" for k in range(4)]
    found = run(deck(models, "dp_msnand4_1", sources, load, window[1], measures), names,
                "precharge_dp_msnand4_1")
    slowest = max(range(4), key=lambda k: found[f"d{k}"])
    delay = found[f"d{slowest}"]
    assert abs(stated - delay) <= max(0.05 * delay, 2e-12), (stated, delay)
    # the slowest copy's own supply, less its standing current
    energy = -(found[f"q{slowest}"] - found[f"s{slowest}"] * (window[1] - window[0])) * VDD
    assert stated_energy == pytest.approx(energy, rel=0.2, abs=0.2e-15), (stated_energy, energy)


# the output energy of a data arc, which signoff compares only for the clock's rise and fall pair

def test_data_arc_energy_against_a_second_simulation(models, library):
    group = cell_group(library, "dp_msnor4f_1")
    power = [p for p in group.first("pin", "Y").all("internal_power") if p.attributes["related_pin"] == "A"][0]
    table = power.first("fall_power")
    stated, slew, load = (table.numbers("values")[0][0] * 1e-12, table.numbers("index_1")[0][0] * NS,
                          table.numbers("index_2")[0][0] * 1e-12)
    length, quick = ramp(slew), ramp(50e-12)
    rise_at, move_at = 1 * NS, 3 * NS
    levels = {pin: [(0, 0.0)] for pin in "BCD"}
    levels["CLK"] = edges(0, [(rise_at, VDD, quick)])
    levels["A"] = edges(0, [(move_at, VDD, length)])
    window = (move_at - length / 2 - quick, move_at + 2 * NS)
    measures = ["let supply = i(vvpwr0) + i(vvpb0)",
                f"meas tran q integ supply from={window[0]:.6g} to={window[1]:.6g}",
                f"meas tran standing find supply at={window[1]:.6g}"]
    found = run(deck(models, "dp_msnor4f_1", [levels], load, window[1], measures), ["q", "standing"],
                "energy_dp_msnor4f_1")
    energy = -(found["q"] - found["standing"] * (window[1] - window[0])) * VDD
    assert stated == pytest.approx(energy, rel=0.2, abs=0.2e-15), (stated, energy)

# The priority cell's rising setup and race figures, each against a deck of its own at tt
from pathlib import Path

import pytest

from benches import race
from dense_pulse import liberty, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "second_priority"
LIBRARY = ROOT / "lib" / "dense_pulse__tt_025C_1v80.lib"
VDD = 1.8
NS = 1e-9
CELL = "dp_pe4di_1"


@pytest.fixture(scope="module")
def models():
    return spice.model_section("tt", BUILD / "models_tt.spice")


@pytest.fixture(scope="module")
def cell():
    return liberty.read(LIBRARY.read_text(), str(LIBRARY)).first("cell", CELL)


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def rise(middle, length):
    return [(0, 0), (middle - length / 2, 0), (middle + length / 2, VDD)]


def copy(k, sources, load):
    """One instance with its own inputs; the supplies are shared."""
    lines = [f"v{pin.lower()}{k} {pin.lower()}{k} 0 {pwl(points)}" for pin, points in sources.items()]
    nodes = [f"{p.lower()}{k}" if p not in ("VGND", "VNB", "VPB", "VPWR") else p.lower()
             for p in race.PORTS]
    lines.append(f"x{k} {' '.join(nodes)} {CELL}")
    lines += [f"cload{k}_{p.lower()} {p.lower()}{k} 0 {load:g}" for p in ("EP0", "EP1", "EP2", "EP3")]
    return lines


def run(models, copies, stop, measures, folder):
    lines = [f"{CELL} second simulation", models, ".temp 25", f'.include "{netlist()}"',
             f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    for k, (sources, load) in enumerate(copies):
        lines += copy(k, sources, load)
    names = [name for name, _ in measures]
    lines += [".control", f"tran 1p {stop:.6g} 0 5p"]
    for name, text in measures:
        lines += [f"meas tran measured_{name} {text}", f"let {name} = measured_{name}", f"print {name}"]
    lines += [".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", names, BUILD / folder)


def test_rising_setup_of_d0_against_a_second_simulation(models, cell):
    # D0 at its setup keeps x1 to x3 within 10 % of VDD while D1 to D3 are high; the same edge
    # a good deal later lets x1 fall further, and much later x1 falls outright
    setups, (clock_slew, data_slew) = race.rise_setups(cell)
    setup = setups["D0"]
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    clock = 4 * NS
    load = race.lightest_load(cell, "EP1")
    copies = []
    for lead in (setup, setup - 40e-12, setup - 400e-12):
        # D1 to D3 rise with 50 ps edges 0.3 ns before the first timed edge starts, as in the
        # characteriser's search, since the charge left on the stack nodes sets the dip
        first = min(clock - lead - data_ramp / 2, clock - clock_ramp / 2)
        quick = 50e-12 / 0.6
        sources = {"CLK": rise(clock, clock_ramp), "N": [(0, 0)],
                   "D0": rise(clock - lead, data_ramp)}
        sources.update({pin: rise(first - 0.3 * NS - quick / 2, quick) for pin in ("D1", "D2", "D3")})
        copies.append((sources, load))
    stop = clock + 3 * NS
    measures = [(f"x{node}_{k}", f"min v(x{k}.{node}) from={clock:.6g} to={stop:.6g}")
                for k in range(3) for node in ("x1", "x2", "x3")]
    found = run(models, copies, stop, measures, "setup")
    at_setup = min(found[f"x{node}_0"] for node in ("x1", "x2", "x3"))
    later = min(found[f"x{node}_1"] for node in ("x1", "x2", "x3"))
    much_later = min(found[f"x{node}_2"] for node in ("x1", "x2", "x3"))
    assert at_setup >= 0.9 * VDD - 0.01
    assert later < at_setup
    assert much_later < 0.5 * VDD


def test_race_figures_against_a_second_simulation(models, cell, tmp_path):
    setups, (clock_slew, data_slew) = race.rise_setups(cell)
    waves = race.stimulus(setups, VDD, clock_slew, data_slew)
    load = race.lightest_load(cell, "EP1")
    sources = {pin: [(t * NS, v) for t, v in points] for pin, points in waves.items()}
    sources["N"] = [(0, 0)]
    rise_ns, fall_ns = race.CLOCK_NS, race.CLOCK_NS + race.EVALUATE_NS
    stop = (fall_ns + race.AFTER_NS) * NS
    window = f"from={rise_ns}n to={fall_ns}n"
    measures = [("fallen", f"when v(x0.x0)={0.1 * VDD} fall=1 from={rise_ns}n")]
    found = run(models, [(sources, load)], stop, measures, "race_when")
    until = found["fallen"]
    measures = [(f"low_{node}", f"min v(x0.{node}) from={rise_ns}n to={until:.6g}") for node in race.HELD]
    measures += [(f"high_{pin.lower()}", f"max v({pin.lower()}0) {window}") for pin in race.VICTIMS]
    found = run(models, [(sources, load)], stop, measures, "race")
    x_min = 100 * min(found[f"low_{node}"] for node in race.HELD) / VDD
    ep_peak = 100 * max(found[f"high_{pin.lower()}"] for pin in race.VICTIMS) / VDD

    header = tmp_path / "header.spice"
    header.write_text(f"{models}\n.temp 25\n")
    bench = race.measure("tt", VDD, header, netlist(), tmp_path / "run", ROOT)
    assert bench["x_min_pct"][0] == pytest.approx(x_min, abs=0.5)
    assert bench["ep_peak_pct"][0] == pytest.approx(ep_peak, abs=0.5)
    assert bench["fallen_ns"] == pytest.approx(until / NS, abs=0.01)


def test_kill_arc_against_a_second_simulation(models, cell):
    # signoff's input sequences never raise N once an EP has risen, so the kill is not
    # simulated there; N rises at the middle table entry with every D high
    ep0 = cell.first("pin", "EP0")
    arc = next(t for t in ep0.all("timing") if t.attributes["related_pin"] == "N")
    table = arc.first("cell_fall")
    slew = table.numbers("index_1")[0][3] * NS
    load = table.numbers("index_2")[0][3] * 1e-12
    expected = table.numbers("values")[3][3] * NS
    clock, kill = 2 * NS, 4 * NS
    n_ramp = slew / 0.6
    sources = {"CLK": rise(clock, 50e-12 / 0.6), "N": rise(kill, n_ramp)}
    sources.update({pin: rise(0.5 * NS, 50e-12 / 0.6) for pin in ("D0", "D1", "D2", "D3")})
    measures = [("start", f"when v(ep00)={0.9 * VDD} rise=1"),
                ("delay", f"trig v(n0) val={VDD / 2} rise=1 targ v(ep00) val={VDD / 2} fall=1")]
    found = run(models, [(sources, load)], kill + 3 * NS, measures, "kill")
    assert found["start"] < kill - n_ramp / 2
    assert found["delay"] == pytest.approx(expected, rel=0.05, abs=2e-12)

# Liberty entries of a state with a data input raised in the precharge phase of a running clock,
# each against a deck of its own on the extracted netlist at tt and ss
from pathlib import Path

import pytest

from dense_pulse import liberty, spice
from test_second_simulation import edges, netlist, pwl, ramp, timing_of
from test_tspcdff_constraints import corner_of

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "precharge_states"
NS = 1e-9
QUICK = ramp(0.05e-9)
BAND = 0.1
# the running clock: CLK is high with every data input idle (the evaluate phase before), falls
# at CLOCK_FALL, and the raised input rises RAISED_BEFORE the first timed edge starts
CLOCK_FALL = 1e-9
RAISED_BEFORE = 0.3e-9
# the later the input rises, the lower the stack nodes under it and the slower the evaluate edge,
# but the output must be back within 2 % of VDD when the clock edge starts, so the NOR4's input
# rises at the first of these leads that allows it
RAISE_LEADS = (0.3e-9, 0.6e-9, 1.2e-9, 2.4e-9)
SETTLED = 0.02
# how long past the last ramp the held nodes are watched
WATCH = 2e-9
# a setup this much shorter than the Liberty value must let a held node leave its band
SHORTER = 0.1e-9

SETUP_CELL, SETUP_PIN = "dp_pe4di_1", "D3"
SETUP_ENTRY = (2, 0)  # CLK 1.5 ns at tt and 5 ns at ss, D 0.01 ns
ARC_CELL, ARC_PIN = "dp_msnor4f_2", "A"
ARC_ENTRY = (4, 0)  # the fifth CLK slew, the lightest load

CORNERS = ["tt", "ss"]

# (figure, corner) pairs that do not meet their bar; each stays listed until it passes
MISSES = set()


def cell_group(path, cell):
    return liberty.read(Path(path).read_text(), str(path)).first("cell", cell)


def entry(timing, group, row, column):
    """(index_1, index_2, value) of one table entry, in seconds and farads where the Liberty's
    units are ns and pF."""
    table = timing.first(group)
    return (table.numbers("index_1")[0][row], table.numbers("index_2")[0][column],
            table.numbers("values")[row][column])


def run(corner, cell, ports, sources, loads, stop, measures, folder):
    """One deck of `cell` with PWL `sources`, run in `folder`; `measures` are (name, meas text
    after its name)."""
    lines = [f"{cell} with a running clock", spice.model_section(corner.process, folder / "models.spice"),
             f".temp {corner.temp:g}", f'.include "{netlist(cell)}"',
             f"vvpwr vpwr 0 {corner.vdd}", f"vvpb vpb 0 {corner.vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}" for pin, points in sources.items()]
    lines.append(f"xdut {' '.join(p.lower() for p in ports)} {cell}")
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {load:g}" for pin, load in loads.items()]
    lines += [".control", f"tran 1p {stop:.9g} 0 5p"]
    for name, text in measures:
        lines += [f"meas tran measured_{name} {text}", f"let {name} = measured_{name}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return spice.run("\n".join(lines), [name for name, _ in measures], folder)


# the fall setup of D3: D3 rises in precharge, falls at the setup before CLK's rising 50 % point,
# and every x node must stay within 10 % of VDD and every EP within 10 % of VGND from that point

PE4DI_PORTS = ["D0", "D1", "D2", "D3", "N", "CLK", "VGND", "VNB", "VPB", "VPWR", "EP0", "EP1", "EP2", "EP3"]
X_NODES = ["x0", "x1", "x2", "x3"]
EP_PINS = ["EP0", "EP1", "EP2", "EP3"]


def setup_levels(corner, clock_slew, data_slew, setup, load, folder):
    """Lowest x and highest EP, in shares of VDD, from CLK's rising 50 % point to WATCH past the
    last ramp."""
    vdd = corner.vdd
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    clock = 4 * NS + clock_ramp / 2 + max(setup + data_ramp / 2 - clock_ramp / 2, 0)
    fall = clock - setup
    first = min(clock - clock_ramp / 2, fall - data_ramp / 2)
    rise = first - RAISED_BEFORE - QUICK / 2
    assert rise - QUICK / 2 > CLOCK_FALL + QUICK, "the raised input would rise before CLK falls"
    sources = {pin: [(0, 0.0)] for pin in ("D0", "D1", "D2", "N")}
    sources["CLK"] = edges(vdd, [(CLOCK_FALL, 0.0, QUICK), (clock, vdd, clock_ramp)])
    sources[SETUP_PIN] = edges(0.0, [(rise, vdd, QUICK), (fall, 0.0, data_ramp)])
    stop = max(clock + clock_ramp / 2, fall + data_ramp / 2) + WATCH
    measures = [(f"low_{node}", f"min v(xdut.{node}) from={clock:.9g} to={stop:.9g}") for node in X_NODES]
    measures += [(f"high_{pin.lower()}", f"max v({pin.lower()}) from={clock:.9g} to={stop:.9g}") for pin in EP_PINS]
    found = run(corner, SETUP_CELL, PE4DI_PORTS, sources, {pin: load for pin in EP_PINS}, stop, measures, folder)
    return {"x": min(found[f"low_{node}"] for node in X_NODES) / vdd,
            "ep": max(found[f"high_{pin.lower()}"] for pin in EP_PINS) / vdd}


def setup_holds(levels):
    return levels["x"] >= 1 - BAND and levels["ep"] <= BAND


@pytest.mark.parametrize("corner_name", CORNERS)
def test_fall_setup_of_d3_with_d3_raised_in_precharge(corner_name):
    corner = corner_of(corner_name)
    cell = cell_group(ROOT / corner.lib, SETUP_CELL)
    timing = timing_of(cell.first("pin", SETUP_PIN), "non_seq_setup_rising", "CLK")
    clock_slew, data_slew, setup = entry(timing, "fall_constraint", *SETUP_ENTRY)
    clock_slew, data_slew, setup = clock_slew * NS, data_slew * NS, setup * NS
    load = cell.first("pin", "EP3").first("timing").first("cell_rise").numbers("index_2")[0][0] * 1e-12
    at = setup_levels(corner, clock_slew, data_slew, setup, load, BUILD / f"setup_{corner_name}")
    shorter = setup_levels(corner, clock_slew, data_slew, setup - SHORTER, load,
                           BUILD / f"setup_shorter_{corner_name}")
    print(f"{corner_name}: D3 falls {setup * 1e12:.1f} ps before CLK (Liberty): lowest x {at['x']:.3f} VDD, "
          f"highest EP {at['ep']:.3f} VDD; {SHORTER * 1e12:.0f} ps later: lowest x {shorter['x']:.3f} VDD")
    assert not setup_holds(shorter), "the deck does not see a late D3"
    if ("setup", corner_name) in MISSES:
        assert not setup_holds(at), "listed miss now passes: take it off MISSES"
    else:
        assert setup_holds(at)


# the evaluate edge of dp_msnor4f_2 with A raised in precharge, the slowest single side state, at
# the table's fifth CLK slew and lightest load

NOR_PORTS = ["A", "B", "C", "D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]


def evaluate_edge(corner, clock_slew, load, lead, folder):
    """Delay from CLK's 50 % point to Y's last 50 % crossing and Y's 80 to 20 % time, in s, with
    A raised `lead` before the clock edge starts; None where Y is not yet precharged then."""
    vdd = corner.vdd
    clock_ramp = ramp(clock_slew)
    clock = CLOCK_FALL + QUICK + lead + 1 * NS + clock_ramp / 2
    rise = clock - clock_ramp / 2 - lead - QUICK / 2
    sources = {pin: [(0, 0.0)] for pin in ("B", "C", "D")}
    sources["CLK"] = edges(vdd, [(CLOCK_FALL, 0.0, QUICK), (clock, vdd, clock_ramp)])
    sources[ARC_PIN] = edges(0.0, [(rise, vdd, QUICK)])
    stop = clock + clock_ramp / 2 + 3 * NS
    start = clock - clock_ramp / 2
    measures = [("upper", f"when v(y)={0.8 * vdd:.6g} fall=last from={start:.9g}"),
                ("lower", f"when v(y)={0.2 * vdd:.6g} fall=last from={start:.9g}"),
                ("middle", f"when v(y)={0.5 * vdd:.6g} fall=last from={start:.9g}"),
                ("before", f"min v(y) from={start - 0.05 * NS:.9g} to={start:.9g}"),
                ("after", f"max v(y) from={stop - 0.5 * NS:.9g} to={stop:.9g}")]
    found = run(corner, ARC_CELL, NOR_PORTS, sources, {"Y": load}, stop, measures, folder)
    assert found["after"] <= SETTLED * vdd, f"Y has not fallen by the end: {found['after']:.3f} V"
    if found["before"] < (1 - SETTLED) * vdd:
        return None
    return found["middle"] - clock, found["lower"] - found["upper"]


def latest_raise(measure):
    """(lead, figures) of the first lead in RAISE_LEADS at which `measure(lead)` gives figures."""
    for lead in RAISE_LEADS:
        figures = measure(lead)
        if figures is not None:
            return lead, figures
    raise AssertionError(f"Y is not precharged {RAISE_LEADS[-1] * 1e9:g} ns after A rises")


def within(table, simulated):
    return abs(table - simulated) <= max(0.05 * simulated, 2e-12)


def bounds(table, simulated):
    """Whether a table delay is not shorter than the simulated one by more than 5 % or 2 ps; the
    table bounds the state held from a long precharge as well, so it may be longer."""
    return table >= simulated - max(0.05 * simulated, 2e-12)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_evaluate_edge_of_msnor4f_2_with_a_raised_in_precharge(corner_name):
    corner = corner_of(corner_name)
    cell = cell_group(ROOT / corner.lib, ARC_CELL)
    timing = timing_of(cell.first("pin", "Y"), "combinational", "CLK")
    clock_slew, load, transition = entry(timing, "fall_transition", *ARC_ENTRY)
    _, _, delay = entry(timing, "cell_fall", *ARC_ENTRY)
    clock_slew, load, transition, delay = clock_slew * NS, load * 1e-12, transition * NS, delay * NS
    lead, (found_delay, found_transition) = latest_raise(
        lambda lead: evaluate_edge(corner, clock_slew, load, lead, BUILD / f"edge_{corner_name}"))
    print(f"{corner_name}: CLK {clock_slew * 1e12:.1f} ps, Y on {load * 1e15:.2f} fF, A raised {lead * 1e9:g} ns "
          f"before the clock edge starts: fall_transition "
          f"{transition * 1e12:.1f} ps in the Liberty, {found_transition * 1e12:.1f} ps here; cell_fall "
          f"{delay * 1e12:.1f} ps in the Liberty, {found_delay * 1e12:.1f} ps here")
    if ("transition", corner_name) in MISSES:
        assert not within(transition, found_transition), "listed miss now passes: take it off MISSES"
    else:
        assert within(transition, found_transition)
    assert bounds(delay, found_delay)


# the checks' own parts

@pytest.mark.parametrize("x, ep, expected", [(0.91, 0.05, True), (0.89, 0.05, False), (0.95, 0.11, False),
                                             (0.95, 0.09, True)])
def test_held_nodes_must_stay_within_the_band(x, ep, expected):
    assert setup_holds({"x": x, "ep": ep}) is expected


@pytest.mark.parametrize("table, simulated, expected", [(104.9e-12, 100e-12, True), (105.1e-12, 100e-12, False),
                                                        (95.3e-12, 100e-12, True), (94.9e-12, 100e-12, False),
                                                        (21.9e-12, 20e-12, True), (22.1e-12, 20e-12, False)])
def test_a_transition_must_be_within_five_percent_or_two_ps(table, simulated, expected):
    assert within(table, simulated) is expected


@pytest.mark.parametrize("table, simulated, expected", [(95.1e-12, 100e-12, True), (94.9e-12, 100e-12, False),
                                                        (150e-12, 100e-12, True), (18.1e-12, 20e-12, True),
                                                        (17.9e-12, 20e-12, False)])
def test_a_table_delay_may_be_longer_but_not_shorter_past_the_bar(table, simulated, expected):
    assert bounds(table, simulated) is expected


def test_the_first_lead_with_y_precharged_is_taken():
    seen = []

    def measure(lead):
        seen.append(lead)
        return (1.0, 2.0) if lead >= 1e-9 else None
    assert latest_raise(measure) == (1.2e-9, (1.0, 2.0))
    assert seen == [0.3e-9, 0.6e-9, 1.2e-9]


def test_y_never_precharged_fails():
    with pytest.raises(AssertionError, match="not precharged"):
        latest_raise(lambda lead: None)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(OSError):
        cell_group(tmp_path / "absent.lib", SETUP_CELL)


def test_a_missing_timing_fails():
    cell = cell_group(ROOT / corner_of("tt").lib, SETUP_CELL)
    with pytest.raises(AssertionError, match="no non_seq_setup_rising"):
        timing_of(cell.first("pin", "EP0"), "non_seq_setup_rising", "CLK")

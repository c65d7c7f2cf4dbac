# Setup and hold of dp_tspcdff_1 at their Liberty values, with Q held through a long high phase
from pathlib import Path

import pytest

from dense_pulse import characterise, liberty, spice
from test_second_simulation import edges, pwl, ramp

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "tspcdff_constraints"
CELL = "dp_tspcdff_1"
CASE_DIR = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LOAD = 0.5e-15
BAND = 0.1
QUICK = ramp(0.05e-9)
# the clock-high stop of the retention rows
HIGH_PHASE = 1e-6
# a barely captured value can be lost several ns after the edge, so Q is read this long after
# the last ramp, and then held through the rest of the high phase
READ_AFTER = 5e-9
SETTLE = 2e-9
# at reltol 1e-4 the slow drain of y lost a 1 at ss that reltol 1e-5 and 1e-6 both keep
OPTIONS = "klu method=gear reltol=1e-6 chgtol=1e-16"

# (timing type, constraint group, captured value); a setup's D arrives from the other value and
# a hold's D leaves the captured value
KINDS = [("setup_rising", "rise_constraint", 1), ("setup_rising", "fall_constraint", 0),
         ("hold_rising", "fall_constraint", 1), ("hold_rising", "rise_constraint", 0)]
CASES = [(corner, kind, row, column) for corner in ("tt", "ss") for kind in range(len(KINDS))
         for row in range(3) for column in range(3)]

# entries at which Q does not keep the captured value; each stays listed until it passes
MISSES = set()


def corner_of(name):
    return next(corner for corner in characterise.corners(ROOT) if corner.name == name)


def constraint(path, kind):
    """(CLK slews, D slews, values) of one constraint table of D in the Liberty file `path`, in
    seconds."""
    timing_type, group, _ = KINDS[kind]
    pin = liberty.read(Path(path).read_text(), str(path)).first("cell", CELL).first("pin", "D")
    for timing in pin.all("timing"):
        if timing.attributes.get("timing_type") == timing_type:
            table = timing.first(group)
            return ([s * 1e-9 for s in table.numbers("index_1")[0]],
                    [s * 1e-9 for s in table.numbers("index_2")[0]],
                    [[v * 1e-9 for v in row] for row in table.numbers("values")])
    raise AssertionError(f"{CELL} has no {timing_type} timing on D")


def deck(corner, kind, clock_slew, data_slew, time, folder):
    """Capture the other value, then take `value` at a CLK edge with D moved `time` from the
    edge's 50 % point, and keep CLK high for HIGH_PHASE."""
    timing_type, _, value = KINDS[kind]
    vdd = corner.vdd
    other = 1 - value
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    data = [(3.5e-9, value * vdd, QUICK)] if timing_type == "hold_rising" else []
    if timing_type == "setup_rising":
        edge = 6e-9 + max(clock_ramp / 2, time + data_ramp / 2)
        data.append((edge - time, value * vdd, data_ramp))
        last = max(edge + clock_ramp / 2, edge - time + data_ramp / 2)
    else:
        edge = 6e-9 + max(clock_ramp / 2, data_ramp / 2 - time)
        data.append((edge + time, other * vdd, data_ramp))
        last = max(edge + clock_ramp / 2, edge + time + data_ramp / 2)
    clock = [(1e-9, vdd, QUICK), (2.5e-9, 0.0, QUICK), (edge, vdd, clock_ramp)]
    end = edge + clock_ramp / 2 + HIGH_PHASE
    reads = {"first": 2.4e-9, "read": last + READ_AFTER, "from": last + SETTLE}
    lines = [f"{CELL} {timing_type} of a captured {value}", spice.model_section(corner.process, folder / "models.spice"),
             f".temp {corner.temp:g}", f".option {OPTIONS}",
             f'.include "{NETLIST}"',
             f"vclk clk 0 {pwl(edges(0.0, clock))}", f"vd d 0 {pwl(edges(other * vdd, data))}",
             f"vvpwr vpwr 0 {vdd}", f"vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             f"xdut clk d vgnd vnb vpb vpwr q {CELL}", f"cq q 0 {LOAD:g}",
             ".control", f"tran 1p {end:.9g} 0 0.5n",
             f"meas tran measured_first find v(q) at={reads['first']:.9g}",
             f"meas tran measured_read find v(q) at={reads['read']:.9g}",
             f"meas tran measured_low min v(q) from={reads['from']:.9g} to={end:.9g}",
             f"meas tran measured_high max v(q) from={reads['from']:.9g} to={end:.9g}",
             "let first = measured_first", "let read = measured_read", "let low = measured_low",
             "let high = measured_high", "print first read low high", ".endc", ".end", ""]
    return "\n".join(lines)


def held(corner, kind, clock_slew, data_slew, time, folder):
    """Levels of Q, in shares of VDD: before the timed edge, READ_AFTER after the last ramp, and
    the lowest and highest through the rest of the high phase."""
    names = ["first", "read", "low", "high"]
    found = spice.run(deck(corner, kind, clock_slew, data_slew, time, folder), names, folder)
    return {name: found[name] / corner.vdd for name in names}


def worst(levels, value):
    """The level furthest from the captured value's rail."""
    return levels["low"] if value else levels["high"]


def keeps(levels, value):
    if abs(levels["first"] - (1 - value)) > BAND:
        raise AssertionError(f"the first capture of {1 - value} failed: Q at {levels['first']:.3f} VDD")
    return abs(worst(levels, value) - value) <= BAND and abs(levels["read"] - value) <= BAND


@pytest.mark.parametrize("corner_name, kind, row, column", CASES,
                         ids=[f"{c}-{KINDS[k][0]}-{KINDS[k][1].split('_')[0]}-{r}{s}" for c, k, r, s in CASES])
def test_q_keeps_the_value_at_the_liberty_constraint(corner_name, kind, row, column):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract first"
    corner = corner_of(corner_name)
    clock_slews, data_slews, values = constraint(ROOT / corner.lib, kind)
    time = values[row][column]
    folder = BUILD / f"{corner_name}_{kind}_{row}{column}"
    levels = held(corner, kind, clock_slews[row], data_slews[column], time, folder)
    value = KINDS[kind][2]
    print(f"{corner_name} {KINDS[kind][0]} {KINDS[kind][1]} CLK {clock_slews[row] * 1e9:g} ns, "
          f"D {data_slews[column] * 1e9:g} ns at {time * 1e12:.1f} ps: Q at {levels['read']:.3f} VDD "
          f"{READ_AFTER * 1e9:g} ns after the last ramp, worst {worst(levels, value):.3f} VDD to the end")
    if (corner_name, kind, row, column) in MISSES:
        assert not keeps(levels, value), "listed miss now passes: take it off MISSES"
    else:
        assert keeps(levels, value)


# the deck's own parts

@pytest.mark.parametrize("low, high, read, expected", [(0.91, 1.02, 0.95, True), (0.89, 1.02, 0.95, False),
                                                         (0.95, 1.02, 0.89, False), (0.02, 1.02, 0.95, False)])
def test_a_captured_one_must_stay_within_the_band(low, high, read, expected):
    assert keeps({"first": 0.0, "read": read, "low": low, "high": high}, 1) is expected


@pytest.mark.parametrize("low, high, read, expected", [(-0.02, 0.09, 0.05, True), (-0.02, 0.11, 0.05, False),
                                                         (-0.02, 0.05, 0.11, False), (-0.02, 0.98, 0.05, False)])
def test_a_captured_zero_must_stay_within_the_band(low, high, read, expected):
    assert keeps({"first": 1.0, "read": read, "low": low, "high": high}, 0) is expected


def test_a_failed_first_capture_is_an_error():
    with pytest.raises(AssertionError, match="first capture"):
        keeps({"first": 0.5, "read": 1.0, "low": 1.0, "high": 1.0}, 1)


def test_the_tables_read_by_kind():
    tables = [constraint(CASE_DIR / "register_constraints.lib", kind) for kind in range(len(KINDS))]
    assert [table[2][0][1] for table in tables] == pytest.approx([0.2e-9, 0.1e-9, -0.1e-9, -0.2e-9])
    assert tables[0][0] == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
    assert tables[0][1] == pytest.approx([0.02e-9, 0.6e-9, 1.6e-9])


def test_a_missing_table_fails():
    with pytest.raises(AssertionError, match="no hold_rising"):
        constraint(CASE_DIR / "register_no_hold.lib", 2)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(OSError):
        constraint(tmp_path / "absent.lib", 0)

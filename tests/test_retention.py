import importlib.util
from pathlib import Path

import pytest

from benches import retention
from dense_pulse import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "retention"
SCHEMATIC = ROOT / "cells" / "tspcdff" / "dp_tspcdff_1.spice"
VDD = 1.8

spec = importlib.util.spec_from_file_location("retention_waves", CASES / "retention_waves.py")
synthetic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synthetic)

# a short timeline keeps the synthetic waveforms small
SHORT = retention.timeline(stop_ns=20.0)


def case_index(value, phase, moved, cases=SHORT):
    return next(i for i, c in enumerate(cases)
                if (c.value, c.phase, c.moved) == (value, phase, moved))


def figures(changes=()):
    return retention.figures(synthetic.waveforms(SHORT, VDD, changes), SHORT, VDD)


# timeline and stimulus

def test_timeline_holds_every_case_once():
    cases = retention.timeline()
    assert sorted((c.value, c.phase, c.moved) for c in cases) == sorted(
        (v, p, m) for v in (0, 1) for p in ("high", "low") for m in (False, True))
    for case in cases:
        assert case.end - case.stop == 1000.0
        start, end = case.node_window()
        assert start > case.move + retention.EDGE_NS and end == case.end


def test_stimulus_rises_in_time_and_stops_the_clock():
    cases = retention.timeline()
    stimulus = retention.waves(cases, VDD)
    for points in stimulus.values():
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))

    def level(name, at):
        points = stimulus[name] + [(cases[-1].finish, stimulus[name][-1][1])]
        return retention.interpolate([t for t, _ in points], [v for _, v in points], at)

    for case in cases:
        start, end = case.node_window()
        for at in (start, (start + end) / 2, end):
            assert level("CLK", at) == (VDD if case.phase == "high" else 0.0)
            assert level("D", at) == VDD * (1 - case.value if case.moved else case.value)
        assert level("D", case.capture) == VDD * case.value


def test_deck_refuses_other_ports():
    with pytest.raises(retention.RetentionError, match="ports"):
        retention.deck(["CLK", "D", "VGND", "VPWR", "Q"], VDD, "h.spice", "n.spice", SHORT)


def test_deck_sets_small_gmin_and_step():
    text = retention.deck(["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], VDD, "h.spice",
                          "n.spice", SHORT)
    assert ".option method=gear reltol=1e-5 gmin=1e-15\n" in text
    assert f" 0 1.0n\n" in text
    assert "Cload_Q Q 0 1e-14\n" in text


# levels and the Q error, just past each limit

@pytest.mark.parametrize("volts, rail, expected", [
    (0.799 * VDD, 1, 79.9), (0.801 * VDD, 1, 80.1),
    (0.201 * VDD, 0, 79.9), (0.199 * VDD, 0, 80.1),
    (1.05 * VDD, 1, 105.0), (-0.05 * VDD, 0, 105.0),
])
def test_level_just_past_80(volts, rail, expected):
    assert retention.level_pct(volts, VDD, rail) == pytest.approx(expected, abs=1e-9)


def test_bad_rail_or_vdd_fails():
    with pytest.raises(retention.RetentionError, match="rail"):
        retention.level_pct(1.0, VDD, "high")
    with pytest.raises(retention.RetentionError, match="VDD"):
        retention.level_pct(1.0, 0.0, 1)


@pytest.mark.parametrize("volts, least", [(0.799 * VDD, 79.9), (0.801 * VDD, 80.1)])
def test_dip_of_a_node_held_high_is_read(volts, least):
    found = figures([(case_index(0, "low", False), "qb", 5.0, volts)])
    assert found["node_min_pct"][0] == pytest.approx(least)
    assert found["node_min_pct"][1] == "qb"


@pytest.mark.parametrize("volts, least", [(0.201 * VDD, 79.9), (0.199 * VDD, 80.1)])
def test_rail_is_the_level_at_the_window_start(volts, least):
    # y is discharged while CLK is high after capturing 0, so a rise of y is its droop
    found = figures([(case_index(0, "high", False), "y", 5.0, volts)])
    assert found["node_min_pct"][0] == pytest.approx(least)
    assert found["node_min_pct"][1] == "y"


@pytest.mark.parametrize("value, volts, errors", [
    (1, 0.899 * VDD, 1), (1, 0.901 * VDD, 0),
    (0, 0.101 * VDD, 1), (0, 0.099 * VDD, 0),
])
def test_q_error_just_past_10_percent(value, volts, errors):
    found = figures([(case_index(value, "low", True), "Q", 5.0, volts)])
    assert found["q_errors"] == errors


def test_q_error_counts_cases_not_points():
    index = case_index(1, "high", True)
    found = figures([(index, "Q", 1.0, 0.0), (index, "Q", 6.0, 0.0),
                     (case_index(0, "low", False), "Q", 2.0, VDD)])
    assert found["q_errors"] == 2


def test_q_is_read_from_the_stop_edge_of_a_low_stop():
    # 1 ns after CLK falls, before the node window opens
    index = case_index(0, "low", False)
    offset = SHORT[index].stop + 1.0 - SHORT[index].node_window()[0]
    assert figures([(index, "Q", offset, 0.5 * VDD)])["q_errors"] == 1


def test_q_switching_at_the_capture_edge_is_no_error():
    # the capture edge of a high stop begins the stop, and Q has settled 1.5 ns later
    index = case_index(1, "high", False)
    offset = SHORT[index].capture + 1.0 - SHORT[index].node_window()[0]
    assert figures([(index, "Q", offset, 0.5 * VDD)])["q_errors"] == 0
    assert figures([(index, "Q", offset + 1.0, 0.5 * VDD)])["q_errors"] == 1


def test_dip_before_the_node_window_is_left_out():
    found = figures([(case_index(1, "low", False), "qb", -1.0, 0.5 * VDD)])
    assert found["node_min_pct"][0] == pytest.approx(100.0)


# least over nodes and cases, both orders

@pytest.mark.parametrize("first, second, node, index", [
    (0.70 * VDD, 0.75 * VDD, "x", 0),
    (0.75 * VDD, 0.70 * VDD, "qb", 1),
])
def test_least_over_nodes_and_cases(first, second, node, index):
    cases = [case_index(0, "high", False), case_index(0, "low", True)]
    found = figures([(cases[0], "x", 3.0, first), (cases[1], "qb", 7.0, second)])
    least, where, case = found["node_min_pct"]
    assert least == pytest.approx(70.0)
    assert (where, case) == (node, SHORT[cases[index]])


@pytest.mark.parametrize("order", [("y", "qb"), ("qb", "y")])
def test_least_over_nodes_of_one_case(order):
    index = case_index(0, "low", False)
    found = figures([(index, order[0], 3.0, 0.85 * VDD), (index, order[1], 4.0, 0.83 * VDD)])
    assert found["node_min_pct"][:2] == (pytest.approx(83.0), order[1])


def test_ideal_register_reads_full_levels():
    found = figures()
    assert found["q_errors"] == 0
    assert found["node_min_pct"][0] == pytest.approx(100.0)
    assert len(found["levels"]) == 8 * 3


# waveforms that can't be measured

def test_wide_step_in_the_stop_fails():
    found = synthetic.waveforms(SHORT, VDD)
    times, volts = found["x"]
    start, end = SHORT[3].node_window()
    keep = [i for i, t in enumerate(times) if not start + 4.0 < t < start + 6.0]
    found["x"] = ([times[i] for i in keep], [volts[i] for i in keep])
    with pytest.raises(retention.RetentionError, match="time step of 2 ns"):
        retention.figures(found, SHORT, VDD)


def test_step_of_exactly_one_ns_passes():
    found = synthetic.waveforms(SHORT, VDD)
    for name, (times, volts) in found.items():
        keep = [i for i, t in enumerate(times) if t == int(t)]
        found[name] = ([times[i] for i in keep], [volts[i] for i in keep])
    assert retention.figures(found, SHORT, VDD)["q_errors"] == 0


def test_waveform_ending_early_fails():
    found = synthetic.waveforms(SHORT, VDD)
    found = {name: (times[:-40], volts[:-40]) for name, (times, volts) in found.items()}
    with pytest.raises(retention.RetentionError, match="not the window"):
        retention.figures(found, SHORT, VDD)


def test_missing_node_fails():
    found = synthetic.waveforms(SHORT, VDD)
    del found["qb"]
    with pytest.raises(retention.RetentionError, match="no waveform of qb"):
        retention.figures(found, SHORT, VDD)


def test_wave_file_reads_back(tmp_path):
    found = synthetic.waveforms(SHORT, VDD, [(case_index(0, "low", False), "qb", 5.0, 1.5)])
    points = synthetic.write(tmp_path / "wave.txt", found)
    read = retention.read_wave(tmp_path / "wave.txt", points)
    figures_read = retention.figures(read, SHORT, VDD)
    assert figures_read["node_min_pct"][:2] == (pytest.approx(100 * 1.5 / VDD), "qb")


@pytest.mark.parametrize("name, points, message", [
    ("retention_garbled.txt", 3, "garbled value"),
    ("retention_nan.txt", 3, "garbled row"),
    ("retention_short_row.txt", 3, "garbled row"),
    ("retention_no_qb.txt", 3, "columns"),
    ("retention_two_rows.txt", 4, "2 rows, but ngspice counted 4"),
    ("retention_missing.txt", 3, "cannot read waveform"),
])
def test_bad_wave_file_fails(name, points, message):
    with pytest.raises(spice.SpiceError, match=message):
        retention.read_wave(CASES / name, points)


def test_netlist_without_the_cell_fails():
    with pytest.raises(retention.RetentionError, match="no .subckt dp_tspcdff_1"):
        retention.subckt_ports(".subckt dp_other_1 A Y\n.ends\n")
    assert retention.subckt_ports(".subckt dp_tspcdff_1 CLK D\n+ VGND Q\n.ends\n") == [
        "CLK", "D", "VGND", "Q"]


# ngspice runs on the schematic

CORNERS = {"tt": (25, 1.8), "ss": (100, 1.6)}


@pytest.fixture(scope="module", params=sorted(CORNERS))
def corner(request):
    """(name, VDD, header) with the kit's section of the corner as plain includes."""
    name = request.param
    temp, vdd = CORNERS[name]
    models = spice.model_section(name, BUILD / f"models_{name}.spice")
    path = BUILD / f"header_{name}.spice"
    path.write_text(f"{models}\n.temp {temp}\n.param vdd={vdd}\n")
    return name, vdd, path


def exposed_qb():
    """The schematic with qb brought out as a port, so a source can hold it."""
    text = SCHEMATIC.read_text()
    ports = ".subckt dp_tspcdff_1 CLK D VGND VNB VPB VPWR Q"
    assert ports + "\n" in text
    path = BUILD / "dp_tspcdff_1_qb.spice"
    path.write_text(text.replace(ports + "\n", ports + " qb\n"))
    return path


def stopped_low(header, lines, control, names, run_dir):
    """Run the cell in the stop of `captured 0, CLK low, D held` with qb held by Vqb."""
    deck = "\n".join([
        "qb of dp_tspcdff_1 with the clock stopped low",
        f".include {header}", f".include {exposed_qb()}", f".option {retention.OPTIONS}",
        "Xdut CLK D VGND VNB VPB VPWR Q qb dp_tspcdff_1",
        "VVPWR VPWR 0 {vdd}", "VVPB VPB 0 {vdd}", "VVGND VGND 0 0", "VVNB VNB 0 0",
        "VCLK CLK 0 0", "VD D 0 0", "Cload Q 0 10f", *lines,
        ".control", *control, ".endc", ".end", ""])
    return spice.run(deck, names, run_dir)


def qb_current(header, volts, run_dir):
    """Current in A that the cell drives into qb held at `volts`, at the DC operating point."""
    found = stopped_low(header, [f"Vqb qb 0 {volts:.9g}"],
                        ["op", "let cell_current = i(vqb)", "print cell_current"],
                        ("cell_current",), run_dir)
    return found["cell_current"]


def qb_capacitance(header, volts, run_dir, step=0.02, ramp_ns=20.0):
    """Capacitance of qb in F from the charging current of a slow ramp down from `volts`.

    The cell's own DC current, under 0.1 nA, is subtracted; the ramp draws about 2 nA.
    """
    ramp = (f"Vqb qb 0 PWL(0 {volts:.9g} 1n {volts:.9g} {1 + ramp_ns}n {volts - step:.9g})")
    found = stopped_low(header, [ramp],
                        ["tran 10p 21n 0 0.05n", "meas tran ramp_avg avg i(vqb) from=6n to=16n",
                         "let ramp_current = ramp_avg", "print ramp_current"],
                        ("ramp_current",), run_dir)
    slope = -step / (ramp_ns * retention.NS)
    still = qb_current(header, volts - step / 2, run_dir.with_name(run_dir.name + "_still"))
    return (still - found["ramp_current"]) / slope


# Hand calculation of the droop of qb, held high with the clock stopped low (captured 0, D
# held), the node that droops most at ss. The precharge of y couples qb about 0.2 V above
# VDD, and qb drains back through the drain junctions of MPY into the n-well (12 pA at tt)
# and through MPY itself (5 pA), whose gate y is at VDD while qb is its source. That
# current falls as qb nears VDD, so we take it at the middle of a first estimate.
def test_droop_of_qb_matches_leakage_over_capacitance(corner):
    name, vdd, header = corner
    run = BUILD / name
    found = retention.measure(vdd, header, SCHEMATIC, run / "bench")
    case, _, _, first, last = next(
        entry for entry in found["levels"]
        if entry[1] == "qb" and (entry[0].value, entry[0].phase, entry[0].moved) == (0, "low", False))
    start, end = case.node_window()
    seconds = (end - start) * retention.NS
    volts = first / 100 * vdd
    droop = (first - last) / 100 * vdd

    capacitance = qb_capacitance(header, volts, run / "capacitance")
    current = qb_current(header, volts, run / "leak_start")
    estimate = -current * seconds / capacitance
    current_middle = qb_current(header, volts - estimate / 2, run / "leak_middle")
    middle = -current_middle * seconds / capacitance
    print(f"{name}: qb from {volts:.6f} V over {seconds * 1e9:.0f} ns, C {capacitance * 1e15:.3f} fF, "
          f"I {current * 1e12:.2f} pA at the start and {current_middle * 1e12:.2f} pA at the middle, "
          f"droop {estimate * 1e3:.3f} and {middle * 1e3:.3f} mV, simulated {droop * 1e3:.3f} mV")

    assert 2e-15 < capacitance < 20e-15
    assert droop > 1e-3
    assert middle == pytest.approx(droop, rel=0.3)


def test_failed_simulation_exits_nonzero(monkeypatch, capsys):
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = BUILD / "broken.spice"
    netlist.write_text(".subckt dp_tspcdff_1 CLK D VGND VNB VPB VPWR Q\n"
                       "XMNO Q qb VGND VNB nokit_nfet w=0.42 l=0.15\n.ends\n")
    header = BUILD / "header_empty.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(BUILD / "broken"))
    assert retention.main([]) == 1
    captured = capsys.readouterr()
    assert "retention bench failed" in captured.err
    assert "q_errors" not in captured.out


def test_netlist_without_a_storage_node_exits_nonzero(monkeypatch, capsys, tmp_path):
    # an extraction that renamed qb leaves the bench with a column it cannot write
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" qb ", " net7 "))
    models = spice.model_section("tt", tmp_path / "models_tt.spice")
    header = tmp_path / "header_tt.spice"
    header.write_text(f"{models}\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert retention.main([]) == 1
    assert "retention bench failed" in capsys.readouterr().err


def test_missing_environment_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert retention.main([]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err

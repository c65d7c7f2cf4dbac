from pathlib import Path

import pytest

from benches import keeper
from dense_pulse import cellinfo, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "keeper"
VDD = 1.8

SCHEMATIC_PORTS = "A B C D CLK VGND VNB VPB VPWR Y"


def steps(start, end, step=1.0):
    count = round((end - start) / step)
    return [start + i * step for i in range(count + 1)]


def flat(volts, start=0.0, end=20.0):
    times = steps(start, end)
    return times, [volts] * len(times)


def with_point(times, volts, at, value):
    """Waveform with one more point at `at` holding `value`."""
    pairs = sorted(list(zip(times, volts)) + [(at, value)])
    return [t for t, _ in pairs], [v for _, v in pairs]


# one-sided level

def test_high_lift_past_rail_counts_as_full():
    times, volts = with_point(*flat(VDD), 5.5, 1.95)
    assert keeper.window_levels(times, volts, VDD, "high", 2, 18) == (100.0, 100.0)


def test_low_lift_past_rail_counts_as_full():
    times, volts = with_point(*flat(0.0), 5.5, -0.15)
    assert keeper.window_levels(times, volts, VDD, "low", 2, 18) == (100.0, 100.0)


def test_high_dip_is_seen():
    times, volts = with_point(*flat(VDD), 7.5, 0.9)
    least, end = keeper.window_levels(times, volts, VDD, "high", 2, 18)
    assert least == pytest.approx(50.0)
    assert end == 100.0


def test_low_dip_is_seen():
    times, volts = with_point(*flat(0.0), 7.5, 0.45)
    least, end = keeper.window_levels(times, volts, VDD, "low", 2, 18)
    assert least == pytest.approx(75.0)
    assert end == 100.0


def test_dip_outside_the_window_is_ignored():
    times, volts = with_point(*flat(VDD), 1.5, 0.0)
    times, volts = with_point(times, volts, 18.5, 0.0)
    least, end = keeper.window_levels(times, volts, VDD, "high", 2, 18)
    assert (least, end) == (100.0, 100.0)


@pytest.mark.parametrize("held, rail, towards", [("high", VDD, -1), ("low", 0.0, 1)])
def test_end_level_is_taken_at_the_end_of_the_window(held, rail, towards):
    # the node ramps 0.18 V per ns towards the evaluating rail after 10 ns
    times = steps(0, 20)
    volts = [rail + towards * max(0.0, t - 10) * 0.18 for t in times]
    least, end = keeper.window_levels(times, volts, VDD, held, 2, 12.5)
    assert end == pytest.approx(75.0)
    assert least == pytest.approx(75.0)


def test_end_between_points_is_interpolated():
    times = [0.0, 1.0, 2.0]
    volts = [VDD, VDD, 0.9]
    least, end = keeper.window_levels(times, volts, VDD, "high", 0.0, 1.5)
    assert end == pytest.approx(75.0)
    assert least == pytest.approx(75.0)


# just past the spec bars and the clip

@pytest.mark.parametrize("held, volts, expected", [
    ("high", 0.799 * VDD, 79.9), ("high", 0.801 * VDD, 80.1),
    ("high", 0.949 * VDD, 94.9), ("high", 0.951 * VDD, 95.1),
    ("low", 0.201 * VDD, 79.9), ("low", 0.199 * VDD, 80.1),
    ("low", 0.051 * VDD, 94.9), ("low", 0.049 * VDD, 95.1),
    ("high", VDD + 1e-6, 100.0), ("high", VDD - 1e-6, 100.0 - 1e-4 / VDD),
    ("low", -1e-6, 100.0), ("low", 1e-6, 100.0 - 1e-4 / VDD),
])
def test_level_just_past_each_bar(held, volts, expected):
    assert keeper.held_pct(volts, VDD, held) == pytest.approx(expected, abs=1e-9)


def test_step_of_one_ns_passes_and_wider_fails():
    times = [0.0, 1.0, 2.0]
    keeper.window_levels(times, [VDD] * 3, VDD, "high", 0.0, 2.0)
    with pytest.raises(keeper.KeeperError, match="time step of 1.001 ns"):
        keeper.window_levels([0.0, 1.001, 2.0], [VDD] * 3, VDD, "high", 0.0, 2.0)


def test_window_not_covered_fails():
    with pytest.raises(keeper.KeeperError, match="not the window"):
        keeper.window_levels(*flat(VDD, end=10), VDD, "high", 2, 18)


def test_wrong_held_level_fails():
    with pytest.raises(keeper.KeeperError, match="high or low"):
        keeper.held_pct(1.0, VDD, "middle")


# least over outputs, both orders

def sagging(level):
    """Held high at VDD for 20 ns, then at `level` at 21 ns."""
    times = steps(0, 21)
    return times, [VDD] * 21 + [level]


@pytest.mark.parametrize("first, second, worst", [(1.5, 1.7, "Y0"), (1.7, 1.5, "Y1")])
def test_least_output_is_picked(first, second, worst):
    waveforms = {"Y0": sagging(first), "Y1": sagging(second)}
    figures = keeper.worst_levels(waveforms, VDD, "high", 2, 21, 20.5)
    low = min(first, second)
    assert figures["held_min_pct"] == (pytest.approx(low / VDD * 100), worst)
    assert figures["held_end_pct"] == (pytest.approx(low / VDD * 100), worst)
    assert figures["held_noise_pct"] == (pytest.approx((VDD + low) / 2 / VDD * 100), worst)


# waveform file

def write_wave(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD_WAVE = (" time            v(y0)           v(y1)\n"
             " 0.00000000e+00  1.80000000e+00  1.80000000e+00\n"
             " 1.00000000e-09  1.79000000e+00  1.70000000e+00\n")


def test_wave_file_reads(tmp_path):
    waveforms = keeper.read_wrdata(write_wave(tmp_path, GOOD_WAVE), ["Y0", "Y1"], 2)
    assert waveforms["Y1"] == ([0.0, 1.0], [1.8, 1.7])


@pytest.mark.parametrize("text, points, message", [
    (GOOD_WAVE.replace("1.70000000e+00", "1.7O000000e+00"), 2, "garbled value"),
    (GOOD_WAVE.replace("1.70000000e+00", "nan"), 2, "garbled row"),
    (GOOD_WAVE.replace("  1.70000000e+00", ""), 2, "garbled row"),
    (GOOD_WAVE, 3, "2 rows, but ngspice counted 3"),
    (GOOD_WAVE.replace("v(y1)", "v(y2)"), 2, "columns"),
    ("", 2, "empty"),
])
def test_bad_wave_file_fails(tmp_path, text, points, message):
    with pytest.raises(spice.SpiceError, match=message):
        keeper.read_wrdata(write_wave(tmp_path, text), ["Y0", "Y1"], points)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read waveform"):
        keeper.read_wrdata(tmp_path / "wave.txt", ["Y"], 2)


# ports

def test_subckt_ports_join_continuation_lines():
    text = "* x\n.subckt dp_x A B\n+ CLK Y\nM1 Y A 0 0 n\n.ends\n"
    assert keeper.subckt_ports(text, "dp_x") == ["A", "B", "CLK", "Y"]
    with pytest.raises(keeper.KeeperError, match="no .subckt dp_y"):
        keeper.subckt_ports(text, "dp_y")


def test_undriven_port_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt dp_msnor4f_1 {SCHEMATIC_PORTS}\n.ends\n")
    with pytest.raises(keeper.KeeperError, match="no drive for D"):
        keeper.measure("dp_msnor4f_1", "high", ["A", "B", "C"], VDD, "h.spice", netlist,
                       tmp_path / "run")
    with pytest.raises(keeper.KeeperError, match="E is not a port"):
        keeper.measure("dp_msnor4f_1", "high", ["A", "B", "C", "E"], VDD, "h.spice", netlist,
                       tmp_path / "run")


def test_inner_node_that_is_a_port_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt dp_msnor4f_1 {SCHEMATIC_PORTS}\n.ends\n")
    with pytest.raises(keeper.KeeperError, match="Y is a port"):
        keeper.measure("dp_msnor4f_1", "high", ["A", "B", "C", "D"], VDD, "h.spice", netlist,
                       tmp_path / "run", nodes=("foot", "Y"))


def test_deck_reads_inner_nodes_in_place_of_the_outputs():
    text = keeper.deck("dp_pe4di_1", ["D0", "CLK", "EP0"], ["D0"], ["EP0"], "high", VDD, "CLK",
                       "h.spice", "n.spice", ["xdut.x0", "xdut.x1"])
    assert "wrdata wave.txt v(xdut.x0) v(xdut.x1)\n" in text
    assert "Cload_EP0 EP0 0" in text


# ngspice runs on the schematics at tt

@pytest.fixture(scope="module")
def header():
    """The kit's tt section as plain includes, with the temperature and supply of tt."""
    models = spice.model_section("tt", BUILD / "models_tt.spice")
    path = BUILD / "header_tt.spice"
    path.write_text(f"{models}\n.temp 25\n.param vdd={VDD}\n")
    return path


def schematic(cell):
    return ROOT / "cells" / cellinfo.family_of(cell) / f"{cell}.spice"


def operating_level(cell, held, input_volts, header, run_dir):
    """Held level in % of VDD at the DC operating point with CLK = 1 and inputs at input_volts."""
    sources = [f"V{port} {port} 0 {input_volts}" for port in "ABCD"]
    deck = "\n".join([
        f"operating point of {cell}",
        f".include {header}",
        f".include {schematic(cell)}",
        f"Xdut {SCHEMATIC_PORTS} {cell}",
        f"VPWR VPWR 0 {VDD}", f"VPB VPB 0 {VDD}", "VGND VGND 0 0", "VNB VNB 0 0",
        f"VCLK CLK 0 {VDD}", *sources, "Cload Y 0 10f",
        ".control", "op", "let y_op = v(y)", "print y_op", ".endc", ".end", ""])
    volts = spice.run(deck, ("y_op",), run_dir)["y_op"]
    return 100 * (volts / VDD if held == "high" else (VDD - volts) / VDD)


# Why the footed NOR holds, at tt: one 0.63 um input at 0.45 V conducts about 12 nA
# (single-device ngspice run, about 90 mV per decade below threshold), so the four pull
# about 48 nA. The keeper stack, gates at 0.45 V as well, sources about 7 uA at a droop of
# 0.18 V, so Y should settle near 48 nA / 7 uA x 0.18 V = 1.2 mV below VDD. The operating
# point gives 1.0 mV, a level of 99.945 %.
@pytest.mark.parametrize("cell, held, input_volts", [
    ("dp_msnor4f_1", "high", 0.25 * VDD),
    ("dp_msnand4_1", "low", 0.75 * VDD),
])
def test_noise_level_matches_operating_point(header, cell, held, input_volts):
    figures = keeper.measure(cell, held, ["A", "B", "C", "D"], VDD, header, schematic(cell),
                             BUILD / f"tran_{cell}")
    steady = figures["held_noise_pct"][0]
    expected = operating_level(cell, held, input_volts, header, BUILD / f"op_{cell}")

    # compare droops from the rail, which a factor of 2 or a swapped sense moves by far more
    droop, expected_droop = 100 - steady, 100 - expected
    assert expected_droop > 0.005
    assert droop == pytest.approx(expected_droop, rel=0.1)
    assert figures["held_min_pct"][0] <= steady


def test_failed_simulation_exits_nonzero(header, monkeypatch, capsys):
    netlist = BUILD / "broken.spice"
    netlist.write_text(f".subckt dp_msnor4f_1 {SCHEMATIC_PORTS}\n"
                       "XMNA Y A VGND VNB nokit_nfet w=0.63 l=0.15\n.ends\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(BUILD / "broken"))
    assert keeper.main(["dp_msnor4f_1", "--held", "high", "--inputs", "A", "B", "C", "D"]) == 1
    captured = capsys.readouterr()
    assert "keeper bench failed" in captured.err
    assert "held_min_pct" not in captured.out


def test_missing_environment_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert keeper.main(["dp_msnor4f_1", "--held", "high", "--inputs", "A"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err

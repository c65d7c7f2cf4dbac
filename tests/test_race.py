import pytest

from benches import race
from dense_pulse import liberty, spice

VDD = 1.8
RISE, FALL = 4.0, 7.0


def columns(x0_fall_ns=4.2, dips=None, peaks=None, ep0=1.8):
    """A piecewise-linear evaluation: x0 falls through 10 % at x0_fall_ns, the held nodes dip to
    `dips` at 4.1 ns and the victims peak at `peaks` at 4.3 ns."""
    dips = dips or {"x1": 1.7, "x2": 1.75, "x3": 1.78}
    peaks = peaks or {"EP1": 0.1, "EP2": 0.05, "EP3": 0.02}
    times = [0.0, 4.0, 4.1, x0_fall_ns - 0.01, x0_fall_ns + 0.01, 4.3, 6.0, 7.0, 8.0]
    found = {"time": times}
    found["v(xdut.x0)"] = [VDD, VDD, 1.0, 0.19, 0.17, 0.0, 0.0, 0.0, VDD]
    for node, low in dips.items():
        found[f"v(xdut.{node})"] = [VDD, VDD, low, VDD, VDD, VDD, VDD, VDD, VDD]
    found["v(ep0)"] = [0, 0, 0, 0.5, 0.6, ep0, ep0, ep0, 0]
    for pin, high in peaks.items():
        found[f"v({pin.lower()})"] = [0, 0, 0, 0, 0, high, 0, 0, 0]
    return found


def test_figures_of_a_clean_race():
    found = race.figures(columns(), VDD, RISE, FALL)
    assert found["x_min_pct"][0] == pytest.approx(100 * 1.7 / 1.8)
    assert found["x_min_pct"][1] == "x1"
    assert found["ep_peak_pct"][0] == pytest.approx(100 * 0.1 / 1.8)
    assert found["ep_peak_pct"][1] == "EP1"
    assert found["fallen_ns"] == pytest.approx(4.2, abs=1e-3)


@pytest.mark.parametrize("dips, least", [
    ({"x1": 1.70, "x2": 1.60, "x3": 1.78}, "x2"),
    ({"x1": 1.60, "x2": 1.70, "x3": 1.78}, "x1"),
    ({"x1": 1.78, "x2": 1.70, "x3": 1.60}, "x3"),
])
def test_x_min_takes_the_lowest_node_in_any_order(dips, least):
    found = race.figures(columns(dips=dips), VDD, RISE, FALL)
    assert found["x_min_pct"] == (pytest.approx(100 * 1.6 / 1.8), least)


@pytest.mark.parametrize("peaks, greatest", [
    ({"EP1": 0.3, "EP2": 0.2, "EP3": 0.1}, "EP1"),
    ({"EP1": 0.1, "EP2": 0.2, "EP3": 0.3}, "EP3"),
])
def test_ep_peak_takes_the_highest_victim_in_either_order(peaks, greatest):
    found = race.figures(columns(peaks=peaks), VDD, RISE, FALL)
    assert found["ep_peak_pct"] == (pytest.approx(100 * 0.3 / 1.8), greatest)


def test_a_dip_after_x0_has_fallen_is_outside_the_window():
    # the dip of x1 sits at 4.1 ns; once x0 falls at 4.05 ns it no longer counts
    found = race.figures(columns(x0_fall_ns=4.05, dips={"x1": 1.0, "x2": 1.75, "x3": 1.78}),
                         VDD, RISE, FALL)
    assert found["x_min_pct"][0] == pytest.approx(100)
    found = race.figures(columns(x0_fall_ns=4.15, dips={"x1": 1.0, "x2": 1.75, "x3": 1.78}),
                         VDD, RISE, FALL)
    assert found["x_min_pct"] == (pytest.approx(100 * 1.0 / 1.8), "x1")


def test_x0_that_never_falls_fails():
    found = columns()
    found["v(xdut.x0)"] = [VDD] * len(found["time"])
    with pytest.raises(race.RaceError, match="did not fall"):
        race.figures(found, VDD, RISE, FALL)


def test_ep0_just_short_of_its_rail_fails():
    race.figures(columns(ep0=0.9 * VDD), VDD, RISE, FALL)
    with pytest.raises(race.RaceError, match="did not evaluate"):
        race.figures(columns(ep0=0.9 * VDD - 0.01), VDD, RISE, FALL)


def test_waveform_short_of_the_evaluation_fails():
    found = columns()
    found = {name: values[:-2] for name, values in found.items()}
    with pytest.raises(race.RaceError, match="not the evaluation"):
        race.figures(found, VDD, RISE, FALL)


def wave_file(tmp_path, rows):
    names = ["time", "v(xdut.x0)", "v(xdut.x1)", "v(xdut.x2)", "v(xdut.x3)",
             "v(ep0)", "v(ep1)", "v(ep2)", "v(ep3)"]
    path = tmp_path / "wave.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_read_wave_of_good_rows(tmp_path):
    path = wave_file(tmp_path, ["0 1.8 1.8 1.8 1.8 0 0 0 0", "1e-9 0 1.8 1.8 1.8 1.8 0 0 0"])
    found = race.read_wave(path, 2)
    assert found["time"] == [0.0, 1.0]
    assert found["v(xdut.x0)"] == [1.8, 0.0]


@pytest.mark.parametrize("rows, points, message", [
    (["0 1.8 1.8 1.8 1.8 0 0 0", "1e-9 0 1.8 1.8 1.8 1.8 0 0 0"], 2, "garbled"),
    (["0 1.8 1.8 1.8 1.8 0 0 0 0", "1e-9 0 1.8 nan 1.8 1.8 0 0 0"], 2, "garbled"),
    (["0 1.8 1.8 1.8 1.8 0 0 0 0", "1e-9 0 1.8 x 1.8 1.8 0 0 0"], 2, "garbled"),
    (["0 1.8 1.8 1.8 1.8 0 0 0 0"], 2, "ngspice counted"),
    (["1e-9 1.8 1.8 1.8 1.8 0 0 0 0", "0 0 1.8 1.8 1.8 1.8 0 0 0"], 2, "backwards"),
])
def test_read_wave_refuses_bad_files(tmp_path, rows, points, message):
    with pytest.raises(spice.SpiceError, match=message):
        race.read_wave(wave_file(tmp_path, rows), points)


def test_read_wave_of_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        race.read_wave(tmp_path / "none.txt", 2)


LIBRARY = """library (case) {
  cell ("dp_pe4di_1") {
    pin ("D0") { timing () { related_pin : "CLK"; timing_type : "non_seq_setup_rising";
      rise_constraint ("vio_3_3_1") { index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5");
        values ("1, 2, 3", "4, 0.05, 6", "7, 8, 9"); }
      fall_constraint ("vio_3_3_1") { index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5");
        values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); } } }
    pin ("D3") { timing () { related_pin : "CLK"; timing_type : "non_seq_setup_rising";
      fall_constraint ("vio_3_3_1") { index_1 ("0.01, 0.5, 1.5"); index_2 ("0.01, 0.5, 1.5");
        values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); } } }
  }
}
"""


def test_rise_setups_take_the_middle_entry_of_rise_tables_only():
    cell = liberty.read(LIBRARY).first("cell", "dp_pe4di_1")
    setups, slews = race.rise_setups(cell)
    assert setups == {"D0": pytest.approx(0.05e-9)}
    assert slews == (pytest.approx(0.5e-9), pytest.approx(0.5e-9))


def test_no_rise_setup_fails():
    cell = liberty.read(LIBRARY.replace("rise_constraint", "fall_constraint")).first("cell", "dp_pe4di_1")
    with pytest.raises(race.RaceError, match="no data pin"):
        race.rise_setups(cell)


def test_stimulus_puts_each_d_at_its_setup_and_d3_early():
    waves = race.stimulus({"D0": 50e-12, "D1": 60e-12, "D2": 70e-12}, VDD, 60e-12, 60e-12)
    # a 60 ps slew is a 100 ps ramp, so D0 starts 50 ps before its 50 % point
    assert waves["D0"][1][0] == pytest.approx(race.CLOCK_NS - 0.05 - 0.05)
    assert waves["D2"][2][0] == pytest.approx(race.CLOCK_NS - 0.07 + 0.05)
    assert waves["D3"][1][0] == pytest.approx(race.EARLY_NS)


def test_stimulus_refuses_a_setup_longer_than_the_run():
    with pytest.raises(race.RaceError, match="before the run"):
        race.stimulus({"D0": 5e-9, "D1": 0, "D2": 0}, VDD, 60e-12, 60e-12)


def test_patterns_are_the_eleven_with_two_or_more_ones():
    found = race.patterns()
    assert len(found) == 11 and "1111" in found and "1100" in found and "0011" in found
    assert "1000" not in found and "0000" not in found


def test_a_later_winner_races_only_the_nodes_above_it():
    found = columns(dips={"x1": 1.0, "x2": 1.7, "x3": 1.75})
    found["v(xdut.x1)"], found["v(xdut.x0)"] = found["v(xdut.x0)"], [VDD] * len(found["time"])
    found["v(ep1)"], found["v(ep0)"] = found["v(ep0)"], [0.4] * len(found["time"])
    result = race.figures(found, VDD, RISE, FALL, winner=1)
    assert result["x_min_pct"] == (pytest.approx(100 * 1.7 / 1.8), "x2")
    assert result["ep_peak_pct"] == (pytest.approx(100 * 0.4 / 1.8), "EP0")


def test_the_last_input_as_winner_has_no_race():
    with pytest.raises(race.RaceError, match="no node above it"):
        race.figures(columns(), VDD, RISE, FALL, winner=3)


def test_stimulus_of_a_pattern_leaves_its_zeros_low_and_its_early_pins_early():
    waves = race.stimulus({"D0": 50e-12, "D1": 60e-12, "D2": 70e-12}, VDD, 60e-12, 60e-12,
                          "0110", early=("D2",))
    assert waves["D0"] == [(0, 0)] and waves["D3"] == [(0, 0)]
    assert waves["D1"][1][0] == pytest.approx(race.CLOCK_NS - 0.06 - 0.05)
    assert waves["D2"][1][0] == pytest.approx(race.EARLY_NS)

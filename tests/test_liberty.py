import json
import re
from pathlib import Path

import pytest

from dense_pulse import characterise, liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def tt():
    return next(corner for corner in characterise.corners(ROOT) if corner.name == "tt")


def grid(value, step=0.0):
    """A 7 by 7 table that grows by `step` along each row, so the middle entry is value + 3 step."""
    return [[value + step * k for k in range(7)] for _ in range(7)]


def result(cell="dp_msnor4f_1"):
    slews = [0.01e-9 * 2 ** k for k in range(7)]
    loads = [0.5e-15 * 2 ** k for k in range(7)]
    arcs = [{"related": "CLK", "output": "Y", "sense": "negative_unate", "when": None,
             "edges": {"fall": {"delay": grid(100e-12, 10e-12), "slew": grid(50e-12), "energy": grid(2e-15),
                                "states": ["CLK=0 A=1 B=0 C=0 D=0"], "candidates": 15},
                       "rise": {"delay": grid(200e-12), "slew": grid(80e-12), "energy": grid(3e-15),
                                "states": ["CLK=1 A=1 B=0 C=0 D=0"], "candidates": 15}}}]
    for pin, others in (("A", "BCD"), ("B", "ACD"), ("C", "ABD"), ("D", "ABC")):
        arcs.append({"related": pin, "output": "Y", "sense": "negative_unate",
                     "when": "CLK & " + " & ".join(f"!{o}" for o in others),
                     "edges": {"fall": {"delay": grid(60e-12), "slew": grid(40e-12), "energy": grid(1e-15),
                                        "states": ["x"], "candidates": 1}}})
    pins = {pin: [{"when": None,
                   "rise": {"energy": [1e-15] * 7, "capacitance": 2e-15, "state": "x"},
                   "fall": {"energy": [2e-15] * 7, "capacitance": 3e-15, "state": "x"}}]
            for pin in ("CLK", "A", "B", "C", "D")}
    pins["A"].append({"when": "CLK & B", "rise": {"energy": [5e-15] * 7, "capacitance": 2e-15, "state": "y"}})
    setup = {pin: [{"edge": "fall", "when": "1", "values": [[30e-12, 40e-12, 50e-12]] * 3}] for pin in "ABCD"}
    return {"cell": cell, "corner": "tt", "index": {"slews": slews, "loads": loads,
                                                    "constraint_slews": [0.01e-9, 0.5e-9, 1.5e-9],
                                                    "max_transition": 1.5e-9},
            "arcs": arcs, "setup": setup, "pulse": {"high": [0.2e-9, 0.9e-9, 2.5e-9], "low": [0.6e-9, 1.3e-9, 2.6e-9]},
            "pins": pins, "leakage": [{"when": "!CLK & !A & !B & !C & !D", "watts": 1e-12},
                                      {"when": "CLK & A & !B & !C & !D", "watts": 3e-12}]}


def written():
    return liberty.library_text(tt(), [result()], ROOT)


def test_written_library_reads_back_with_units():
    library = liberty.read(written())
    cell = library.first("cell", "dp_msnor4f_1")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.002)
    y = cell.first("pin", "Y")
    assert y.attributes["function"] == "!(CLK & (A | B | C | D))"
    clock_arc = [t for t in y.all("timing") if t.attributes["related_pin"] == "CLK"][0]
    assert clock_arc.first("cell_fall").numbers("values")[0][0] == pytest.approx(0.1)
    assert clock_arc.first("cell_fall").numbers("index_2")[0][-1] == pytest.approx(0.032)
    a = cell.first("pin", "A")
    assert float(a.attributes["capacitance"]) == pytest.approx(0.0025)
    assert a.first("timing").attributes["timing_type"] == "non_seq_setup_rising"


def test_slew_limit_is_the_kit_counterparts():
    library = liberty.read(written())
    assert float(library.attributes["default_max_transition"]) == 1.5
    assert float(library.first("cell", "dp_msnor4f_1").first("pin", "CLK").attributes["max_transition"]) == 1.5


def test_unequal_slew_limits_are_refused():
    other = result("dp_msnor4f_2")
    other["index"]["max_transition"] = 5e-9
    with pytest.raises(liberty.LibertyError, match="slew limits"):
        liberty.library_text(tt(), [result(), other], ROOT)


def test_area_comes_from_the_committed_lef():
    cell = liberty.read(written()).first("cell", "dp_msnor4f_1")
    assert float(cell.attributes["area"]) == pytest.approx(5.98 * 2.72)


def test_output_energy_of_an_edge_that_cannot_happen_is_zero():
    y = liberty.read(written()).first("cell", "dp_msnor4f_1").first("pin", "Y")
    powers = [p for p in y.all("internal_power") if p.attributes["related_pin"] == "A"]
    assert powers[0].first("rise_power").numbers("values")[3][3] == 0
    assert powers[0].first("fall_power").numbers("values")[3][3] == pytest.approx(0.001)


@pytest.mark.parametrize("key", ["arcs", "leakage", "pins"])
def test_result_missing_a_part_is_refused(tmp_path, key):
    broken = result()
    del broken[key]
    path = tmp_path / "r.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(liberty.LibertyError, match=f"key '{key}' missing"):
        liberty.read_result(path, "dp_msnor4f_1", "tt")


def test_result_of_another_cell_or_corner_is_refused(tmp_path):
    path = tmp_path / "r.json"
    path.write_text(json.dumps(result()))
    with pytest.raises(liberty.LibertyError, match="holds dp_msnor4f_1 at tt"):
        liberty.read_result(path, "dp_msnor4f_2", "tt")
    path.write_text("{ garbled")
    with pytest.raises(liberty.LibertyError, match="not valid JSON"):
        liberty.read_result(path, "dp_msnor4f_1", "tt")


@pytest.mark.parametrize("text, message", [
    ('library ("x") { cell ("a") { area : 1; }', "not closed"),
    ('library ("x") { area : 1 }', "closing semicolon"),
    ('library ("x") { } }', "stray closing brace"),
    ('cell ("a") { }', "one library group"),
])
def test_garbled_liberty_is_refused(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(text)


def test_verilog_takes_function_and_middle_delays():
    library = liberty.read(written())
    text = verilog.model("dp_msnor4f_1", library, ["A", "B", "C", "D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"],
                         ["Y"])
    assert "assign Y = power_good ? (~(CLK & (A | B | C | D))) : 1'bx;" in text
    # by hand: the CLK arc falls in 0.1 ns plus 3 steps of 0.01 ns, and rises in 0.2 ns
    assert "(CLK => Y) = (0.2000, 0.1300);" in text
    # an arc with one edge gives it for both
    assert "(A => Y) = (0.0600, 0.0600);" in text
    assert "$setup(negedge A, posedge CLK, 0.0400);" in text


def test_verilog_of_a_cell_not_in_the_library_is_refused():
    library = liberty.read(written())
    with pytest.raises(liberty.LibertyError, match="no cell nokit_nor4_1"):
        verilog.model("nokit_nor4_1", library, ["A", "Y"], ["Y"])


def test_verilog_refuses_an_operator_it_cannot_translate():
    with pytest.raises(verilog.VerilogError, match="does not translate"):
        verilog.verilog_expression("A + B")


def test_committed_models_name_their_generator():
    for path in ROOT.glob("cells/*/dp_*.v"):
        first = path.read_text().splitlines()[0]
        assert re.search(r"written by `python -m dense_pulse.verilog`", first), path


def test_an_input_gets_one_internal_power_group_for_each_state_class():
    cell = liberty.read(written()).first("cell", "dp_msnor4f_1")
    groups = cell.first("pin", "A").all("internal_power")
    assert [g.attributes.get("when") for g in groups] == [None, "CLK & B"]
    assert groups[1].first("rise_power").numbers("values") == [[0.005] * 7]
    assert groups[1].first("fall_power").numbers("values") == [[0.0] * 7]


def test_two_setups_of_one_edge_are_refused():
    found = result()
    found["setup"]["A"].append(dict(found["setup"]["A"][0], when="B"))
    with pytest.raises(liberty.LibertyError, match="two setups of one edge"):
        liberty.library_text(tt(), [found], ROOT)


def test_rise_and_fall_setups_share_one_timing_group():
    found = result()
    found["setup"]["A"].append({"edge": "rise", "when": "B", "values": [[70e-12] * 3] * 3})
    cell = liberty.read(liberty.library_text(tt(), [found], ROOT)).first("cell", "dp_msnor4f_1")
    timing = cell.first("pin", "A").first("timing")
    assert timing.first("rise_constraint").numbers("values")[0] == [0.07] * 3
    assert timing.first("fall_constraint").numbers("values")[0] == [0.03, 0.04, 0.05]

import pytest

from dense_pulse import logic

NOR = "!(CLK & (A | B | C | D))"
NAND = "CLK & !(A & B & C & D)"
PINS = ["CLK", "A", "B", "C", "D"]


def nor_gate():
    return logic.Gate(PINS, {"Y": NOR})


def nand_gate():
    return logic.Gate(PINS, {"Y": NAND}, legal="CLK | (A & B & C & D)")


@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("A & B | C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A & (B | C)", {"A": 0, "B": 1, "C": 1}, 0),
    ("A * B + C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!(A | B) & 1", {"A": 0, "B": 0}, 1),
])
def test_expressions(text, levels, value):
    assert logic.evaluate(logic.parse(text), levels) == value


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | B)", "A $ B", "", "A B"])
def test_garbled_expression_is_refused(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_missing_level_is_refused():
    with pytest.raises(logic.LogicError, match="no level given for B"):
        logic.evaluate(logic.parse("A & B"), {"A": 1})


def test_function_naming_no_input_is_refused():
    with pytest.raises(logic.LogicError, match="no inputs"):
        logic.Gate(PINS, {"Y": "!(CLK & E)"})


def test_output_that_moves_in_precharge_is_refused():
    with pytest.raises(logic.LogicError, match="take both levels"):
        logic.Gate(PINS, {"Y": "!(A | B)"})


def test_precharged_levels():
    assert nor_gate().precharged == {"Y": 1}
    assert nand_gate().precharged == {"Y": 0}


def test_nor_clock_arcs_have_every_side_state():
    gate = nor_gate()
    evaluate = gate.candidates("CLK", "Y", 0)
    precharge = gate.candidates("CLK", "Y", 1)
    assert len(evaluate) == len(precharge) == 15
    assert all(change.moved == ("CLK",) for change in evaluate + precharge)


def test_nor_data_arc_has_one_side_state_and_never_rises():
    gate = nor_gate()
    falls = gate.candidates("A", "Y", 0, "CLK & !B & !C & !D")
    assert [change.path for change in falls] == [((0, 0, 0, 0, 0), (1, 0, 0, 0, 0), (1, 1, 0, 0, 0))]
    assert gate.candidates("A", "Y", 1) == []


def test_nor_data_may_not_fall_back_while_evaluating():
    gate = nor_gate()
    moves = gate.moves((1, 1, 0, 0, 0))
    assert ("A",) not in moves
    assert ("B",) in moves and ("CLK",) in moves


def test_nand_precharges_with_the_last_low_input():
    gate = nand_gate()
    changes = gate.candidates("CLK", "Y", 0, "A & B & C & D")
    assert sorted(change.moved for change in changes) == [("CLK", "A"), ("CLK", "B"), ("CLK", "C"), ("CLK", "D")]
    assert gate.candidates("CLK", "Y", 1) == []


def test_nand_inputs_never_low_while_precharging():
    gate = nand_gate()
    for change in gate.changes():
        for vector in change.path:
            levels = dict(zip(PINS, vector))
            assert levels["CLK"] == 1 or all(levels[pin] for pin in "ABCD")


def test_when_meets_before_or_after_a_move_of_its_pins():
    change = logic.Change(((1, 0, 1, 1, 1), (0, 1, 1, 1, 1)), ("CLK", "A"),
                          {"CLK": 1, "A": 0, "B": 1, "C": 1, "D": 1},
                          {"CLK": 0, "A": 1, "B": 1, "C": 1, "D": 1})
    assert change.meets("A & B & C & D")
    assert not change.meets("!B")
    assert change.meets(None)


def test_quiet_moves_leave_outputs_alone():
    gate = nor_gate()
    for change in gate.quiet("CLK", 1) + gate.quiet("A", 1):
        assert change.before["Y"] == change.after["Y"]
    assert gate.quiet("CLK", 1)[0].path == ((0, 0, 0, 0, 0), (1, 0, 0, 0, 0))


# the kill of the priority cell

def priority_gate():
    functions = {"EP0": "CLK & D0 & !N", "EP1": "CLK & D1 & !D0 & !N"}
    return logic.Gate(("CLK", "D0", "D1", "N"), functions, kills={"N": 0})


def test_kill_rises_in_evaluation_and_pulls_the_output_back():
    gate = priority_gate()
    moves = gate.moves((1, 1, 0, 0))
    assert moves[("N",)] == (1, 1, 0, 1)


def test_kill_falls_in_evaluation_as_any_input_may():
    # N falling lets EP1 rise, which no output's precharged level forbids
    gate = priority_gate()
    assert gate.moves((1, 0, 1, 1))[("N",)] == (1, 0, 1, 0)


def test_kill_that_is_already_away_from_idle_pulls_nothing_back():
    # with N at 1 every output is at 0, so the kill has nothing left to pull back
    gate = priority_gate()
    assert gate.moves((1, 1, 0, 1))[("D1",)] == (1, 1, 1, 1)


def test_data_pin_still_may_not_pull_an_output_back():
    gate = priority_gate()
    # D0 rising after EP1 has risen would return EP1 to 0
    assert ("D0",) not in gate.moves((1, 0, 1, 0))


def test_kill_must_be_a_data_input():
    with pytest.raises(logic.LogicError, match="kill pins"):
        logic.Gate(("CLK", "A"), {"Y": "CLK & A"}, kills={"CLK": 0})
    with pytest.raises(logic.LogicError, match="kill pins"):
        logic.Gate(("CLK", "A"), {"Y": "CLK & A"}, kills={"B": 0})

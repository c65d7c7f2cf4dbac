from pathlib import Path

import pytest

from dense_pulse import spice

CASES = Path(__file__).parent / "cases"
BUILD = Path(__file__).resolve().parents[1] / "build" / "tests" / "spice"
NAMES = ("in_n", "hi", "ip_hi")


def case(name):
    return (CASES / name).read_text()


def test_good_output_parses():
    values = spice.check_output(case("spice_good.out"), "", 0, NAMES)
    assert values == {"in_n": 0.000185374, "hi": 138.0, "ip_hi": 0.00018642}


@pytest.mark.parametrize("name, message", [
    ("spice_missing.out", "lacks ip_hi"),
    ("spice_garbled.out", "garbled value for ip_hi"),
    ("spice_nan.out", "not a finite number"),
    ("spice_twice.out", "printed ip_hi twice"),
    ("spice_error.out", "singular matrix"),
])
def test_bad_output_raises(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.check_output(case(name), "", 0, NAMES)


def test_error_on_stderr_raises_with_status_zero():
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.check_output(case("spice_good.out"), "Error: unknown subckt: xq a b nosub\n", 0, NAMES)


def test_nonzero_status_raises():
    with pytest.raises(spice.SpiceError, match="exited with status 1"):
        spice.check_output(case("spice_good.out"), "", 1, NAMES)


def test_ngspice_error_exit_raises():
    deck = "broken deck\nXQ a b c nosub w=1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="exited with status 1: Error: unknown subckt"):
        spice.run(deck, NAMES, BUILD / "error_exit")


def test_missing_vector_raises():
    deck = ("missing vector\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet in_n = v(a)\n"
            "print in_n\nprint v(zz)\n.endc\n.end\n")
    # ngspice only warns of the missing vector, and the warning fails the run before any value is read
    with pytest.raises(spice.SpiceError, match="vector zz is not available"):
        spice.run(deck, NAMES, BUILD / "missing_vector")


def test_small_run_parses_and_writes_spiceinit():
    deck = ("divider\nR1 a b 1k\nR2 b 0 3k\nV1 a 0 1\n.control\nop\nlet in_n = v(b)\n"
            "let hi = v(a)\nlet ip_hi = -i(v1)\nprint in_n hi ip_hi\n.endc\n.end\n")
    values = spice.run(deck, NAMES, BUILD / "divider")
    assert values["in_n"] == pytest.approx(0.75)
    assert values["ip_hi"] == pytest.approx(0.25e-3)
    spiceinit = (BUILD / "divider" / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in spiceinit and "set num_threads=1" in spiceinit


def test_missing_program_raises():
    with pytest.raises(spice.SpiceError, match="nokit not found"):
        spice.run("x\n.end\n", NAMES, BUILD / "nokit", program="nokit")


def test_models_need_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="kit models not found"):
        spice.model_library()


SESSION_DECK = "session test\nv1 a 0 1\nr1 a 0 1k\n.end\n"


def test_session_reads_values_and_fails_on_error_or_missing_value():
    with spice.Session(SESSION_DECK, BUILD / "session") as session:
        values = session.values("op\nprint v(a)", ["v(a)"])
        assert values["v(a)"] == pytest.approx(1.0)
        with pytest.raises(spice.SpiceError, match="lacks v\\(b\\)"):
            session.values("print v(a)", ["v(b)"])
        # ngspice only warns of a vector it does not have, which must fail all the same
        with pytest.raises(spice.SpiceError, match="nonode is not available"):
            session.command("print v(nonode)")
        with pytest.raises(spice.SpiceError, match="error"):
            session.command("tran 1n 1n\nmeas tran x find v(nonode) at=1n")


def test_session_with_a_garbled_deck_fails():
    with pytest.raises(spice.SpiceError):
        spice.Session("garbled\nv1 a 0\nx1 a nosub\n.end\n", BUILD / "garbled")


def test_model_section_is_plain_includes_of_the_kit(tmp_path):
    line = spice.model_section("tt", tmp_path / "tt.spice")
    text = (tmp_path / "tt.spice").read_text()
    assert line.startswith(".include ") and ".lib" not in text
    assert "parameters_fet_tt.spice" in text
    with pytest.raises(spice.SpiceError, match="no section nokit"):
        spice.model_section("nokit", tmp_path / "nokit.spice")


# wrdata columns and the bench environment

WAVE = "time v(a) v(b)\n 0 1.8 0\n 1e-9 1.7 0.1\n"


def test_read_columns_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WAVE)
    found = spice.read_columns(path, ["v(A)", "v(B)"], 2)
    assert found["time"] == [0.0, 1e-9] and found["v(B)"] == [0.0, 0.1]


@pytest.mark.parametrize("text, points, message", [
    (WAVE, 3, "2 rows, but ngspice counted 3"),
    (WAVE.replace("0.1", "x"), 2, "garbled value"),
    (WAVE.replace("0.1", "inf"), 2, "garbled row"),
    (WAVE.replace(" 0.1", ""), 2, "garbled row"),
    (WAVE.replace("1e-9", "-1e-9"), 2, "time runs backwards"),
    (WAVE.replace("v(b)", "v(c)"), 2, "columns"),
    ("", 2, "empty"),
])
def test_read_columns_refuses_bad_files(tmp_path, text, points, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(path, ["v(a)", "v(b)"], points)


def test_read_columns_of_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read waveform"):
        spice.read_columns(tmp_path / "none.txt", ["v(a)"], 1)


def bench_environment(monkeypatch, **values):
    base = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "h.spice",
            "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run"}
    base.update(values)
    for key, value in base.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)


def test_signoff_environment(monkeypatch):
    bench_environment(monkeypatch)
    assert spice.signoff_environment() == ("tt", 1.8, "h.spice", "n.spice", Path("run"))


@pytest.mark.parametrize("values, message", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_VDD": "1.8V"}, "not a number"),
])
def test_signoff_environment_missing_or_garbled(monkeypatch, values, message):
    bench_environment(monkeypatch, **values)
    with pytest.raises(spice.SpiceError, match=message):
        spice.signoff_environment()


def test_subckt_ports_join_continuation_lines_and_drop_parameters():
    text = "* cells\n.subckt dp_a_1 A B\n+ Y w=1\n.ends\n.subckt dp_b_1 C Y\n.ends\n"
    assert spice.subckt_ports(text, "dp_a_1") == ["A", "B", "Y"]
    assert spice.subckt_ports(text, "dp_b_1") == ["C", "Y"]
    with pytest.raises(spice.SpiceError, match="no .subckt dp_c_1"):
        spice.subckt_ports(text, "dp_c_1")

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
    with pytest.raises(spice.SpiceError, match="lacks hi, ip_hi"):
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

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells/msnor4f/dp_msnor4f_1.v"
TESTBENCH = ROOT / "tests/cases/tb_dp_msnor4f_1.v"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["plain", "power_pins"])
def test_msnor4f_truth_table(tmp_path, defines):
    # a missing simulator is a failure, never a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"

    binary = tmp_path / "sim"
    compiled = subprocess.run(["iverilog", "-g2005", "-Wall", *defines, "-o", str(binary), str(TESTBENCH), str(MODEL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr

    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "PASS 32 input combinations" in run.stdout
    assert "FAIL" not in run.stdout, run.stdout


@pytest.mark.parametrize("defines, ports", [
    ([], ["Y", "A", "B", "C", "D", "CLK"]),
    (["-DUSE_POWER_PINS"], ["Y", "A", "B", "C", "D", "CLK", "VPWR", "VGND", "VPB", "VNB"]),
], ids=["plain", "power_pins"])
def test_port_order_follows_hd(tmp_path, defines, ports):
    assert shutil.which("iverilog"), "iverilog not on PATH"
    expanded = tmp_path / "model.v"
    run = subprocess.run(["iverilog", "-E", *defines, "-o", str(expanded), str(MODEL)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    text = expanded.read_text()
    port_list = text[text.index("module dp_msnor4f_1"):].split("(", 1)[1].split(");", 1)[0]
    assert [name.strip() for name in port_list.split(",")] == ports

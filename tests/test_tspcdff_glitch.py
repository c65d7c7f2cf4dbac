# Glitch of Q when dp_tspcdff_1 captures a 0 again, on the extracted netlist at tt
import subprocess
from pathlib import Path

import pytest

from dense_pulse import spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "tspcdff_glitch"
CELL = "dp_tspcdff_1"
VDD = 1.8
LIMIT_PCT = 10

# the third stage conducts from the clock edge until y has fallen, so Q rises for a moment;
# a case that misses the 10 % band is listed here and stays in
MISSES = set()

CASES = [(slew, load) for slew in (0.01e-9, 0.05e-9, 0.5e-9, 1.5e-9) for load in (0.5e-15, 5e-15)]


def netlist():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return path


def glitch_pct(slew, load):
    """Highest level of Q, in % of VDD, after a second CLK edge that captures D = 0 again."""
    ramp = slew / 0.6
    folder = BUILD / f"slew{slew * 1e12:.0f}_load{load * 1e15:.1f}"
    folder.mkdir(parents=True, exist_ok=True)
    models = spice.model_section("tt", folder / "models.spice")
    clock = [(0, 0)]
    for start in (1e-9, 5e-9):
        clock += [(start, 0), (start + ramp, VDD), (start + 2e-9, VDD), (start + 2e-9 + ramp, 0)]
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in clock)
    deck = "\n".join([
        f"{CELL} glitch of a kept 0", models, ".temp 25", ".option klu method=gear reltol=1e-4",
        f'.include "{netlist()}"',
        f"vclk clk 0 pwl({points})", "vd d 0 0", f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}",
        "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"xdut clk d vgnd vnb vpb vpwr q {CELL}",
        f"cq q 0 {load:g}",
        ".control", "tran 1p 9n 0 5p",
        "meas tran measured_start find v(q) at=4.9n",
        "meas tran measured_peak max v(q) from=4.9n to=9n",
        "let start = measured_start", "let peak = measured_peak",
        "print start peak", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:]
    values = spice.parse_values(run.stdout, ["start", "peak"])
    assert values["start"] < 0.02 * VDD, f"Q did not hold the first 0: {values['start']:.3f} V"
    return 100 * values["peak"] / VDD


@pytest.mark.parametrize("slew, load", CASES, ids=[f"{s * 1e12:.0f}ps-{c * 1e15:.1f}fF" for s, c in CASES])
def test_q_stays_low_when_a_zero_is_kept(slew, load):
    pct = glitch_pct(slew, load)
    print(f"Q glitch at {slew * 1e12:.0f} ps, {load * 1e15:.1f} fF: {pct:.2f} % of VDD")
    if (slew, load) in MISSES:
        assert pct > LIMIT_PCT, f"listed miss now passes ({pct:.2f} %): take it off MISSES"
    else:
        assert pct <= LIMIT_PCT

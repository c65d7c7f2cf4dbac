import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "cases" / "flexcell_hd_canvas.py"
REFIT = "c4m-flexcell output changed; see whether it now fits the hd template (README, Why we draw with gdstk)"


def shapes(lines, cell):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 6 and words[0] == cell:
            found.setdefault(words[1], []).append(tuple(float(w) for w in words[2:]))
    return found


def test_flexcell_does_not_fit_the_hd_template():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7", REFIT

    inv = shapes(lines, "inv_x1")
    assert inv["boundary"] == [(0.0, 0.0, 1.38, 2.72)]
    # hd rails are met1, 0.48 wide and centred on the cell edges
    assert "inv_x1 m1 none" in lines and "inv_x1 m1.pin none" in lines, REFIT
    assert (0.0, 0.0, 1.38, 0.48) in inv["li.pin"], REFIT
    assert (0.0, 2.24, 1.38, 2.72) in inv["li.pin"], REFIT

    assert "dff_x1 raises AssertionError in geometry.py from_size: no message" in lines, REFIT

# The priority race over every D pattern of two or more ones, on the extracted cell, against
# the limits of the race rows; a pattern listed in MISSES fails them and stays listed
from pathlib import Path

import pytest

from benches import race
from dense_pulse import characterise, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "race_patterns"
X_MIN_PCT = 80
EP_PEAK_PCT = 20

# (corner, pattern, early or setup) of the runs that miss a race limit
MISSES = {}


def corner_of(name):
    return next(c for c in characterise.corners(ROOT) if c.name == name)


@pytest.fixture(scope="module", params=["tt", "ss"])
def runs(request):
    corner = corner_of(request.param)
    netlist = ROOT / "build" / "extracted" / f"{race.CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    header = BUILD / f"header_{corner.name}.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    models = spice.model_section(corner.process, BUILD / f"models_{corner.name}.spice")
    header.write_text(f"{models}\n.temp {corner.temp:g}\n")
    found = race.every_pattern(corner.name, corner.vdd, header, netlist, BUILD / corner.name, ROOT)
    return corner.name, {(pattern, "early" if early else "setup"): figures
                         for pattern, early, figures in found}


def test_every_pattern_ran(runs):
    _, found = runs
    assert len(found) == 2 * len(race.patterns())


@pytest.mark.parametrize("pattern", race.patterns())
@pytest.mark.parametrize("timing", ["setup", "early"])
def test_race_limits(runs, pattern, timing):
    corner, found = runs
    figures = found[(pattern, timing)]
    met = figures["x_min_pct"][0] >= X_MIN_PCT and figures["ep_peak_pct"][0] <= EP_PEAK_PCT
    key = (corner, pattern, timing)
    if key in MISSES:
        assert not met, f"the listed miss {key} meets the limits now: {figures}"
        pytest.xfail(MISSES[key])
    assert met, figures

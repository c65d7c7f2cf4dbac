import numpy as np
import pytest

from dense_pulse import measure

VDD = 1.8


def ramp_wave(start, length, rising, end=2e-9, points=2001):
    time = np.linspace(0, end, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_output_edge_of_a_straight_ramp(rising):
    time, volts = ramp_wave(0.5e-9, 0.6e-9, rising)
    found = measure.output_edge(time, volts, VDD, rising, 0.4e-9, 0.5e-9)
    # by hand: 50 % at 0.8 ns, 20-80 % of a 0.6 ns ramp is 0.36 ns, 90 % at 1.04 ns
    assert found["delay"] == pytest.approx(0.3e-9, abs=1e-13)
    assert found["slew"] == pytest.approx(0.36e-9, abs=1e-13)
    assert found["full"] == pytest.approx(0.54e-9, abs=1e-13)


def test_last_crossing_is_taken_after_a_glitch():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-10
    volts = np.array([1.8, 0.5, 1.8, 1.8, 0.0, 0.0])
    found = measure.output_edge(time, volts, VDD, False, 0, 0)
    assert found["delay"] == pytest.approx(3.5e-10)


def test_edge_that_never_comes_fails():
    time, volts = ramp_wave(0.5e-9, 0.6e-9, True)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.output_edge(time, volts, VDD, False, 0, 0)


def test_edge_before_start_is_not_taken():
    time, volts = ramp_wave(0.2e-9, 0.2e-9, True)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.output_edge(time, volts, VDD, True, 1e-9, 1e-9)


@pytest.mark.parametrize("time, volts", [
    ([0, 1], [0]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1], [0, float("nan")]),
    ([0], [0]),
])
def test_garbled_wave_is_refused(time, volts):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, volts, 0.9, True)


def test_settled_just_inside_and_past_the_band():
    assert measure.settled(VDD - 0.02 * VDD + 1e-6, VDD, VDD)
    assert not measure.settled(VDD - 0.02 * VDD - 1e-6, VDD, VDD)


def test_worst_departure_is_one_sided_in_both_polarities():
    time = np.array([0, 1, 2, 3]) * 1e-9
    high = np.array([1.9, 1.7, 1.62, 1.8])
    low = np.array([-0.1, 0.1, 0.18, 0.0])
    assert measure.worst_departure(time, high, VDD, VDD, 0) == pytest.approx(0.1)
    assert measure.worst_departure(time, low, 0.0, VDD, 0) == pytest.approx(0.1)
    # a lift past the held rail counts as none
    assert measure.worst_departure(time[:1].tolist() + [1e-9], [1.9, 1.95], VDD, VDD, 0) == 0


def test_worst_departure_picks_the_larger_dip_in_both_orders():
    time = np.array([0, 1, 2, 3]) * 1e-9
    first = np.array([1.8, 1.5, 1.7, 1.8])
    second = np.array([1.8, 1.7, 1.5, 1.8])
    assert measure.worst_departure(time, first, VDD, VDD, 0) == pytest.approx(0.3 / VDD)
    assert measure.worst_departure(time, second, VDD, VDD, 0) == pytest.approx(0.3 / VDD)


def test_charge_of_a_square_pulse_less_standing_current():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.array([1e-6, 1e-6, 3e-6, 1e-6, 1e-6])
    # by hand: a triangle of 2 uA over 2 ns above the standing 1 uA is 2 fC
    assert measure.charge(time, current, 0) == pytest.approx(2e-15)
    assert measure.charge(time, current, 2e-9) == pytest.approx(1e-15)


def test_level_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.level_at([0, 1e-9], [0, 1], 2e-9)


# sampled windows in ns

def test_interpolate_between_and_at_repeated_times():
    assert measure.interpolate([0, 1, 1, 2], [0.0, 1.0, 3.0, 5.0], 0.5) == pytest.approx(0.5)
    assert measure.interpolate([0, 1, 1, 2], [0.0, 1.0, 3.0, 5.0], 1.0) == 1.0
    with pytest.raises(measure.MeasureError, match="ends at 2 ns"):
        measure.interpolate([0, 1, 2], [0.0, 1.0, 2.0], 2.5)


@pytest.mark.parametrize("step, fails", [(1.0, False), (1.0 + 2e-5, True)])
def test_stepped_window_just_past_the_step(step, fails):
    times = [0.0, 1.0, 1.0 + step, 4.0]
    if fails:
        with pytest.raises(measure.MeasureError, match="time step of"):
            measure.stepped_window(times, [0.0] * 4, 0.5, 3.0, 1.0, 1e-5)
    else:
        samples = measure.stepped_window(times, [0.0, 1.0, 2.0, 3.0], 0.5, 2.0, 1.0, 1e-5)
        assert samples == [(0.5, 0.5), (1.0, 1.0), (2.0, 2.0)]


@pytest.mark.parametrize("times, values, message", [
    ([0.0], [0.0], "two points"),
    ([0.0, 1.0], [0.0], "two points"),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], "runs backwards"),
    ([1.0, 2.0], [0.0, 0.0], "not the window"),
])
def test_stepped_window_refuses_bad_waveforms(times, values, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.stepped_window(times, values, 0.5, 1.5, 1.0, 1e-5)


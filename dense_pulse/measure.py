# Edge times, levels and charges read from sampled waveforms
import numpy as np

# hd's Liberty thresholds, as shares of the swing
DELAY_POINT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SLEW_SPAN = SLEW_HIGH - SLEW_LOW

# an output counts as settled within this share of the swing
SETTLED = 0.02


class MeasureError(Exception):
    pass


def check_wave(time, volts):
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("a waveform needs at least two samples, as many volts as times")
    if not (np.isfinite(time).all() and np.isfinite(volts).all()):
        raise MeasureError("a waveform holds a value that is not a finite number")
    if (np.diff(time) <= 0).any():
        raise MeasureError("waveform times do not rise")
    return time, volts


def crossings(time, volts, level, rising):
    """Times at which the wave passes `level` in the given direction, by linear interpolation."""
    time, volts = check_wave(time, volts)
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def last_crossing(time, volts, level, rising, start, what):
    found = [t for t in crossings(time, volts, level, rising) if t >= start]
    if not found:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} through {level:.4g} V "
                           f"after {start * 1e9:.4g} ns")
    return found[-1]


def output_edge(time, volts, vdd, rising, start, reference):
    """Delay from `reference` and 20-80 % slew of the last edge after `start`, with the 10/90 % times.

    The last crossing of each threshold is taken, so a glitch before the real edge
    does not shorten the delay.
    """
    points = {}
    for name, share in (("low", SLEW_LOW), ("mid", DELAY_POINT), ("high", SLEW_HIGH),
                        ("ten", 0.1), ("ninety", 0.9)):
        points[name] = last_crossing(time, volts, share * vdd, rising, start, "the output")
    first, last = ("low", "high") if rising else ("high", "low")
    slew = points[last] - points[first]
    if slew <= 0:
        raise MeasureError("the output's thresholds are crossed out of order")
    full = points["ninety"] if rising else points["ten"]
    return {"delay": points["mid"] - reference, "slew": slew, "full": full - reference}


def level_at(time, volts, at):
    time, volts = check_wave(time, volts)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.4g} ns is outside the simulated time")
    return float(np.interp(at, time, volts))


def settled(volts, rail, vdd):
    return abs(volts - rail) <= SETTLED * vdd


def worst_departure(time, volts, rail, vdd, start):
    """The largest move away from `rail` after `start`, one-sided, as a share of vdd."""
    time, volts = check_wave(time, volts)
    keep = time >= start
    if not keep.any():
        raise MeasureError(f"nothing was simulated after {start * 1e9:.4g} ns")
    away = (rail - volts[keep]) if rail > vdd / 2 else (volts[keep] - rail)
    return max(0.0, float(away.max())) / vdd


def charge(time, current, start):
    """Charge a source delivered from `start` to the end, less its standing current at the end."""
    time, current = check_wave(time, current)
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples after {start * 1e9:.4g} ns")
    t, i = time[keep], current[keep] - current[-1]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


# sampled windows of the benches, whose times are lists in ns

def interpolate(times, values, at):
    """The value at `at`, linear between samples; a repeated time takes the later sample."""
    for i in range(1, len(times)):
        if times[i] >= at:
            t0, t1 = times[i - 1], times[i]
            if t1 == t0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (at - t0) / (t1 - t0)
    raise MeasureError(f"waveform ends at {times[-1]} ns, before {at} ns")


def stepped_window(times, values, start, end, max_step, slack):
    """[(time, value)] at start, at every sample inside (start, end) and at end.

    Raises when the waveform does not cover the window or steps more than max_step + slack
    inside it, since a coarse step could pass over a dip.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform needs at least two points, one value per time")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("waveform time runs backwards")
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"waveform spans {times[0]} to {times[-1]} ns, not the window {start} to {end} ns")
    inside = [i for i, t in enumerate(times) if start < t < end]
    edges = [start] + [times[i] for i in inside] + [end]
    widest = max(b - a for a, b in zip(edges, edges[1:]))
    if widest > max_step + slack:
        raise MeasureError(f"time step of {widest:.4g} ns between {start} and {end} ns, more than {max_step:.4g} ns")
    return ([(start, interpolate(times, values, start))] + [(times[i], values[i]) for i in inside]
            + [(end, interpolate(times, values, end))])

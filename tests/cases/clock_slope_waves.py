# Ideal waveforms of a clock slope run, with dips added where a test asks
from benches import clock_slope

VDD = 1.8
EDGE_NS = 0.01


def level_at(points, time):
    """Level of a piecewise-linear list of (time, level) points."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def ideal_points(plan, captures=clock_slope.CAPTURES):
    """(time, level) points of Q, qb, x and y for a mid_low plan, each node moving when a
    working register moves it."""
    ramp = plan.ramp
    q, y = [(0.0, captures[0])], [(0.0, 1)]
    for k, value in enumerate(captures):
        middle = plan.rises[k] + ramp / 2
        q += [(middle, q[-1][1]), (middle + EDGE_NS, value)]
        if not value:
            y += [(middle, 1), (middle + EDGE_NS, 0), (plan.falls[k] + ramp / 2, 0),
                  (plan.falls[k] + ramp / 2 + EDGE_NS, 1)]
    x = [(time, 1 - level) for time, level in plan.data]
    qb = [(time, 1 - level) for time, level in q]
    return {"Q": q, "qb": qb, "x": x, "y": y}


def waves(plan, dips=(), stop=None):
    """{node: (times, volts)} sampled at half the plan's step; each dip is (node, time, share
    of VDD towards the other rail), a triangle one sample wide on each side."""
    step = plan.max_step / 2
    stop = plan.stop if stop is None else stop
    count = int(stop / step) + 1
    times = [i * step for i in range(count)] + [stop]
    found = {}
    for node, points in ideal_points(plan).items():
        volts = [VDD * level_at(points, t) for t in times]
        for name, at, share in dips:
            if name != node:
                continue
            i = min(range(len(times)), key=lambda j: abs(times[j] - at))
            sign = -1 if volts[i] > VDD / 2 else 1
            volts[i] += sign * share * VDD
        found[node] = (list(times), volts)
    return found

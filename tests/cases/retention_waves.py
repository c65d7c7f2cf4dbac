# Synthetic waveforms of an ideal dp_tspcdff_1 over a short retention timeline
STEP_NS = 0.5


def ideal(case, t, vdd):
    """Volts of Q, x, y and qb of a register that holds perfectly, during `case`."""
    stored = case.value
    d = 1 - stored if case.moved and t >= case.move else stored
    clock_high = case.capture <= t <= (case.end if case.phase == "high" else case.stop)
    if clock_high:
        x = 0 if d == 1 or stored == 1 else 1
        y = stored
    else:
        x = 1 - d
        y = 1
    return {"Q": stored * vdd, "x": x * vdd, "y": y * vdd, "qb": (1 - stored) * vdd}


def waveforms(cases, vdd, changes=()):
    """{name: (times in ns, volts)} on a STEP_NS grid; each change (case index, name, offset in
    ns from the start of that case's node window, volts) sets one grid point."""
    count = round(cases[-1].finish / STEP_NS)
    times = [i * STEP_NS for i in range(count + 1)]
    found = {name: (times, []) for name in ("Q", "x", "y", "qb")}
    k = 0
    for t in times:
        while k < len(cases) - 1 and t >= cases[k].finish:
            k += 1
        for name, volts in ideal(cases[k], t, vdd).items():
            found[name][1].append(volts)
    for index, name, offset, volts in changes:
        at = cases[index].node_window()[0] + offset
        found[name][1][times.index(at)] = volts
    return found


def write(path, found):
    """Write the waveforms as the bench's wrdata file; returns the number of points."""
    names = ("Q", "x", "y", "qb")
    times = found["Q"][0]
    lines = [" time v(q) v(xdut.x) v(xdut.y) v(xdut.qb)"]
    for i, t in enumerate(times):
        row = [t * 1e-9] + [found[name][1][i] for name in names]
        lines.append(" " + " ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return len(times)

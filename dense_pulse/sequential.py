# Characterisation of edge-triggered registers on the netlists that `signoff extract` writes
import time
from dataclasses import dataclass
from pathlib import Path

from dense_pulse import cellinfo, characterise, logic, measure, spice
from dense_pulse.characterise import (QUICK_SLEW, RETRIES, SEARCH_STEPS, SETTLE_FLOOR, Bench,
                                      CharacteriseError, bisect, ramp)

# a capture counts when Q ends within CAPTURE_BAND of its new rail and its clock-to-Q delay is at
# most PUSH_OUT longer than with the data long settled, the usual push-out criterion
CAPTURE_BAND = 0.1
PUSH_OUT = 0.1
# A capture is judged once CLK has been high for the clock-high stop of the retention rows. When
# D leaves just before the edge, x is left part-way up and y drains slowly through MNX, so Q can
# lose a captured 1 some ns after it has risen, and the later D leaves, the later the loss. The
# long runs step by at most CAPTURE_STEP, as the retention bench does.
HIGH_PHASE = 1e-6
CAPTURE_STEP = 1e-9
CRITERION = (f"setup and hold: the least time at which Q still takes the captured value within "
             f"{CAPTURE_BAND:.0%} of VDD and holds it after CLK has been high for "
             f"{HIGH_PHASE * 1e6:g} us, with its clock-to-Q delay at most {PUSH_OUT:.0%} longer "
             f"than with data settled long before the edge, found by {SEARCH_STEPS} bisection steps; "
             f"min_pulse_width: the least CLK high or low time after which Q ends within "
             f"{CAPTURE_BAND:.0%} of VDD of the captured value, found the same way")

# edges per input in one run
EDGES = 4
# time for Q to settle after the first capture, before the measured sequence starts
PULSE_WAIT = 2e-9
# y precharges through a minimum pMOS after CLK falls, which takes some 0.5 ns at ss; a move
# timed sooner would be charged with that energy and would meet a part-charged y
PRECHARGE_WAIT = 1e-9


@dataclass
class RegisterTiming:
    clock: str
    data: str
    output: str
    state: str
    leakage: list
    pin_power: dict
    nodes: dict

    @property
    def functions(self):
        return {self.output: self.state}

    @property
    def inputs(self):
        return [self.clock, self.data]


def is_register(path):
    return characterise.read_toml(path).get("kind") == "register"


def read_timing(path):
    path = Path(path)
    table = characterise.read_toml(path)
    try:
        if table["kind"] != "register":
            raise KeyError("kind")
        clock, data, output = table["clock"], table["data"], table["output"]
        state, next_state = table["ff"]["state"], table["ff"]["next_state"]
        states = table["leakage"]["states"]
    except (KeyError, TypeError):
        raise CharacteriseError(f"{path}: kind = \"register\", clock, data, output, ff.state, "
                                f"ff.next_state and leakage.states are all needed") from None
    if next_state != data or len({clock, data, output, state}) != 4:
        raise CharacteriseError(f"{path}: the register must take its data pin {data} as next state "
                                f"and name four different pins and state")
    for when in states:
        if state_levels(when, clock, data, output) is None:
            raise CharacteriseError(f"{path}: leakage state {when!r} does not name one level of "
                                    f"each of {clock}, {data} and {output}")
    pin_power = table.get("pin_power", {})
    for pin, whens in pin_power.items():
        other = data if pin == clock else clock
        if pin not in (clock, data) or not isinstance(whens, list) or not whens:
            raise CharacteriseError(f"{path}: pin_power of {pin} must list whens of an input")
        for when in whens:
            if when not in (other, f"!{other}"):
                raise CharacteriseError(f"{path}: pin_power of {pin} takes a level of {other}, "
                                        f"not {when!r}")
    nodes = table.get("nodes", {})
    for node, text in nodes.items():
        try:
            named = logic.names(logic.parse(text))
        except logic.LogicError as error:
            raise CharacteriseError(f"{path}: node {node}: {error}") from None
        if not named <= {clock, data, output} or node in (clock, data, output):
            raise CharacteriseError(f"{path}: node {node} must be a function of {clock}, {data} "
                                    f"and {output}")
    return RegisterTiming(clock, data, output, state, list(states), dict(pin_power), dict(nodes))


def state_levels(when, clock, data, output):
    """{pin: level} of a state that names one level of each of the three pins, else None."""
    try:
        named = logic.names(logic.parse(when))
    except logic.LogicError:
        return None
    if named != {clock, data, output}:
        return None
    found = [dict(zip((clock, data, output), levels))
             for levels in ((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))
             if logic.holds(when, dict(zip((clock, data, output), levels)))]
    return found[0] if len(found) == 1 else None


class RegisterBench(Bench):
    """An ngspice session on one register: each run first captures a known value, then times a move."""

    def __init__(self, cell, corner, netlist, timing, run_dir, root):
        self.timing = timing
        self.clock, self.data, self.output = timing.clock, timing.data, timing.output
        self.open(cell, corner, netlist, timing.inputs, [], {}, run_dir, EDGES, root)
        self.references = {}

    def prologue(self, value):
        """Start levels and edges that capture `value` with quick edges and leave CLK low; returns
        them with the time by which CLK is low and y precharged."""
        quick = ramp(QUICK_SLEW)
        rise = 0.1e-9 + quick / 2
        fall = rise + self.settle
        start = {self.clock: 0.0, self.data: value * self.vdd}
        edges = [(self.clock, rise, self.vdd, quick), (self.clock, fall, 0.0, quick)]
        return start, edges, fall + quick / 2 + PRECHARGE_WAIT

    def run(self, start, edges, load, end, max_step=characterise.MAX_STEP):
        self.load = load
        return self.transient(start, edges, {self.output: load}, end, max_step)

    def q(self, wave):
        return wave.volts(self.output.lower())

    # clock to Q

    def clock_to_q(self, old, new, clock_slew, load):
        """Delay, slew, 90 % time and energy of Q going from `old` to `new` on CLK rising."""
        if old == new:
            raise CharacteriseError(f"{self.cell}: a clock-to-Q run needs Q to change")
        for _ in range(RETRIES):
            start, edges, low = self.prologue(old)
            quick, clock_ramp = ramp(QUICK_SLEW), ramp(clock_slew)
            data_time = low + SETTLE_FLOOR
            edges.append((self.data, data_time, new * self.vdd, quick))
            edge = data_time + quick / 2 + SETTLE_FLOOR + clock_ramp / 2
            edges.append((self.clock, edge, self.vdd, clock_ramp))
            first = edge - clock_ramp / 2
            end = edge + clock_ramp / 2 + self.tail
            wave = self.run(start, edges, load, end)
            volts = self.q(wave)
            if not measure.settled(measure.level_at(wave.time, volts, first), old * self.vdd, self.vdd):
                self.settle_scale *= 2
                continue
            if not measure.settled(volts[-1], new * self.vdd, self.vdd):
                self.tail_scale *= 2
                continue
            energy = self.supply_energy(wave, first - ramp(QUICK_SLEW))
            found = measure.output_edge(wave.time, volts, self.vdd, bool(new), first, edge)
            found["energy"] = energy - (load * self.vdd ** 2 if new else 0.0)
            return found
        raise CharacteriseError(f"{self.cell}: Q did not settle in {RETRIES} tries going from "
                                f"{old} to {new} at {load * 1e15:.3g} fF")

    def reference(self, new, clock_slew, load):
        key = (new, clock_slew, load)
        if key not in self.references:
            self.references[key] = self.clock_to_q(1 - new, new, clock_slew, load)
        return self.references[key]

    # constraints

    def captures(self, value, clock_slew, data_slew, load, setup=None, hold=None):
        """Whether a CLK rise captures `value`, and Q still holds it after HIGH_PHASE, when D arrives
        `setup` before the clock's 50 % point (from the other value) or leaves `hold` after it (to
        the other value)."""
        quick, clock_ramp, data_ramp = ramp(QUICK_SLEW), ramp(clock_slew), ramp(data_slew)
        reference = self.reference(value, clock_slew, load)
        other = 1 - value
        start, edges, low = self.prologue(other)
        if setup is not None:
            edge = low + SETTLE_FLOOR + max(setup + data_ramp / 2, clock_ramp / 2)
            edges.append((self.data, edge - setup, value * self.vdd, data_ramp))
            last = max(edge + clock_ramp / 2, edge - setup + data_ramp / 2)
        else:
            data_time = low + SETTLE_FLOOR
            edges.append((self.data, data_time, value * self.vdd, quick))
            edge = data_time + quick / 2 + SETTLE_FLOOR + max(clock_ramp / 2, data_ramp / 2 - hold)
            edges.append((self.data, edge + hold, other * self.vdd, data_ramp))
            last = max(edge + clock_ramp / 2, edge + hold + data_ramp / 2)
        edges.append((self.clock, edge, self.vdd, clock_ramp))
        end = max(last + max(2 * reference["full"], SETTLE_FLOOR), edge + clock_ramp / 2 + HIGH_PHASE)
        wave = self.run(start, edges, load, end, CAPTURE_STEP)
        return judge_capture(wave.time, self.q(wave), self.vdd, value, edge, reference["delay"])

    def search(self, kind, value, clock_slew, data_slew, load):
        clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
        low = -(clock_ramp / 2 + data_ramp / 2 + 0.3e-9)
        high = clock_ramp / 2 + data_ramp / 2 + 1e-9
        edge = "rise" if value else "fall"
        if kind == "setup":
            def passes(time):
                return self.captures(value, clock_slew, data_slew, load, setup=time)
        else:
            # the moving edge of a hold leaves the captured value
            edge = "fall" if value else "rise"

            def passes(time):
                return self.captures(value, clock_slew, data_slew, load, hold=time)
        return bisect(passes, low, high, SEARCH_STEPS, f"{self.cell} {edge} {kind} of {self.data}")

    # clock pulses

    def pulse_passes(self, phase, value, clock_slew, width, load):
        """Whether Q ends at `value` after a CLK `phase` pulse of `width` between 50 % points."""
        quick, clock_ramp = ramp(QUICK_SLEW), ramp(clock_slew)
        other = 1 - value
        if phase == "high":
            start, edges, low = self.prologue(other)
            edges.append((self.data, low + SETTLE_FLOOR, value * self.vdd, quick))
            edge = low + SETTLE_FLOOR + quick / 2 + SETTLE_FLOOR + clock_ramp / 2
            edges += [(self.clock, edge, self.vdd, clock_ramp),
                      (self.clock, edge + width, 0.0, clock_ramp)]
        else:
            rise = 0.1e-9 + quick / 2
            start = {self.clock: 0.0, self.data: other * self.vdd}
            edges = [(self.clock, rise, self.vdd, quick),
                     (self.data, rise + self.settle, value * self.vdd, quick)]
            edge = rise + self.settle + quick / 2 + SETTLE_FLOOR + clock_ramp / 2
            edges += [(self.clock, edge, 0.0, clock_ramp),
                      (self.clock, edge + width, self.vdd, clock_ramp)]
        end = edge + width + clock_ramp / 2 + PULSE_WAIT + self.settle
        wave = self.run(start, edges, load, end)
        volts = self.q(wave)
        return abs(volts[-1] - value * self.vdd) <= CAPTURE_BAND * self.vdd

    def pulse_width(self, phase, clock_slew, load):
        clock_ramp = ramp(clock_slew)
        widths = []
        for value in (0, 1):
            def passes(width):
                return self.pulse_passes(phase, value, clock_slew, width, load)
            if passes(clock_ramp):
                widths.append(clock_ramp)
                continue
            widths.append(bisect(passes, clock_ramp, clock_ramp + 3e-9, SEARCH_STEPS,
                                 f"{self.cell} CLK {phase} pulse"))
        return max(widths)

    # inputs that move no output

    def quiet(self, pin, edge, when, slew, load):
        """Supply energy and the pin's own charge when `pin` makes `edge` in the class `when`."""
        quick = ramp(QUICK_SLEW)
        timed = ramp(slew)
        if pin == self.data:
            clock_high = when == self.clock
            value = 1 - edge
            start = {self.clock: 0.0, self.data: value * self.vdd}
            rise = 0.1e-9 + quick / 2
            edges = [(self.clock, rise, self.vdd, quick)]
            now = rise + self.settle
            if not clock_high:
                edges.append((self.clock, now, 0.0, quick))
                now += PRECHARGE_WAIT
            middle = now + quick / 2 + timed / 2
            edges.append((self.data, middle, edge * self.vdd, timed))
        else:
            value = 0 if when.startswith("!") else 1
            start, edges, low = self.prologue(value)
            if edge:
                middle = low + SETTLE_FLOOR + timed / 2
                edges.append((self.clock, middle, self.vdd, timed))
            else:
                rise = low + SETTLE_FLOOR + quick / 2
                middle = rise + quick / 2 + self.settle + timed / 2
                edges += [(self.clock, rise, self.vdd, quick), (self.clock, middle, 0.0, timed)]
        first = middle - timed / 2
        end = middle + timed / 2 + self.tail
        wave = self.run(start, edges, load, end)
        volts = self.q(wave)
        for at in (first, end):
            if not measure.settled(measure.level_at(wave.time, volts, min(at, wave.time[-1])),
                                   value * self.vdd, self.vdd):
                raise CharacteriseError(f"{self.cell}: Q moved when {pin} made its "
                                        f"{'rise' if edge else 'fall'} in the class {when}")
        energy = self.supply_energy(wave, first - quick)
        own = measure.charge(wave.time, wave.amperes(f"v{pin.lower()}"), first - quick)
        return {"energy": energy, "capacitance": abs(own) / self.vdd}

    # leakage

    def leakage(self, states, netlist):
        """Power from every supply and input in each state, at a small gmin, in watts.

        The state is taken as it stands within the retention time: a source holds every storage
        node at its level. A node held high counts as a supply, since the charge it leaks comes
        back from VPWR at the next edge, and one held low takes current that the supplies
        already count. The operating point without the sources is not the state: there the
        floating nodes settle where their leakage balances, which a stopped register reaches
        only after far longer than its retention, with y of a clock-high stop at a quarter of
        VDD and both devices of the third stage conducting. A transient cannot stand in
        either, because its solver noise on the floating nodes reads as hundreds of pW against
        a few pW of real leakage.
        """
        pins = {self.clock: "clk", self.data: "d"}
        nodes = self.timing.nodes
        output = self.output.lower()
        lines = [f"dense-pulse leakage of {self.cell} at {self.corner.name}", self.models,
                 f".temp {self.corner.temp:g}", f".option {characterise.OPTIONS} gmin={characterise.LEAKAGE_GMIN:g}",
                 f'.include "{Path(netlist).resolve()}"',
                 ".param " + " ".join([f"lv_{name}=0" for name in pins.values()]
                                      + [f"lv_hold_{node}=0" for node in nodes])]
        lines += [f"v{name} {name} 0 {{lv_{name}}}" for name in pins.values()]
        lines += [f"v{name.lower()} {name.lower()} 0 {volts:g}" for name, volts in self.supplies.items()]
        lines.append(f"xdut {' '.join(p.lower() for p in self.ports)} {self.cell}")
        lines += [f"vhold_{node} xdut.{node} 0 {{lv_hold_{node}}}" for node in nodes]
        lines += [f"cload_{output} {output} 0 1f", ".end", ""]
        session = spice.Session("\n".join(lines), Path(self.session.run_dir) / "leakage")
        sources = [f"v{name}" for name in pins.values()] + [f"v{name.lower()}" for name in self.supplies]
        sources += [f"vhold_{node}" for node in nodes]
        found = []
        try:
            for levels in states:
                volts = {f"v{pins[pin]}": levels[pin] * self.vdd for pin in pins}
                volts.update({f"v{name.lower()}": value for name, value in self.supplies.items()})
                volts.update({f"vhold_{node}": node_level(text, levels) * self.vdd for node, text in nodes.items()})
                commands = [f"alterparam lv_{pins[pin]}={levels[pin] * self.vdd:g}" for pin in pins]
                commands += [f"alterparam lv_hold_{node}={volts[f'vhold_{node}']:g}" for node in nodes]
                names = [f"i({source})" for source in sources] + [f"v({output})"]
                values = session.values("\n".join(commands + ["reset", "op"] + [f"print {name}" for name in names]),
                                        names)
                q = values[f"v({output})"]
                if not measure.settled(q, levels[self.output] * self.vdd, self.vdd):
                    raise CharacteriseError(f"{self.cell}: Q is at {q:.3f} V in leakage state {levels}")
                found.append(sum(-volts[source] * values[f"i({source})"] for source in sources))
        finally:
            session.close()
        return found


def node_level(text, levels):
    return int(logic.holds(text, levels))


def judge_capture(time, volts, vdd, value, edge, reference):
    """True when Q ends within CAPTURE_BAND of `value`'s rail and crosses 50 % at most PUSH_OUT
    later than `reference` after the clock's 50 % point `edge`."""
    if abs(volts[-1] - value * vdd) > CAPTURE_BAND * vdd:
        return False
    try:
        crossing = measure.last_crossing(time, volts, vdd / 2, bool(value), edge, "Q")
    except measure.MeasureError:
        return False
    return bool(crossing - edge <= (1 + PUSH_OUT) * reference)


def characterise_register(cell, corner, root):
    root = Path(root)
    family = cellinfo.family_of(cell)
    timing = read_timing(root / "cells" / family / "timing.toml")
    index, netlist = characterise.cell_inputs(cell, corner, root)
    slews, loads, constraint_slews = index["slews"], index["loads"], index["constraint_slews"]

    bench = RegisterBench(cell, corner, netlist, timing, root / characterise.OUT / corner.name / cell, root)
    began = time.monotonic()
    log = characterise.progress
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kind": "register",
              "index": index, "arcs": [], "setup": {}, "constraints": {}, "pulse": {}, "pins": {},
              "leakage": [], "criterion": CRITERION}
    try:
        # clock to Q on both edges of Q
        entry = {"related": timing.clock, "output": timing.output, "type": "rising_edge", "edges": {}}
        for new in (0, 1):
            bench.relearn()
            tables = {"delay": [], "slew": [], "energy": []}
            for slew in slews:
                rows = [bench.clock_to_q(1 - new, new, slew, load) for load in loads]
                for key in tables:
                    tables[key].append([found[key] for found in rows])
            entry["edges"]["rise" if new else "fall"] = tables
        result["arcs"].append(entry)
        log(f"{cell} {corner.name}: clock to Q done, {bench.count} transients, "
            f"{time.monotonic() - began:.0f} s")

        # setup and hold of D, one table per edge of D
        load = loads[0]
        for kind in ("setup", "hold"):
            found = {}
            for value in (1, 0):
                edge = ("rise" if value else "fall") if kind == "setup" else ("fall" if value else "rise")
                found[edge] = [[bench.search(kind, value, related, constrained, load)
                                for constrained in constraint_slews] for related in constraint_slews]
            result["constraints"][kind] = found
        log(f"{cell} {corner.name}: setup and hold done, {bench.count} transients, "
            f"{time.monotonic() - began:.0f} s")

        # least CLK pulses
        bench.relearn()
        result["pulse"] = {phase: [bench.pulse_width(phase, slew, loads[characterise.PULSE_LOAD])
                                   for slew in constraint_slews] for phase in ("high", "low")}

        # input capacitance and energy
        bench.relearn()
        for pin in timing.inputs:
            result["pins"][pin] = [pin_entry(bench, pin, when, slews, loads[0])
                                   for when in timing.pin_power.get(pin, [None])]

        # leakage
        states = [state_levels(when, timing.clock, timing.data, timing.output) for when in timing.leakage]
        for when, watts in zip(timing.leakage, bench.leakage(states, netlist)):
            result["leakage"].append({"when": when, "watts": watts})
    finally:
        bench.close()
    return characterise.finished(result, bench, began, log)


def pin_entry(bench, pin, when, slews, load):
    if when is None:
        raise CharacteriseError(f"{bench.cell}: pin_power must give the classes of {pin}")
    found = {"when": when}
    for edge in (0, 1):
        runs = [bench.quiet(pin, edge, when, slew, load) for slew in slews]
        found["rise" if edge else "fall"] = {"energy": [r["energy"] for r in runs],
                                             "capacitance": runs[0]["capacitance"], "state": when}
    return found


# two delay sweeps, four constraint searches at about three sweeps each, and the pulses
JOB_SIZE = 2 + 3 * 4 + 2

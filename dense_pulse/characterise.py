# Characterisation of the clocked gates on the netlists that `signoff extract` writes
import argparse
import itertools
import json
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dense_pulse import cellinfo, logic, measure, spice

PROJECT_ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "dense_pulse.limits.toml"
KIT_LIB = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CONSTRAINT_CELL = "sky130_fd_sc_hd__dfxtp_1"
OUT = Path("build") / "char"

# simulation
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
MAX_STEP = 25e-12
QUICK_SLEW = 50e-12
# settling time before a timed move and after it: a floor plus a rate per farad of load,
# each doubled whenever an output has not settled
SETTLE_FLOOR = 0.3e-9
FIRST_RATE = 20e-12 / 1e-15

# supply energy is read until this long after the end of the timed edge, since the inner nodes
# of a stack keep drawing a falling current long after the output has settled
ENERGY_WINDOW = 2e-9
RETRIES = 6
LEAKAGE_GMIN = 1e-15

# where the PWL points of unused edges wait, past the end of every run
PARKED = 1e-3

# searches and limits
SEARCH_STEPS = 8
GLITCH = 0.1
PROBES = (0, 3, 6)
CLOSE = 0.01
CLOSE_S = 1e-12
PULSE_LOAD = 3
PIN_STATES = 8


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str

    @property
    def tag(self):
        match = re.fullmatch(r"dense_pulse__(\w+)\.lib", Path(self.lib).name)
        if not match:
            raise CharacteriseError(f"corner {self.name}: Liberty name {self.lib} is not "
                                    f"dense_pulse__<corner>.lib")
        return match.group(1)


def corners(root=PROJECT_ROOT):
    path = Path(root) / LIMITS
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners in {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"]), entry["lib"][0]))
        except (KeyError, IndexError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: a [[corner]] lacks name, process, vdd, temp "
                                    f"or lib") from None
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def ramp(slew):
    """A straight rail-to-rail edge whose 20-80 % time is `slew`."""
    return slew / measure.SLEW_SPAN


# index of the kit's tables

def kit_lib_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit Liberty cannot be read")
    return Path(root) / KIT_LIB / f"sky130_fd_sc_hd__{corner.tag}.lib"


def cell_block(text, cell, source):
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if start is None:
        raise CharacteriseError(f"{source} has no cell {cell}")
    following = re.compile(r'\bcell\s*\(').search(text, start.end())
    return text[start.end():following.start() if following else len(text)]


def numbers(text, what):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise CharacteriseError(f"{what} is not a list of numbers: {text!r}") from None
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{what} is empty or does not rise")
    return values


def table_index(block, group, what, template=r"\w+"):
    match = re.search(rf'{group}\s*\(\s*"?{template}"?\s*\)\s*\{{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;'
                      rf'(?:\s*index_2\s*\(\s*"([^"]*)"\s*\)\s*;)?', block)
    if match is None:
        raise CharacteriseError(f"{what}: no {group} table with an index")
    return match.group(1), match.group(2)


def kit_index(text, counterpart, source):
    """Slews (s) and loads (F) of the counterpart's delay tables, its input slew limit, and the
    constraint slews of dfxtp_1."""
    block = cell_block(text, counterpart, source)
    slews, loads = table_index(block, "cell_fall", f"{source} {counterpart}")
    if loads is None:
        raise CharacteriseError(f"{source} {counterpart}: cell_fall has no load index")
    limit = re.search(r"\bmax_transition\s*:\s*([\d.eE+-]+)\s*;", block)
    if limit is None:
        raise CharacteriseError(f"{source} {counterpart}: no max_transition")
    register = cell_block(text, CONSTRAINT_CELL, source)
    setup, _ = table_index(register, "fall_constraint", f"{source} {CONSTRAINT_CELL}", "vio_3_3_1")
    index = {"slews": [v * 1e-9 for v in numbers(slews, "slew index")],
             "loads": [v * 1e-12 for v in numbers(loads, "load index")],
             "constraint_slews": [v * 1e-9 for v in numbers(setup, "constraint index")],
             "max_transition": float(limit.group(1)) * 1e-9}
    if len(index["slews"]) != 7 or len(index["loads"]) != 7 or len(index["constraint_slews"]) != 3:
        raise CharacteriseError(f"{source} {counterpart}: expected 7 slews, 7 loads and 3 "
                                f"constraint slews")
    return index


# the family's arcs

@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    when: str = None


@dataclass(frozen=True)
class Setup:
    """A constraint search: `pin` makes `edge` before the evaluate edge, the other data pins at `when`."""
    pin: str
    edge: str
    when: str


@dataclass
class Timing:
    gate: logic.Gate
    arcs: list
    idle: dict
    leakage: list
    functions: dict
    nodes: dict = None
    setups: list = None
    pin_power: dict = None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None


def read_timing(path):
    path = Path(path)
    table = read_toml(path)
    try:
        functions, clock = table["function"], table["clock"]
        idle, arcs, states = table["idle"], table["arc"], table["leakage"]["states"]
    except (KeyError, TypeError):
        raise CharacteriseError(f"{path}: function, clock, idle, arc and leakage.states are "
                                f"all needed") from None
    inputs = [clock] + sorted(idle)
    kills = table.get("kills", [])
    if not isinstance(kills, list) or any(pin not in idle for pin in kills):
        raise CharacteriseError(f"{path}: kills must list data pins with an idle level")
    try:
        gate = logic.Gate(inputs, functions, table.get("legal", "1"), clock,
                          {pin: idle[pin] for pin in kills})
    except logic.LogicError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = []
    for entry in arcs:
        if entry.get("sense") not in ("positive_unate", "negative_unate"):
            raise CharacteriseError(f"{path}: arc {entry.get('related')} needs a sense")
        if entry.get("related") not in inputs or entry.get("output") not in functions:
            raise CharacteriseError(f"{path}: arc {entry.get('related')} to {entry.get('output')} "
                                    f"names no input or output")
        found.append(Arc(entry["related"], entry["output"], entry["sense"], entry.get("when")))
    nodes = table.get("nodes", {})
    for node, text in nodes.items():
        try:
            unknown = logic.names(logic.parse(text)) - set(inputs)
        except logic.LogicError as error:
            raise CharacteriseError(f"{path}: node {node}: {error}") from None
        if unknown or node in inputs or node in functions:
            raise CharacteriseError(f"{path}: node {node} clashes with a pin or names no input")
    setups = [setup_entry(entry, inputs, clock, path) for entry in table.get("setup", [])]
    if not setups:
        setups = [Setup(pin, "rise" if level else "fall",
                        " & ".join(f"{'' if idle[other] else '!'}{other}" for other in sorted(idle)
                                   if other != pin) or "1")
                  for pin, level in sorted(idle.items())]
    pin_power = table.get("pin_power", {})
    for pin, whens in pin_power.items():
        if pin not in inputs or not isinstance(whens, list) or not whens:
            raise CharacteriseError(f"{path}: pin_power of {pin} must list the whens of an input")
        for when in whens:
            try:
                unknown = logic.names(logic.parse(when)) - set(inputs)
            except logic.LogicError as error:
                raise CharacteriseError(f"{path}: pin_power of {pin}: {error}") from None
            if unknown or pin in logic.names(logic.parse(when)):
                raise CharacteriseError(f"{path}: pin_power of {pin} has a when on pins other "
                                        f"than the other inputs: {when}")
    return Timing(gate, found, dict(idle), list(states), dict(functions), dict(nodes), setups,
                  dict(pin_power))


def setup_entry(entry, inputs, clock, path):
    pin, edge, when = entry.get("pin"), entry.get("edge"), entry.get("when", "1")
    if pin not in inputs or pin == clock or edge not in ("rise", "fall"):
        raise CharacteriseError(f"{path}: a [[setup]] needs a data pin and an edge rise or fall")
    try:
        named = logic.names(logic.parse(when))
    except logic.LogicError as error:
        raise CharacteriseError(f"{path}: setup of {pin}: {error}") from None
    if named - set(inputs) or pin in named or clock in named:
        raise CharacteriseError(f"{path}: setup of {pin} has a when on {sorted(named)}, which must "
                                f"name only the other data pins")
    return Setup(pin, edge, when)


def side_state(gate, setup):
    """The one level of every data pin but the constrained one that a setup's when allows."""
    others = [p for p in gate.inputs if p not in (gate.clock, setup.pin)]
    found = [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))
             if logic.holds(setup.when, dict(zip(others, levels)))]
    if len(found) != 1:
        raise CharacteriseError(f"setup of {setup.pin}: when {setup.when!r} allows {len(found)} "
                                f"side states, not one")
    return found[0]


def state_vector(gate, when):
    """The single input vector that a leakage `when` names."""
    matches = [v for v in gate.vectors() if logic.holds(when, dict(zip(gate.inputs, v)))]
    if len(matches) != 1:
        raise CharacteriseError(f"leakage state {when!r} names {len(matches)} legal vectors, not one")
    return matches[0]


# waveforms

class Wave:
    def __init__(self, names, data):
        self.columns = dict(zip(names, data.T))
        self.time = data[:, 0]

    def volts(self, node):
        return self.columns[f"v({node})"]

    def amperes(self, source):
        return self.columns[f"i({source})"]


def read_wrdata(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CharacteriseError(f"ngspice wrote no waveform {path}: {error.strerror}") from None
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharacteriseError(f"{path}: a waveform sample is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise CharacteriseError(f"{path}: expected columns {names}, got shape {data.shape}")
    if not np.isfinite(data).all():
        raise CharacteriseError(f"{path}: a waveform sample is not finite")
    return Wave(names, data)


# one cell at one corner

class Bench:
    """An ngspice session on one extracted cell, with a PWL source of `edges` steps on each input."""

    def __init__(self, cell, corner, netlist, timing, run_dir, edges, root=PROJECT_ROOT):
        self.timing = timing
        self.open(cell, corner, netlist, list(timing.gate.inputs), sorted(timing.nodes or {}),
                  node_precharge(timing), run_dir, edges, root)

    def open(self, cell, corner, netlist, inputs, nodes, nodesets, run_dir, edges, root):
        """Start the ngspice session; `nodesets` are {inner node: level} for the operating point."""
        self.cell, self.corner = cell, corner
        info = cellinfo.read_sizes(cellinfo.sizes_path(cell, root))
        self.ports = list(info.ports)
        self.outputs = list(info.outputs)
        self.inputs = list(inputs)
        self.nodesets = dict(nodesets)
        signals = [p for p in self.ports if cellinfo.is_signal(p)]
        if sorted(signals) != sorted(self.inputs + self.outputs):
            raise CharacteriseError(f"{cell}: ports {signals} differ from the timing "
                                    f"description's {self.inputs + self.outputs}")
        self.edges = edges
        self.vdd = corner.vdd
        self.relearn()
        self.load = 1e-15
        self.count = 0
        self.sent = {}
        self.supplies = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
        self.models = spice.model_section(corner.process, Path(run_dir) / "models.spice")
        self.session = spice.Session(self.deck(netlist), run_dir)
        self.session.command("set wr_singlescale\nset wr_vecnames")
        self.nodes = list(nodes)
        self.probes = " ".join([f"v({p.lower()})" for p in self.outputs + self.inputs]
                               + [f"v(xdut.{node})" for node in self.nodes]
                               + [f"i(v{p.lower()})" for p in self.inputs + list(self.supplies)])
        self.measured = {}

    def deck(self, netlist):
        lines = [f"dense-pulse characterisation of {self.cell} at {self.corner.name}",
                 self.models,
                 f".temp {self.corner.temp:g}",
                 f".option {OPTIONS}",
                 f'.include "{Path(netlist).resolve()}"']
        parameters = [f"load_{p.lower()}=1f" for p in self.outputs]
        for pin in self.inputs:
            node = pin.lower()
            parameters.append(f"lv_{node}_0=0")
            points = [f"0 {{lv_{node}_0}}"]
            for k in range(1, self.edges + 1):
                parameters += [f"ta_{node}_{k}={2 * k}u", f"tb_{node}_{k}={2 * k + 1}u",
                               f"lv_{node}_{k}=0"]
                points += [f"{{ta_{node}_{k}}} {{lv_{node}_{k - 1}}}", f"{{tb_{node}_{k}}} {{lv_{node}_{k}}}"]
            lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
        lines.insert(5, ".param " + " ".join(parameters))
        lines += [f"v{name.lower()} {name.lower()} 0 {volts:g}" for name, volts in self.supplies.items()]
        lines.append(f"xdut {' '.join(p.lower() for p in self.ports)} {self.cell}")
        # a dynamic node has two operating points while the clock is high; the leakage state
        # wants the one that evaluation reaches from precharge
        lines += [f".nodeset v(xdut.{node})={level * self.vdd:g}"
                  for node, level in sorted(self.nodesets.items())]
        lines += [f"cload_{p.lower()} {p.lower()} 0 {{load_{p.lower()}}}" for p in self.outputs]
        return "\n".join(lines + [".end", ""])

    def relearn(self):
        """Start the settling times afresh, so one slow arc does not lengthen every later run."""
        self.settle_scale = self.tail_scale = 1

    @property
    def settle(self):
        return self.settle_scale * (SETTLE_FLOOR + FIRST_RATE * self.load)

    @property
    def tail(self):
        return self.tail_scale * (ENERGY_WINDOW + FIRST_RATE * self.load)

    def levels(self, vector):
        return {pin: level * self.vdd for pin, level in zip(self.inputs, vector)}

    def parameters(self, start, edges, loads, end):
        """alterparam lines: each pin starts at `start`, then makes its own edges in time order.

        Only the parameters that differ from the last run are sent, since each alterparam
        costs as much as a short stretch of transient. Unused edges wait at fixed times far
        past any run, so they never change.
        """
        wanted = self.wanted(start, edges, loads)
        lines = [f"alterparam {name}={value}" for name, value in wanted.items()
                 if self.sent.get(name) != value]
        self.sent.update(wanted)
        return lines

    def wanted(self, start, edges, loads):
        """Every parameter's value for one run."""
        wanted = {f"load_{p.lower()}": f"{loads[p]:.6g}" for p in self.outputs}
        for pin in self.inputs:
            node, level = pin.lower(), start[pin]
            own = sorted((edge for edge in edges if edge[0] == pin), key=lambda edge: edge[1])
            if len(own) > self.edges:
                raise CharacteriseError(f"{pin} has {len(own)} edges, the bench takes {self.edges}")
            if own and own[-1][1] + own[-1][3] / 2 >= PARKED:
                raise CharacteriseError(f"an edge of {pin} ends past {PARKED * 1e6:g} us")
            wanted[f"lv_{node}_0"] = f"{level:.6g}"
            for k in range(1, self.edges + 1):
                if k <= len(own):
                    _, middle, level, length = own[k - 1]
                    first, last = middle - length / 2, middle + length / 2
                else:
                    first, last = PARKED + k * 1e-6, PARKED + (k + 0.5) * 1e-6
                wanted[f"ta_{node}_{k}"] = f"{first:.12g}"
                wanted[f"tb_{node}_{k}"] = f"{last:.12g}"
                wanted[f"lv_{node}_{k}"] = f"{level:.6g}"
        return wanted

    def transient(self, start, edges, loads, end, max_step=MAX_STEP):
        """Run one transient. edges are (pin, time of its 50 % point, level after, ramp)."""
        self.count += 1
        lines = self.parameters(start, edges, loads, end)
        # each run's plot is destroyed, since ngspice slows down as plots pile up
        lines += ["reset", f"tran 5p {end:.12g} 0 {max_step:g}", f"wrdata tran.txt {self.probes}",
                  "destroy all"]
        self.session.command("\n".join(lines))
        return read_wrdata(self.session.run_dir / "tran.txt")

    # a path of vectors, the last move timed

    def path_edges(self, path, slew, together=False):
        """Edges that walk `path`, quick edges first and the last move at `slew`; returns the edges,
        the time of the last move's 50 % point and its ramp."""
        edges, now, previous = [], 0.0, 0.0
        for k in range(1, len(path)):
            length = ramp(slew) if k == len(path) - 1 else ramp(QUICK_SLEW)
            now += previous / 2 + self.settle + length / 2
            previous = length
            for pin, old, new in zip(self.inputs, path[k - 1], path[k]):
                if old != new:
                    edges.append((pin, now, new * self.vdd, length))
        return edges, now, previous

    def supply_energy(self, wave, start):
        charge = sum(-measure.charge(wave.time, wave.amperes(f"v{name.lower()}"), start)
                     for name, volts in self.supplies.items() if volts > 0)
        return charge * self.vdd

    def change(self, path, output, edge, slew, load, others=None):
        """Delay, slew, time to 90 % and supply energy of `output` going to `edge` at the end of `path`.

        Where the path starts with a data pin away from its idle level, the state is reached both
        ways: from the operating point, as after a long precharge, and from the idle precharge
        state with that pin raised during the precharge, as in a running clock. Each figure is the
        larger of the two, so the entry bounds both. The stack nodes under the raised pin start
        lower in the running clock; on the NOR4s that start gives the slower edge and the
        operating point the longer delay.
        """
        found = self.one_start(path, output, edge, slew, load, others)
        raised = through_precharge(self.timing, path)
        if raised is None:
            return found
        other = self.one_start(raised, output, edge, slew, load, others)
        return {key: max(found[key], other[key]) for key in found}

    def one_start(self, path, output, edge, slew, load, others=None):
        """The figures of `change` for `path` walked from the operating point of its first state.

        One transient serves every output that the move takes from rail to rail, so the arcs of
        a multiple-output cell that share a move share its runs. The energy is that of the whole
        move, less the CV2 of every load that it charges.
        """
        loads = {p: (load if p == output else (others if others is not None else load))
                 for p in self.outputs}
        self.load = max(loads.values())
        start = self.levels(path[0])
        for _ in range(RETRIES):
            edges, reference, length = self.path_edges(path, slew)
            first = reference - length / 2
            end = reference + length / 2 + self.tail
            key = (tuple(sorted(self.wanted(start, edges, loads).items())), f"{end:.12g}", output, edge)
            if key in self.measured:
                return self.measured[key]
            wave = self.transient(start, edges, loads, end)
            volts = wave.volts(output.lower())
            before = measure.level_at(wave.time, volts, first)
            if not measure.settled(before, (1 - edge) * self.vdd, self.vdd):
                self.settle_scale *= 2
                continue
            if not measure.settled(volts[-1], edge * self.vdd, self.vdd):
                self.tail_scale *= 2
                continue
            moved = self.moved_outputs(wave, first)
            charged = sum(loads[p] for p, rising in moved.items() if rising) * self.vdd ** 2
            energy = self.supply_energy(wave, first - ramp(QUICK_SLEW)) - charged
            for name, rising in moved.items():
                found = measure.output_edge(wave.time, wave.volts(name.lower()), self.vdd, rising,
                                            first, reference)
                found["energy"] = energy
                self.measured[key[:2] + (name, int(rising))] = found
            return self.measured[key]
        raise CharacteriseError(f"{self.cell} {output} did not settle in {RETRIES} tries "
                                f"(settle {self.settle * 1e9:.3g} ns, tail {self.tail * 1e9:.3g} ns "
                                f"at {self.load * 1e15:.3g} fF)")

    def moved_outputs(self, wave, first):
        """{output: rising} of every output that settled at one rail before `first` and at the
        other by the end of the run."""
        moved = {}
        for name in self.outputs:
            volts = wave.volts(name.lower())
            before = measure.level_at(wave.time, volts, first)
            for rising in (True, False):
                if measure.settled(before, (0 if rising else 1) * self.vdd, self.vdd) and \
                        measure.settled(volts[-1], (1 if rising else 0) * self.vdd, self.vdd):
                    moved[name] = rising
        return moved

    def quiet(self, path, pin, slew, load):
        """Supply energy and the pin's own charge when `pin` moves last and no output moves."""
        loads = {p: load for p in self.outputs}
        self.load = load
        start = self.levels(path[0])
        final = self.timing.gate.levels(path[-1])
        for _ in range(RETRIES):
            edges, reference, length = self.path_edges(path, slew)
            first = reference - length / 2
            end = reference + length / 2 + self.tail
            wave = self.transient(start, edges, loads, end)
            still = [measure.settled(wave.volts(p.lower())[-1], final[p] * self.vdd, self.vdd)
                     and measure.settled(measure.level_at(wave.time, wave.volts(p.lower()), first),
                                         final[p] * self.vdd, self.vdd)
                     for p in self.outputs]
            if all(still):
                energy = self.supply_energy(wave, first - ramp(QUICK_SLEW))
                own = measure.charge(wave.time, wave.amperes(f"v{pin.lower()}"), first - ramp(QUICK_SLEW))
                return {"energy": energy, "capacitance": abs(own) / self.vdd}
            self.settle_scale *= 2
            self.tail_scale *= 2
        raise CharacteriseError(f"{self.cell}: outputs moved or did not settle when {pin} moved alone")

    def pin_charge(self, path, pin, slew, load):
        """Capacitance of `pin` from its own charge over the swing, in a move that may take
        outputs with it."""
        self.load = load
        edges, reference, length = self.path_edges(path, slew)
        first = reference - length / 2
        end = reference + length / 2 + self.tail
        wave = self.transient(self.levels(path[0]), edges, {p: load for p in self.outputs}, end)
        own = measure.charge(wave.time, wave.amperes(f"v{pin.lower()}"), first - ramp(QUICK_SLEW))
        return abs(own) / self.vdd

    def glitch(self, constraint, clock_slew, data_slew, setup, load, raised=False):
        """Share of vdd by which the worst output or dynamic node that must hold leaves its
        precharged rail, from the clock's rising 50 % point on, when the constrained pin makes its
        edge `setup` before that point.

        The other data pins start idle and reach their side levels with quick edges SETTLE_FLOOR
        before either timed edge starts, as the encoder's inputs arrive early in precharge. A DC
        start would charge the inner nodes of a stack to the rail, which no precharge does, and
        hide the charge they share. The constrained pin starts at its level before the edge in
        the operating point, as after a long precharge, or, with `raised`, starts idle and reaches
        that level with the side pins, as in a running clock.
        """
        gate = self.timing.gate
        level = 1 if constraint.edge == "rise" else 0
        side = side_state(gate, constraint)
        start = {p: (self.timing.idle[p] if p in self.timing.idle else 0) for p in self.inputs}
        start[gate.clock] = 0
        if not raised:
            start[constraint.pin] = 1 - level
        final = dict(side, **{gate.clock: 1, constraint.pin: level})
        clock_ramp, data_ramp, quick = ramp(clock_slew), ramp(data_slew), ramp(QUICK_SLEW)
        self.load = load

        # the run starts from the operating point before the quick edges
        early = dict(side, **{constraint.pin: 1 - level})
        moving = [p for p, v in early.items() if v != start[p]]
        first = 0.1e-9 + (quick + SETTLE_FLOOR if moving else 0)
        clock_time = max(setup + data_ramp / 2, clock_ramp / 2) + first
        data_time = clock_time - setup
        edges = [(p, 0.1e-9 + quick / 2, early[p] * self.vdd, quick) for p in moving]
        edges += [(constraint.pin, data_time, level * self.vdd, data_ramp),
                  (gate.clock, clock_time, self.vdd, clock_ramp)]
        end = max(clock_time + clock_ramp / 2, data_time + data_ramp / 2) + SETTLE_FLOOR
        wave = self.transient({p: v * self.vdd for p, v in start.items()}, edges,
                              {p: load for p in self.outputs}, end)
        worst = 0.0
        for name, rail in holding(self.timing, final).items():
            volts = wave.volts(name.lower() if name in gate.precharged else f"xdut.{name}")
            worst = max(worst, measure.worst_departure(wave.time, volts, rail * self.vdd,
                                                       self.vdd, clock_time))
        return worst

    def leakage(self, vector):
        """Power from every source in one static state, at a small gmin, in watts."""
        levels = self.levels(vector)
        lines = self.parameters(levels, [], {p: 1e-15 for p in self.outputs}, 1e-6)
        names = [f"i(v{p.lower()})" for p in self.inputs + list(self.supplies)]
        names += [f"v({p.lower()})" for p in self.outputs]
        lines += ["reset", f"option gmin={LEAKAGE_GMIN:g}", "op"] + [f"print {name}" for name in names]
        values = self.session.values("\n".join(lines), names)
        expected = self.timing.gate.levels(vector)
        for output in self.outputs:
            if not measure.settled(values[f"v({output.lower()})"], expected[output] * self.vdd, self.vdd):
                raise CharacteriseError(f"{self.cell}: {output} is at {values[f'v({output.lower()})']:.3f} V "
                                        f"in leakage state {vector}")
        volts = {**levels, **self.supplies}
        return sum(-volts[p] * values[f"i(v{p.lower()})"] for p in volts)

    def close(self):
        self.session.close()


def idle_precharge(timing):
    """The input vector with the clock at 0 and every data pin at its idle level."""
    gate = timing.gate
    return tuple(0 if pin == gate.clock else timing.idle[pin] for pin in gate.inputs)


def through_precharge(timing, path):
    """`path` reached from the idle precharge state, which raises its first state's data pins
    in one precharge move; None where the path already starts there."""
    idle = idle_precharge(timing)
    if path[0] == idle:
        return None
    if path[0][timing.gate.inputs.index(timing.gate.clock)] != 0:
        raise CharacteriseError(f"a walk starts with the clock high: {vector_text(timing.gate, path[0])}")
    return (idle,) + tuple(path)


def raised_start(timing, constraint):
    """Whether a setup search's constrained pin stands away from its idle level before its edge,
    so that its state has two starts."""
    level = 1 if constraint.edge == "rise" else 0
    return 1 - level != timing.idle[constraint.pin]


def node_precharge(timing):
    """{dynamic node: its level while the clock is low}."""
    gate = timing.gate
    low = dict.fromkeys(gate.inputs, 0)
    return {node: int(logic.holds(text, low)) for node, text in (timing.nodes or {}).items()}


def holding(timing, final):
    """{output or dynamic node: precharged level} of those that the final levels keep at it."""
    gate = timing.gate
    levels = gate.levels(tuple(final[p] for p in gate.inputs))
    held = {pin: level for pin, level in gate.precharged.items() if levels[pin] == level}
    precharge = dict(final, **{gate.clock: 0})
    for node, text in (timing.nodes or {}).items():
        rail = 1 if logic.holds(text, precharge) else 0
        if logic.holds(text, final) == bool(rail):
            held[node] = rail
    if not held:
        raise CharacteriseError("no output or node holds its precharged level at the end of the search")
    return held


def pick_slowest(delays):
    """Indices of the candidates to sweep; delays[candidate][probe] in s.

    The slowest at the middle probe is always swept. Another candidate is swept as well only
    where it is slower than that one at some probe by more than CLOSE (a share) and CLOSE_S,
    since signoff allows 5 % or 2 ps and nearly equal side states would double the work.
    """
    if not delays or not all(delays):
        raise CharacteriseError("no candidate was measured")
    probes = len(delays[0])
    middle = probes // 2
    first = max(range(len(delays)), key=lambda c: delays[c][middle])
    chosen = {first}
    for p in range(probes):
        slowest = max(range(len(delays)), key=lambda c: delays[c][p])
        reference = delays[first][p]
        if delays[slowest][p] - reference > max(CLOSE * reference, CLOSE_S):
            chosen.add(slowest)
    return sorted(chosen)


def vector_text(gate, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(gate.inputs, vector))


def sense_filter(candidates, arc, edge, clock):
    """The candidates that the arc describes: its sense, and for a data arc no clock move, since
    a data pin that moves with the clock (an unfooted gate's precharge) belongs to the clock arc."""
    if arc.related != clock:
        candidates = [c for c in candidates if clock not in c.moved]
    wanted = edge if arc.sense == "positive_unate" else 1 - edge
    kept = [c for c in candidates if c.after[arc.related] == wanted]
    if candidates and not kept:
        raise CharacteriseError(f"arc {arc.related} to {arc.output} is {arc.sense}, and the function "
                                f"makes {arc.output} {'rise' if edge else 'fall'} the other way")
    return kept


# the whole cell

def progress(text):
    print(text, flush=True)


def cell_inputs(cell, corner, root):
    """The kit counterpart's table index at `corner` and the extracted netlist of `cell`."""
    info_path = cellinfo.sizes_path(cell, root)
    counterpart = read_toml(info_path).get("kit_counterpart")
    if not counterpart:
        raise CharacteriseError(f"{info_path} names no kit_counterpart")
    kit = kit_lib_path(corner)
    index = kit_index(kit.read_text(), counterpart, kit.name)
    netlist = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run signoff extract first")
    return index, netlist


def characterise(cell, corner, root=PROJECT_ROOT, log=progress):
    root = Path(root)
    family = cellinfo.family_of(cell)
    timing = read_timing(root / "cells" / family / "timing.toml")
    gate = timing.gate
    index, netlist = cell_inputs(cell, corner, root)
    slews, loads, constraint_slews = index["slews"], index["loads"], index["constraint_slews"]

    longest = max(len(change.path) - 1 for change in gate.changes())
    bench = Bench(cell, corner, netlist, timing, root / OUT / corner.name / cell, max(longest, 2), root)
    began = time.monotonic()
    result = {"cell": cell, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "index": index, "arcs": [], "setup": {}, "pulse": {}, "pins": {}, "leakage": []}
    try:
        # delay, slew and output energy tables
        for arc in timing.arcs:
            entry = {"related": arc.related, "output": arc.output, "sense": arc.sense,
                     "when": arc.when, "edges": {}}
            for edge in (0, 1):
                candidates = sense_filter(gate.candidates(arc.related, arc.output, edge, arc.when),
                                          arc, edge, gate.clock)
                if not candidates:
                    continue
                bench.relearn()
                chosen = candidates
                if len(candidates) > 1:
                    probes = [[bench.change(c.path, arc.output, edge, slews[p], loads[p])["delay"]
                               for p in PROBES] for c in candidates]
                    chosen = [candidates[k] for k in pick_slowest(probes)]
                tables = {"delay": [], "slew": [], "energy": []}
                for slew in slews:
                    rows = {key: [] for key in tables}
                    for load in loads:
                        found = max((bench.change(c.path, arc.output, edge, slew, load) for c in chosen),
                                    key=lambda f: f["delay"])
                        rows["delay"].append(found["delay"])
                        rows["slew"].append(found["slew"])
                        rows["energy"].append(found["energy"])
                    for key in tables:
                        tables[key].append(rows[key])
                tables["states"] = [vector_text(gate, c.path[-2]) for c in chosen]
                tables["candidates"] = len(candidates)
                entry["edges"]["rise" if edge else "fall"] = tables
            if not entry["edges"]:
                raise CharacteriseError(f"{cell}: arc {arc.related} to {arc.output} has no legal change")
            result["arcs"].append(entry)
            log(f"{cell} {corner.name}: arc {arc.related} to {arc.output} done, {bench.count} transients, "
                f"{time.monotonic() - began:.0f} s")

        # least clock pulses
        bench.relearn()
        result["pulse"] = pulse_widths(bench, timing, constraint_slews, loads[PULSE_LOAD])

        # non_seq setup of each data pin to the evaluate edge
        for constraint in timing.setups:
            table = [[search_setup(bench, constraint, related, constrained, loads[0])
                      for constrained in constraint_slews] for related in constraint_slews]
            result["setup"].setdefault(constraint.pin, []).append(
                {"edge": constraint.edge, "when": constraint.when, "values": table})
        log(f"{cell} {corner.name}: setup and pulse done, {bench.count} transients, "
            f"{time.monotonic() - began:.0f} s")

        # input capacitance and energy, one entry for each state class of the pin
        bench.relearn()
        for pin in gate.inputs:
            result["pins"][pin] = [pin_entry(bench, gate, pin, when, slews, loads[0])
                                   for when in timing.pin_power.get(pin, [None])]

        # leakage
        for when in timing.leakage:
            watts = bench.leakage(state_vector(gate, when))
            result["leakage"].append({"when": when, "watts": watts})
    finally:
        bench.close()
    return finished(result, bench, began, log)


def finished(result, bench, began, log):
    """The result with the bench's count of transients and the seconds since `began`."""
    result["transients"] = bench.count
    result["seconds"] = round(time.monotonic() - began, 1)
    log(f"{bench.cell} {result['corner']}: {bench.count} transients in {result['seconds']} s")
    return result


def pin_entry(bench, gate, pin, when, slews, load):
    """Energy per slew and capacitance of `pin` moving alone with the outputs still, from a
    state that meets `when` (any state when None)."""
    found = {"when": when}
    for edge in (0, 1):
        quiet = [c for c in gate.quiet(pin, edge) if when is None or logic.holds(when, c.before)]
        if not quiet:
            continue
        path = quiet[0].path
        if when is not None and len(quiet) > 1:
            # the states of one class still differ (a kill hides how many nodes race), so the
            # state of median energy stands for the class
            sample = [quiet[round(k * (len(quiet) - 1) / (PIN_STATES - 1))]
                      for k in range(PIN_STATES)] if len(quiet) > PIN_STATES else quiet
            energies = [bench.quiet(c.path, pin, slews[0], load)["energy"] for c in sample]
            path = sample[median_index(energies)].path
        runs = [bench.quiet(path, pin, slew, load) for slew in slews]
        found["rise" if edge else "fall"] = {
            "energy": [r["energy"] for r in runs], "capacitance": runs[0]["capacitance"],
            "state": vector_text(gate, path[-2])}
    if len(found) > 1:
        return found
    if when is not None:
        raise CharacteriseError(f"{bench.cell}: {pin} never moves alone with the outputs still "
                                f"when {when}")

    # a pin that always moves an output (L0 of the M2CMOS NAND block): its charge is read in
    # such a move, and its switching energy belongs to the output arcs
    for edge in (0, 1):
        alone = [c for c in gate.changes() if c.moved == (pin,) and c.after[pin] == edge]
        if alone:
            charge = bench.pin_charge(alone[0].path, pin, slews[0], load)
            found["rise" if edge else "fall"] = {
                "energy": [0.0] * len(slews), "capacitance": charge,
                "state": vector_text(gate, alone[0].path[-2]), "outputs_move": True}
    if len(found) == 1:
        raise CharacteriseError(f"{bench.cell}: {pin} never moves alone")
    return found


def median_index(values):
    """Index of the median of `values`, the lower one of an even count."""
    if not values:
        raise CharacteriseError("no value to take a median of")
    order = sorted(range(len(values)), key=lambda k: values[k])
    return order[(len(values) - 1) // 2]


def pulse_widths(bench, timing, slews, load):
    """Least CLK high and low times: the clock edge's ramp, or the time for the output to come
    within 10 % of its rail plus half the ramp, whichever is longer."""
    gate = timing.gate
    clock = gate.clock
    widths = {}
    for phase, edge_of_clock in (("high", 1), ("low", 0)):
        scenarios = []
        for arc in timing.arcs:
            for edge in (0, 1):
                leaving = gate.precharged[arc.output] != edge
                if leaving != (phase == "high"):
                    continue
                changes = gate.candidates(arc.related, arc.output, edge, arc.when)
                for change in sense_filter(changes, arc, edge, gate.clock):
                    path = change.path
                    if clock not in change.moved:
                        # evaluation from data: the data moves at the clock edge itself
                        if len(path) < 3 or gate_moved(gate, path[-3], path[-2]) != (clock,):
                            continue
                        path = path[:-2] + path[-1:]
                    if path[-2][gate.inputs.index(clock)] == edge_of_clock:
                        continue
                    scenarios.append((path, arc.output, edge))
        if not scenarios:
            raise CharacteriseError(f"{bench.cell}: no change times the {phase} clock phase")
        row = []
        for slew in slews:
            full = max(bench.change(path, output, edge, slew, load)["full"] for path, output, edge in scenarios)
            row.append(pulse_width(full, slew))
        widths[phase] = row
    return widths


def pulse_width(full, slew):
    """The time to the output's 10 % band plus half the clock ramp, and at least the whole ramp."""
    return max(full + ramp(slew) / 2, ramp(slew))


def within_glitch(share):
    return share <= GLITCH


def gate_moved(gate, before, after):
    return tuple(pin for pin, old, new in zip(gate.inputs, before, after) if old != new)


def search_setup(bench, constraint, clock_slew, data_slew, load):
    """Least time from the data pin's 50 % point to the clock's rising 50 % point that keeps every
    output and dynamic node that must hold within GLITCH of its precharged rail, by bisection
    over SEARCH_STEPS steps."""
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    low = -(clock_ramp / 2 + data_ramp / 2 + 0.3e-9)
    high = clock_ramp / 2 + data_ramp / 2 + 1e-9
    return bisect(lambda setup: setup_holds(bench, constraint, clock_slew, data_slew, setup, load),
                  low, high, SEARCH_STEPS,
                  f"{bench.cell} {constraint.edge} setup of {constraint.pin}")


def setup_holds(bench, constraint, clock_slew, data_slew, setup, load):
    """Whether the held nodes keep within GLITCH from every start of the constrained pin. The
    start raised in precharge is run first, and where it fails the other run is not needed."""
    starts = (True, False) if raised_start(bench.timing, constraint) else (False,)
    return all(within_glitch(bench.glitch(constraint, clock_slew, data_slew, setup, load, raised))
               for raised in starts)


def bisect(passes, low, high, steps, what):
    """The passing end after `steps` halvings of [low, high], where low must fail and high pass."""
    if not passes(high):
        raise CharacteriseError(f"{what}: still fails at {high * 1e12:.4g} ps, the top of its range")
    if passes(low):
        raise CharacteriseError(f"{what}: already passes at {low * 1e12:.4g} ps, the bottom of its range")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def job_size(cell, root):
    """A rough measure of a cell's run time: a constraint search, nine bisections, costs about
    three delay sweeps."""
    from dense_pulse import sequential

    path = Path(root) / "cells" / cellinfo.family_of(cell) / "timing.toml"
    if sequential.is_register(path):
        return sequential.JOB_SIZE
    timing = read_timing(path)
    return len(timing.arcs) + 3 * len(timing.setups)


def run_one(job):
    cell, corner_name, root = job
    from dense_pulse import sequential

    corner = next(c for c in corners(root) if c.name == corner_name)
    if sequential.is_register(Path(root) / "cells" / cellinfo.family_of(cell) / "timing.toml"):
        result = sequential.characterise_register(cell, corner, root)
    else:
        result = characterise(cell, corner, root)
    out = Path(root) / OUT / corner.name / f"{cell}.json"
    out.write_text(json.dumps(result, indent=1) + "\n")
    return cell, corner.name, result["transients"], result["seconds"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dense_pulse.characterise")
    parser.add_argument("cells", nargs="+", help="cells to characterise")
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--jobs", type=int, default=1, help="workers, one ngspice process each")
    parser.add_argument("--root", type=Path, default=PROJECT_ROOT)
    arguments = parser.parse_args(argv)
    try:
        names = [c.name for c in corners(arguments.root)]
        wanted = arguments.corners or names
        unknown = sorted(set(wanted) - set(names))
        if unknown:
            raise CharacteriseError(f"unknown corners {unknown}; the specification has {names}")
        # the longest jobs first, so no long job starts last on an idle machine
        jobs = sorted(((cell, corner, arguments.root) for cell in arguments.cells for corner in wanted),
                      key=lambda job: -job_size(job[0], job[2]))
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            for cell, corner, count, seconds in pool.map(run_one, jobs):
                print(f"characterised {cell} at {corner}: {count} transients, {seconds} s")
    except (CharacteriseError, spice.SpiceError, measure.MeasureError, logic.LogicError,
            cellinfo.CellInfoError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

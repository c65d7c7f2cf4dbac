# Boolean functions in Liberty syntax, and the legal moves of a clocked gate
import collections
import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class LogicError(Exception):
    pass


def parse(text):
    """Parse a Liberty expression (!, ', &, *, ^, |, +, parentheses) into a nested tuple."""
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other in "!'&*^|+()":
            tokens.append(("op", other))
        else:
            raise LogicError(f"cannot read {other!r} in {text!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind != "end":
            take()
        if kind == "op" and value == "!":
            node = ("not", primary())
        elif kind == "op" and value == "(":
            node = either()
            if peek() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {text!r}")
            take()
        elif kind in ("name", "const"):
            node = (kind, value)
        else:
            raise LogicError(f"expression {text!r} ends early or has a stray {value!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def both():
        node = primary()
        while peek() in (("op", "&"), ("op", "*")):
            take()
            node = ("and", node, primary())
        return node

    def differ():
        node = both()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, both())
        return node

    def either():
        node = differ()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, differ())
        return node

    tree = either()
    if position != len(tokens):
        raise LogicError(f"cannot read {text!r} past {tokens[position][1]!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(child) for child in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise LogicError(f"no level given for {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def holds(text, levels):
    return evaluate(parse(text), levels) == 1


@dataclass(frozen=True)
class Change:
    """The last move of a path of input vectors, each vector a tuple in the gate's input order."""
    path: tuple
    moved: tuple
    before: dict
    after: dict

    def meets(self, when):
        """Whether a `when` holds before the move, or after it when the move sets one of its pins."""
        if when is None:
            return True
        tree = parse(when)
        if evaluate(tree, self.before) == 1:
            return True
        return bool(set(self.moved) & names(tree)) and evaluate(tree, self.after) == 1


class Gate:
    """A clocked gate: evaluates while the clock is 1, precharges while it is 0.

    While it evaluates, a data pin may move only if no output goes back to its precharged
    level (the inputs are monotonic). A kill pin, such as N of the priority cell, may also
    move away from its idle level when that pulls outputs back. A data pin that must stand at
    its precharge level while the clock is 0 (`legal`) moves together with the clock's falling
    edge, which is how an unfooted gate is precharged.
    """

    def __init__(self, inputs, functions, legal="1", clock="CLK", kills=None):
        self.inputs = tuple(inputs)
        self.clock = clock
        self.kills = dict(kills or {})
        if clock not in self.inputs:
            raise LogicError(f"the clock {clock} is not an input")
        unknown = set(self.kills) - set(self.inputs) | ({clock} & set(self.kills))
        if unknown or any(level not in (0, 1) for level in self.kills.values()):
            raise LogicError(f"kill pins {sorted(self.kills)} must be data inputs with an idle level 0 or 1")
        self.trees = {pin: parse(text) for pin, text in functions.items()}
        self.legal_tree = parse(legal)
        for pin, tree in [*self.trees.items(), ("legal", self.legal_tree)]:
            unknown = names(tree) - set(self.inputs)
            if unknown:
                raise LogicError(f"{pin} names {sorted(unknown)}, which are no inputs")
        self.precharged = self._precharged()
        self._changes = None

    def levels(self, vector):
        levels = dict(zip(self.inputs, vector))
        levels.update({pin: evaluate(tree, levels) for pin, tree in self.trees.items()})
        return levels

    def legal(self, vector):
        return evaluate(self.legal_tree, dict(zip(self.inputs, vector))) == 1

    def vectors(self):
        return [v for v in itertools.product((0, 1), repeat=len(self.inputs)) if self.legal(v)]

    def _precharged(self):
        at = self.inputs.index(self.clock)
        found = {}
        for vector in self.vectors():
            if vector[at] == 0:
                for pin in self.trees:
                    found.setdefault(pin, set()).add(self.levels(vector)[pin])
        if not found:
            raise LogicError("no legal vector has the clock at 0")
        mixed = [pin for pin, levels in found.items() if len(levels) != 1]
        if mixed:
            raise LogicError(f"{', '.join(mixed)} take both levels while the clock is 0")
        return {pin: levels.pop() for pin, levels in found.items()}

    def flip(self, vector, moved):
        return tuple(1 - level if pin in moved else level
                     for pin, level in zip(self.inputs, vector))

    def moves(self, vector):
        """{moved pins: next vector} of every allowed move from a vector."""
        found = {}
        for pin in self.inputs:
            after = self.flip(vector, (pin,))
            if self.legal(after):
                found[(pin,)] = after
        if not self.legal(self.flip(vector, (self.clock,))):
            for pin in self.inputs:
                moved = (self.clock, pin)
                if pin != self.clock and self.legal(self.flip(vector, moved)):
                    found[moved] = self.flip(vector, moved)
        if vector[self.inputs.index(self.clock)] == 1:
            before = self.levels(vector)
            found = {moved: after for moved, after in found.items()
                     if self.clock in moved or self._monotonic(moved, before, after)}
        return found

    def _monotonic(self, moved, before, after):
        if len(moved) == 1 and moved[0] in self.kills and before[moved[0]] == self.kills[moved[0]]:
            return True
        return all(self.levels(after)[pin] == before[pin] or before[pin] == level
                   for pin, level in self.precharged.items())

    def changes(self):
        """Every allowed move of every reachable vector, each with a shortest path from precharge."""
        if self._changes is not None:
            return self._changes
        at = self.inputs.index(self.clock)
        starts = [vector for vector in self.vectors() if vector[at] == 0]
        paths = {vector: (vector,) for vector in starts}
        queue = collections.deque(starts)
        found = []
        while queue:
            vector = queue.popleft()
            for moved, after in self.moves(vector).items():
                path = paths[vector] + (after,)
                if after not in paths:
                    paths[after] = path
                    queue.append(after)
                found.append(Change(path, moved, self.levels(vector), self.levels(after)))
        self._changes = found
        return found

    def candidates(self, related, output, edge, when=None):
        """The changes that make `output` go to `edge` with `related` moving, fewest pins moved first."""
        found = [change for change in self.changes()
                 if related in change.moved and change.before[output] == 1 - edge
                 and change.after[output] == edge and change.meets(when)]
        least = min((len(change.moved) for change in found), default=0)
        return [change for change in found if len(change.moved) == least]

    def quiet(self, pin, edge):
        """The changes in which `pin` alone goes to `edge` and no output moves."""
        return [change for change in self.changes()
                if change.moved == (pin,) and change.after[pin] == edge
                and all(change.before[out] == change.after[out] for out in self.trees)]

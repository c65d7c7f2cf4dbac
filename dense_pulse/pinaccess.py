# Least count of met1 access points per signal pin over every placement on the unithd site
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import math

from dense_pulse.cellinfo import POWER_PINS, is_signal
from dense_pulse.lef import Region, SITE_WIDTH, template_nm

# sky130hd met1 tracks, the same pitch and offset in both directions
TRACK_PITCH = template_nm("met1_x_pitch")
TRACK_OFFSET = template_nm("met1_x_offset")
assert (TRACK_PITCH, TRACK_OFFSET) == (template_nm("met1_y_pitch"), template_nm("met1_y_offset"))
MCON_HALF = template_nm("mcon_size") // 2

# site positions x0 = 460 k repeat their track offsets after 17 sites
PLACEMENTS = math.lcm(SITE_WIDTH, TRACK_PITCH) // SITE_WIDTH


class PinAccessError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)


NUMBER = re.compile(r"-?\d+(\.\d+)?$")


def tokens(text):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for word in line.replace(";", " ; ").split():
            yield number, word


class Parser:
    def __init__(self, text, source):
        self.words = list(tokens(text))
        self.position = 0
        self.source = source

    def fail(self, message):
        line = self.words[min(self.position, len(self.words) - 1)][0] if self.words else 0
        raise PinAccessError(f"{self.source}: line {line}: {message}")

    def next(self):
        if self.position >= len(self.words):
            self.fail("unexpected end of file")
        word = self.words[self.position][1]
        self.position += 1
        return word

    def peek(self):
        return self.words[self.position][1] if self.position < len(self.words) else None

    def statement(self):
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def nm(self, word):
        if not NUMBER.match(word):
            self.fail(f"expected a number, found {word!r}")
        value = float(word) * 1000
        if abs(value - round(value)) > 1e-6:
            self.fail(f"{word} is off the 1 nm grid")
        return round(value)

    def expect_end(self, name):
        word = self.next()
        if word != name:
            self.fail(f"expected 'END {name}', found 'END {word}'")

    def parse(self):
        macros = []
        while (word := self.peek()) is not None:
            if word == "MACRO":
                macros.append(self.macro())
            elif word == "END":
                self.next()
                if self.next() != "LIBRARY":
                    self.fail("expected 'END LIBRARY'")
                if self.peek() is not None:
                    self.fail("text after 'END LIBRARY'")
            elif word in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN"):
                self.statement()
            else:
                self.fail(f"unexpected {word!r} outside a macro")
        if not macros:
            raise PinAccessError(f"{self.source}: no MACRO found")
        return macros

    def macro(self):
        self.next()
        macro = Macro(self.next())
        while True:
            word = self.peek()
            if word == "PIN":
                self.next()
                name = self.next()
                macro.pins[name] = self.pin(name)
            elif word == "OBS":
                self.next()
                self.geometry()
            elif word == "END":
                self.next()
                self.expect_end(macro.name)
                break
            elif word == "SIZE":
                words = self.statement()
                if len(words) != 4 or words[2] != "BY":
                    self.fail(f"garbled SIZE of {macro.name}")
                macro.width, macro.height = self.nm(words[1]), self.nm(words[3])
            elif word == "ORIGIN":
                words = self.statement()
                if len(words) != 3 or (self.nm(words[1]), self.nm(words[2])) != (0, 0):
                    self.fail(f"ORIGIN of {macro.name} is not 0 0")
            elif word in ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "PROPERTY"):
                self.statement()
            elif word is None:
                self.fail(f"MACRO {macro.name} has no END")
            else:
                self.fail(f"unexpected {word!r} in MACRO {macro.name}")
        if macro.width is None:
            raise PinAccessError(f"{self.source}: MACRO {macro.name} has no SIZE")
        return macro

    def pin(self, name):
        rects = {}
        use = None
        while True:
            word = self.peek()
            if word == "PORT":
                self.next()
                for layer, layer_rects in self.geometry().items():
                    rects.setdefault(layer, []).extend(layer_rects)
            elif word == "END":
                self.next()
                self.expect_end(name)
                return {"use": use, "rects": rects}
            elif word == "USE":
                words = self.statement()
                if len(words) != 2:
                    self.fail(f"garbled USE of pin {name}")
                use = words[1]
            elif word in ("DIRECTION", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                self.statement()
            elif word is None:
                self.fail(f"PIN {name} has no END")
            else:
                self.fail(f"unexpected {word!r} in PIN {name}")

    def geometry(self):
        rects = {}
        layer = None
        while True:
            word = self.next()
            if word == "END":
                return rects
            if word == "LAYER":
                words = self.statement()
                if len(words) != 1:
                    self.fail("garbled LAYER statement")
                layer = words[0]
            elif word == "RECT":
                words = self.statement()
                if len(words) != 4:
                    self.fail(f"RECT needs four numbers, found {len(words)}")
                if layer is None:
                    self.fail("RECT before any LAYER")
                x0, y0, x1, y1 = (self.nm(w) for w in words)
                if x1 <= x0 or y1 <= y0:
                    self.fail("RECT with no area")
                rects.setdefault(layer, []).append((x0, y0, x1, y1))
            else:
                self.fail(f"unexpected {word!r} in geometry")


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PinAccessError(f"{path}: cannot read ({error.strerror})")
    return Parser(text, path).parse()


def track_offsets():
    # offset of the first vertical track in cell coordinates, per site k
    return [(k, (TRACK_OFFSET - SITE_WIDTH * k) % TRACK_PITCH) for k in range(PLACEMENTS)]


def access_points(region, x_offset):
    if region.is_empty():
        return 0
    x0, y0, x1, y1 = region.bbox()
    count = 0
    x = x_offset + TRACK_PITCH * -(-(x0 + MCON_HALF - x_offset) // TRACK_PITCH)
    while x + MCON_HALF <= x1:
        y = TRACK_OFFSET + TRACK_PITCH * -(-(y0 + MCON_HALF - TRACK_OFFSET) // TRACK_PITCH)
        while y + MCON_HALF <= y1:
            if region.covers(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF):
                count += 1
            y += TRACK_PITCH
        x += TRACK_PITCH
    return count


def pin_figure(region, width):
    """Least access count over every site offset, unflipped and mirrored, with where it occurs."""
    placements = []
    for orientation, shape in (("N", region), ("FN", region.mirrored(width))):
        for k, offset in track_offsets():
            placements.append((access_points(shape, offset), k, orientation))
    return min(placements, key=lambda p: p[0])


def evaluate(paths):
    rows = []
    for path in paths:
        for macro in read_lef(path):
            signal_pins = sorted(name for name in macro.pins if is_signal(name))
            if not signal_pins:
                raise PinAccessError(f"{path}: MACRO {macro.name} has no signal pins")
            for name in signal_pins:
                rects = macro.pins[name]["rects"].get("li1")
                if not rects:
                    raise PinAccessError(f"{path}: pin {name} of {macro.name} has no li1 shapes")
                count, k, orientation = pin_figure(Region.from_rects(rects), macro.width)
                rows.append((macro.name, name, count, k, orientation))
    return rows


def netlist_ports(path):
    """Port lists of the subcircuits in a SPICE netlist, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinAccessError(f"{path}: {error.strerror}") from None
    ports = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise PinAccessError(f"{path}: no .subckt line")
    return ports


def check_ports(rows, netlist):
    """Every signal port of each netlist subcircuit is a counted pin of that cell."""
    counted = {}
    for cell, pin, *_ in rows:
        counted.setdefault(cell, set()).add(pin)
    for cell, ports in netlist_ports(netlist).items():
        if cell not in counted:
            continue
        missing = sorted(set(ports) - set(POWER_PINS) - counted[cell])
        extra = sorted(counted[cell] - set(ports))
        if missing or extra:
            raise PinAccessError(f"{cell}: netlist ports and LEF pins differ "
                                 f"(not in the LEF: {missing or 'none'}, not in the netlist: {extra or 'none'})")
        return cell
    raise PinAccessError(f"{netlist}: no subcircuit of the LEF's cells")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = None
    if len(argv) >= 2 and argv[0] == "--netlist":
        netlist, argv = argv[1], argv[2:]
    if not argv:
        print("usage: python -m dense_pulse.pinaccess [--netlist SPICE] LEF...", file=sys.stderr)
        return 2
    try:
        rows = evaluate(argv)
        if netlist:
            check_ports(rows, netlist)
    except PinAccessError as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<24} {'pin':<8} {'points':>6}  worst placement")
    for cell, pin, count, k, orientation in rows:
        print(f"{cell:<24} {pin:<8} {count:>6}  site {k} {orientation}")
    print(f"cell_min_points = {min(row[2] for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

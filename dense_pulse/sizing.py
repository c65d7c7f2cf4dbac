# Sizing rules of the dense-pulse cells, and the writer of their size tables, schematics and report
import argparse
import difflib
import importlib.util
import math
import os
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from dense_pulse import schematic, spice, template

PROJECT_ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m dense_pulse.sizing"
GENERATOR = f"`{COMMAND}`"
UNIT_PMOS_FILE = Path("tech") / "unit_pmos.toml"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"

TEMPLATE = template.load()


def template_nm(key):
    return round(TEMPLATE.value(key) * 1000)


# widths and lengths in nm
GRID = 5
UNIT_NMOS = 420
MINIMUM = 420
LENGTH = template_nm("gate_min_l")
MAX_FINGER = {"nfet_01v8": template_nm("ndiff_max_height"),
              "pfet_01v8_hvt": template_nm("pdiff_max_height")}
SKEW_RATIO = {"ms": 4, "m2": 2}
KEEPER_PERCENT = 10
SETTLE_PASSES = 4

# fold estimate of a row: contacted poly pitch, diffusion from its end to the first gate
SITE = template_nm("site_width")
POLY_PITCH = LENGTH + 2 * template_nm("licon_gate_space") + template_nm("licon_size")
STRIP_END = (template_nm("diff_enc_licon_end") + template_nm("licon_size")
             + template_nm("licon_gate_space"))
STRIP_SPACE = template_nm("diff_space")
EDGE = STRIP_SPACE // 2

# unit pMOS search, bounds in 0.01 um steps
SEARCH_LOW = 42
SEARCH_HIGH = 400
SEARCH_STEPS = 12
HAND_W0 = 1000
HAND_AGREEMENT = Fraction(1, 10)
NMOS_CURRENT_RANGE_UA = (100, 400)


class SizingError(Exception):
    pass


def um(value):
    """Print nm as um, trimmed to at least two decimals (630 -> 0.63, 419.5 -> 0.4195)."""
    text = f"{float(value) / 1000:.4f}".rstrip("0")
    whole, _, decimals = text.partition(".")
    return f"{whole}.{decimals.ljust(2, '0')}"


# rules

def grid_up(value):
    return math.ceil(Fraction(value) / GRID) * GRID


def series_width(widths):
    return 1 / sum(Fraction(1, w) for w in widths)


def at_least_minimum(exact, where, rule, log):
    """Grid a rule's exact width, or take the minimum device when the rule is at or under it.

    A rule that lands exactly on the minimum is logged as well, because the device then
    sits on the minimum and any smaller input would make the minimum win.
    """
    if exact < MINIMUM:
        log.append(f"{where}: minimum wins, {rule} gives {um(exact)} um, "
                   f"under the minimum device {um(MINIMUM)} um")
        return MINIMUM
    if exact == MINIMUM:
        log.append(f"{where}: minimum by a tie, {rule} gives exactly "
                   f"the minimum device {um(MINIMUM)} um")
        return MINIMUM
    return grid_up(exact)


def keeper_width(fought, where, log):
    exact = Fraction(fought * KEEPER_PERCENT, 100)
    return at_least_minimum(exact, where, f"{KEEPER_PERCENT} % of the fought {um(fought)} um", log)


def skew_width(balanced, ratio, where, log):
    exact = Fraction(balanced, ratio)
    return at_least_minimum(exact, where, f"balanced {um(balanced)} um over skew ratio {ratio}", log)


def footer_width(proposed, served):
    half = Fraction(sum(served), 2)
    if proposed >= half:
        return proposed
    return grid_up(half)


def widen_path(widths, target):
    """Scale every device of a series path by one factor until the path drives like `target`."""
    equivalent = series_width(widths)
    if equivalent >= target:
        return list(widths)
    factor = Fraction(target) / equivalent
    widened = [grid_up(w * factor) for w in widths]
    if series_width(widened) < target:
        raise SizingError(f"path {widths} could not be widened to {um(target)} um")
    return widened


def split_fingers(total, max_finger):
    """Return (count, finger width): the fewest equal fingers, the total rounded up to split evenly."""
    count = math.ceil(Fraction(total, max_finger))
    return count, grid_up(Fraction(total, count))


# devices and cells

@dataclass
class Device:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    rule: str
    fingers: int = 1
    finger_width: int = 0

    def split(self):
        if self.width % GRID:
            raise SizingError(f"device {self.name}: {self.width} nm is off the {GRID} nm grid")
        self.fingers, self.finger_width = split_fingers(self.width, MAX_FINGER[self.type])
        self.width = self.fingers * self.finger_width


@dataclass(frozen=True)
class CellSpec:
    name: str
    family: str
    description: str
    ports: tuple
    outputs: tuple
    clocks: tuple
    counterpart: str
    drive: int
    sizer: object
    p_strips: tuple
    n_strips: tuple


def family_modules(root=PROJECT_ROOT):
    """The sizer module of every family folder, in name order."""
    modules = []
    for path in sorted(Path(root, "cells").glob("*/sizer.py")):
        name = f"cells.{path.parent.name}.sizer"
        module = sys.modules.get(name)
        if module is None:
            loader = importlib.util.spec_from_file_location(name, path)
            module = importlib.util.module_from_spec(loader)
            sys.modules[name] = module
            loader.loader.exec_module(module)
        modules.append(module)
    return modules


def cell_specs(root=PROJECT_ROOT):
    specs = [spec for module in family_modules(root) for spec in module.CELLS]
    names = [spec.name for spec in specs]
    if len(set(names)) != len(names):
        raise SizingError(f"a cell is listed by two family sizers: {sorted(names)}")
    return specs


# fold estimate

def strip_contacts(strip, devices, where):
    """Return the contact nets of a diffusion strip, or raise if its fingers cannot abut."""
    first = devices[strip[0]]
    for start in (first.drain, first.source):
        contacts = [start]
        for name in strip:
            device = devices[name]
            if contacts[-1] == device.drain:
                contacts.append(device.source)
            elif contacts[-1] == device.source:
                contacts.append(device.drain)
            else:
                break
        else:
            return contacts
    raise SizingError(f"{where}: fingers {' '.join(strip)} cannot share diffusion in this order")


def check_fold(spec, devices):
    """Check that the strips of each row hold every finger of that row once, and abut."""
    by_name = {device.name: device for device in devices}
    folds = {}
    for row, strips, prefix in (("p", spec.p_strips, "pfet"), ("n", spec.n_strips, "nfet")):
        unknown = [name for strip in strips for name in strip if name not in by_name]
        if unknown:
            raise SizingError(f"{spec.name}: {row} row fold names unknown devices {unknown}")
        placed = Counter(name for strip in strips for name in strip)
        wanted = Counter({d.name: d.fingers for d in devices if d.type.startswith(prefix)})
        if placed != wanted:
            raise SizingError(f"{spec.name}: {row} row fold places fingers {dict(placed)}, "
                              f"the size table has {dict(wanted)}")
        folds[row] = [(strip, strip_contacts(strip, by_name, f"{spec.name} {row} row"))
                      for strip in strips]
    return folds


def strip_length(gates):
    return 2 * STRIP_END + LENGTH + (gates - 1) * POLY_PITCH


def row_width(gate_counts):
    return (2 * EDGE + sum(strip_length(gates) for gates in gate_counts)
            + (len(gate_counts) - 1) * STRIP_SPACE)


def estimate_width(rows):
    """Return (row name, width in nm, sites) of the busier of the rows {name: gates per strip}."""
    name = max(rows, key=lambda row: row_width(rows[row]))
    width = row_width(rows[name])
    return name, width, math.ceil(Fraction(width, SITE))


def fold_text(fold):
    parts = []
    for strip, contacts in fold:
        text = f"[{contacts[0]}]"
        for name, net in zip(strip, contacts[1:]):
            text += f" {name} [{net}]"
        parts.append(text)
    return " | ".join(parts)


# LEF widths

def lef_width(path, macro):
    """Return the SIZE width in nm of `macro` in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read LEF {path} ({error.strerror})") from None
    body = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                     text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise SizingError(f"LEF {path} has no macro {macro}")
    size = re.search(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", body.group(1),
                     re.MULTILINE)
    if size is None:
        raise SizingError(f"LEF {path}: macro {macro} has no readable SIZE line")
    return round(float(size.group(1)) * 1000)


def sites(width, what):
    if width <= 0 or width % SITE:
        raise SizingError(f"{what} is {um(width)} um, not a whole number of {um(SITE)} um sites")
    return width // SITE


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit LEF cannot be read")
    return Path(root) / KIT_LEF


# unit pMOS

def unit_pmos_deck(models):
    return f"""unit pMOS search, pfet_01v8_hvt width with the drive of the 0.42 um nfet_01v8
{models}
.param wp={um(HAND_W0)}
.temp 25
.option tnom=25
vn dn 0 1.8
vgn gn 0 1.8
vs vdd 0 1.8
vp dp 0 0
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w={um(UNIT_NMOS)} l={um(LENGTH)}
XP dp 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w={{wp}} l={um(LENGTH)}

* shell variables carry the search, because every op starts a new plot
.control
op
let v = -i(vn)
set in_n = "$&v"
let v = i(vp)
set ip_w0 = "$&v"

set lo = {SEARCH_LOW}
set hi = {SEARCH_HIGH}
let w = $lo / 100
set w = "$&w"
alterparam wp = $w
reset
op
let v = i(vp)
set ip_lo = "$&v"
let w = $hi / 100
set w = "$&w"
alterparam wp = $w
reset
op
let v = i(vp)
set ip_hi = "$&v"

* bisect in 0.01 um steps
set steps = 0
repeat {SEARCH_STEPS}
  let gap = $hi - $lo
  if gap > 1
    let mid = floor(($lo + $hi) / 2)
    set mid = "$&mid"
    let w = mid / 100
    set w = "$&w"
    alterparam wp = $w
    reset
    op
    let v = i(vp)
    if v >= $in_n
      set hi = $mid
      set ip_hi = "$&v"
    else
      set lo = $mid
      set ip_lo = "$&v"
    end
    let n = $steps + 1
    set steps = "$&n"
  end
end

echo "in_n = $in_n"
echo "ip_w0 = $ip_w0"
echo "lo = $lo"
echo "ip_lo = $ip_lo"
echo "hi = $hi"
echo "ip_hi = $ip_hi"
echo "steps = $steps"
.endc
.end
"""


def microamps(amps):
    return round(amps * 1e6, 3)


def search_unit_pmos(run_dir):
    """Run the search in one ngspice process and return the record of tech/unit_pmos.toml."""
    names = ("in_n", "ip_w0", "lo", "ip_lo", "hi", "ip_hi", "steps")
    values = spice.run(unit_pmos_deck(spice.model_library("tt")), names, run_dir)
    if values["hi"] - values["lo"] != 1:
        raise SizingError(f"unit pMOS search did not close to one 0.01 um step in "
                          f"{SEARCH_STEPS} steps (between {values['lo'] / 100} and "
                          f"{values['hi'] / 100} um)")

    nmos_current = microamps(values["in_n"])
    w0_current = microamps(values["ip_w0"])
    hand = Fraction(HAND_W0) * Fraction(nmos_current) / Fraction(w0_current)
    width = round(values["hi"]) * 10
    record = {
        "corner": "tt",
        "temperature": 25,
        "vdd": 1.8,
        "length": LENGTH / 1000,
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8_hvt",
        "nmos_width": UNIT_NMOS / 1000,
        "nmos_current_ua": nmos_current,
        "width": width / 1000,
        "pmos_current_ua": microamps(values["ip_hi"]),
        "below_width": (width - 10) / 1000,
        "below_current_ua": microamps(values["ip_lo"]),
        "search_steps": round(values["steps"]),
        "hand_estimate": {
            "w0": HAND_W0 / 1000,
            "pmos_current_ua": w0_current,
            "width": round(float(hand) / 1000, 3),
            "difference_pct": round(float(abs(width - hand) / hand) * 100, 1),
        },
    }
    check_unit_pmos(record, "unit pMOS search")
    return record


def unit_pmos_text(record):
    hand = record["hand_estimate"]
    return (
        f"# Written by `{COMMAND} --unit-pmos` from one ngspice run; do not edit.\n"
        f"corner = \"{record['corner']}\"\n"
        f"temperature = {record['temperature']}\n"
        f"vdd = {record['vdd']}\n"
        f"length = {record['length']}\n"
        f"nmos = \"{record['nmos']}\"\n"
        f"pmos = \"{record['pmos']}\"\n"
        f"nmos_width = {record['nmos_width']}\n"
        f"\n"
        f"# saturation currents at |Vgs| = |Vds| = vdd, width is the first 0.01 um step\n"
        f"# whose current reaches that of the nMOS\n"
        f"nmos_current_ua = {record['nmos_current_ua']}\n"
        f"width = {record['width']}\n"
        f"pmos_current_ua = {record['pmos_current_ua']}\n"
        f"below_width = {record['below_width']}\n"
        f"below_current_ua = {record['below_current_ua']}\n"
        f"search_steps = {record['search_steps']}\n"
        f"\n"
        f"# w0 * nmos_current / pmos_current at w0, linear in width\n"
        f"[hand_estimate]\n"
        f"w0 = {hand['w0']}\n"
        f"pmos_current_ua = {hand['pmos_current_ua']}\n"
        f"width = {hand['width']}\n"
        f"difference_pct = {hand['difference_pct']}\n"
    )


def number(table, key, source):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{source}: {key} missing or not a number")
    return Fraction(str(value))


def check_unit_pmos(record, source):
    """Check a unit pMOS record for plausible currents, a closed search and the hand estimate."""
    nmos_current = number(record, "nmos_current_ua", source)
    low, high = NMOS_CURRENT_RANGE_UA
    if not low <= nmos_current <= high:
        raise SizingError(f"{source}: nMOS current {float(nmos_current)} uA at {um(UNIT_NMOS)} um "
                          f"is outside {low} to {high} uA; check the width units")

    width = number(record, "width", source) * 1000
    below = number(record, "below_width", source) * 1000
    if width.denominator != 1 or width % 10:
        raise SizingError(f"{source}: width {float(width) / 1000} is not a whole 0.01 um step")
    if width - below != 10:
        raise SizingError(f"{source}: below_width is not one 0.01 um step under width")
    pmos_current = number(record, "pmos_current_ua", source)
    below_current = number(record, "below_current_ua", source)
    if not below_current < nmos_current <= pmos_current:
        raise SizingError(f"{source}: the pMOS currents ({float(below_current)} and "
                          f"{float(pmos_current)} uA) do not bracket the nMOS current "
                          f"{float(nmos_current)} uA")

    hand = record.get("hand_estimate")
    if not isinstance(hand, dict):
        raise SizingError(f"{source}: hand_estimate table missing")
    w0 = number(hand, "w0", source) * 1000
    w0_current = number(hand, "pmos_current_ua", source)
    if w0_current <= 0:
        raise SizingError(f"{source}: hand estimate pMOS current is not positive")
    estimate = w0 * nmos_current / w0_current
    recorded = number(hand, "width", source) * 1000
    if abs(recorded - estimate) > 1:
        raise SizingError(f"{source}: hand estimate width {float(recorded) / 1000} does not follow "
                          f"from its currents ({float(estimate) / 1000:.3f})")
    if abs(width - estimate) > HAND_AGREEMENT * estimate:
        raise SizingError(f"{source}: search result {float(width) / 1000} um and hand estimate "
                          f"{float(estimate) / 1000:.3f} um differ by more than "
                          f"{float(HAND_AGREEMENT) * 100:.0f} %")
    return int(width)


def load_unit_pmos(path):
    """Return the unit pMOS width in nm from tech/unit_pmos.toml, after checking the record."""
    try:
        record = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"cannot read {UNIT_PMOS_FILE} ({error.strerror}); "
                          f"run `{COMMAND} --unit-pmos`") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{UNIT_PMOS_FILE}: not valid TOML ({error})") from None
    return check_unit_pmos(record, str(UNIT_PMOS_FILE))


# outputs

def size_table_text(spec, unit_pmos, devices):
    lines = [
        f"# Written by {GENERATOR} from the sizing rules; do not edit.",
        f'cell = "{spec.name}"',
        f'family = "{spec.family}"',
        "ports = [" + ", ".join(f'"{port}"' for port in spec.ports) + "]",
        "outputs = [" + ", ".join(f'"{port}"' for port in spec.outputs) + "]",
        "clocks = [" + ", ".join(f'"{port}"' for port in spec.clocks) + "]",
        f"unit_nmos = {um(UNIT_NMOS)}",
        f"unit_pmos = {um(unit_pmos)}",
        f'kit_counterpart = "{spec.counterpart}"',
    ]
    for device in devices:
        lines += [
            "",
            "[[device]]",
            f'name = "{device.name}"',
            f'type = "{device.type}"',
            f'drain = "{device.drain}"',
            f'gate = "{device.gate}"',
            f'source = "{device.source}"',
            f'bulk = "{device.bulk}"',
            f"l = {um(LENGTH)}",
            f"w = {um(device.width)}".ljust(18) + "# total width",
            f"fingers = {device.fingers}",
            f"finger_w = {um(device.finger_width)}",
            f'rule = "{device.rule}"',
        ]
    return "\n".join(lines) + "\n"


FORMULA = (
    "Each row is folded into diffusion strips with every source and drain contacted. "
    f"A strip of g gates is 2 x {um(STRIP_END)} + {um(LENGTH)} + (g - 1) x {um(POLY_PITCH)} um "
    "long (strip ends, gate length, contacted poly pitch), strips stand "
    f"{um(STRIP_SPACE)} um apart and the outer strips {um(EDGE)} um from each cell edge. "
    f"The busier row sets the width, rounded up to whole {um(SITE)} um sites."
)


def cell_report(spec, devices, folds, root):
    rows = {row: [len(strip) for strip, _ in fold] for row, fold in folds.items()}
    busier, estimate, estimate_sites = estimate_width(rows)
    kit = lef_width(kit_lef(), spec.counterpart)
    drawn_lef = root / "cells" / spec.family / f"{spec.name}.lef"
    if drawn_lef.exists():
        drawn = lef_width(drawn_lef, spec.name)
        drawn_row = f"| drawn layout (LEF) | {sites(drawn, spec.name)} | {um(drawn)} |"
    else:
        drawn_row = "| drawn layout | not drawn yet | |"

    lines = [f"## {spec.name}", "", spec.description, "",
             "| device | type | drain | gate | source | width | fingers | rule |",
             "|---|---|---|---|---|---|---|---|"]
    for d in devices:
        lines.append(f"| {d.name} | {d.type} | {d.drain} | {d.gate} | {d.source} | "
                     f"{um(d.width)} | {d.fingers} x {um(d.finger_width)} | {d.rule} |")
    lines += ["",
              f"The p row is folded as {fold_text(folds['p'])}, the n row as "
              f"{fold_text(folds['n'])}. The {busier} row is the busier one.",
              "",
              "| width | sites | um |",
              "|---|---|---|",
              f"| estimated from the {busier} row | {estimate_sites} | {um(estimate)} |",
              f"| {spec.counterpart} | {sites(kit, spec.counterpart)} | {um(kit)} |",
              drawn_row,
              ""]
    return "\n".join(lines)


def generate(root=PROJECT_ROOT):
    """Return {relative path: text} of every sizing output, built in memory."""
    root = Path(root)
    unit_pmos = load_unit_pmos(root / UNIT_PMOS_FILE)
    log = [f"# Written by {GENERATOR} from the sizing rules; do not edit."]
    outputs = {}
    sections = []
    for spec in cell_specs(root):
        devices = spec.sizer(spec.name, unit_pmos, spec.drive, log)
        folds = check_fold(spec, devices)
        table_text = size_table_text(spec, unit_pmos, devices)
        table = schematic.parse_table(table_text, spec.name)
        folder = Path("cells") / spec.family
        outputs[folder / f"{spec.name}.sizes.toml"] = table_text
        outputs[folder / f"{spec.name}.spice"] = schematic.write_spice(
            table, f"{GENERATOR} (dense_pulse.schematic) from {spec.name}.sizes.toml")
        sections.append(cell_report(spec, devices, folds, root))

    outputs[Path("cells") / "sizing.log"] = "\n".join(log) + "\n"
    outputs[Path("cells") / "sizing.md"] = "\n".join([
        f"<!-- Written by {GENERATOR} from the sizing rules; do not edit. -->",
        "# Sizing report",
        "",
        f"Widths are in um. The unit nMOS is {um(UNIT_NMOS)} um and the unit pMOS is "
        f"{um(unit_pmos)} um, from {UNIT_PMOS_FILE.as_posix()}. Every minimum device and every "
        f"open choice is listed in cells/sizing.log.",
        "",
        FORMULA,
        "",
    ] + sections)
    return outputs


def check(root, outputs):
    """Compare generated outputs with the files on disk and return the differences."""
    differences = []
    for relative, text in outputs.items():
        path = Path(root) / relative
        if not path.exists():
            differences.append(f"{relative.as_posix()} is missing\n")
            continue
        committed = path.read_text()
        if committed != text:
            differences.append("".join(difflib.unified_diff(
                committed.splitlines(keepends=True), text.splitlines(keepends=True),
                f"{relative.as_posix()} (committed)", f"{relative.as_posix()} (rules)")))
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", action="store_true",
                        help="regenerate in memory and fail with a diff if committed outputs differ")
    action.add_argument("--unit-pmos", action="store_true",
                        help="rerun the ngspice search, rewrite tech/unit_pmos.toml, then the outputs")
    parser.add_argument("--root", type=Path, default=PROJECT_ROOT, help="project folder")
    arguments = parser.parse_args(argv)
    root = arguments.root

    try:
        if arguments.unit_pmos:
            record = search_unit_pmos(root / "build" / "spice" / "unit_pmos")
            (root / UNIT_PMOS_FILE).write_text(unit_pmos_text(record))
            print(f"{UNIT_PMOS_FILE.as_posix()}: unit pMOS {record['width']} um")
        outputs = generate(root)
    except (SizingError, spice.SpiceError, schematic.SchematicError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    if arguments.check:
        differences = check(root, outputs)
        if differences:
            sys.stdout.write("".join(differences))
            print(f"sizing: {len(differences)} committed output(s) differ from the rules; "
                  f"rerun {GENERATOR}", file=sys.stderr)
            return 1
        print(f"sizing: {len(outputs)} outputs match the rules")
        return 0

    for relative, text in outputs.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {relative.as_posix()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# LEF view of a drawn cell, and the merged library LEF
import argparse
import sys
from pathlib import Path

import gdstk

from dense_pulse import cellinfo, template

TEMPLATE = template.load()


def template_nm(key):
    return round(TEMPLATE.value(key) * 1000)


CELL_HEIGHT = template_nm("cell_height")
SITE_WIDTH = template_nm("site_width")
RAIL_HALF_WIDTH = template_nm("rail_met1_width") // 2

AREAID_SC = TEMPLATE.layer("areaid_sc")
LI1, LI1_PIN, LI1_LABEL = (TEMPLATE.layer(n) for n in ("li1", "li1_pin", "li1_label"))
MET1, MET1_PIN, MET1_LABEL = (TEMPLATE.layer(n) for n in ("met1", "met1_pin", "met1_label"))
NWELL, NWELL_PIN, NWELL_LABEL = (TEMPLATE.layer(n) for n in ("nwell", "nwell_pin", "nwell_label"))
PWELL_PIN, PWELL_LABEL = TEMPLATE.layer("pwell_pin"), TEMPLATE.layer("pwell_label")

HEADER = 'VERSION 5.7 ;\n  BUSBITCHARS "[]" ;\n  DIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def fmt_um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


def fmt_um2(nm2):
    return f"{nm2 // 10**6}.{nm2 % 10**6:06d}"


def merge_intervals(intervals):
    merged = []
    for x0, x1 in sorted(intervals):
        if x1 <= x0:
            continue
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return tuple(merged)


def subtract_intervals(intervals, cut):
    result = []
    for x0, x1 in intervals:
        pieces = [(x0, x1)]
        for c0, c1 in cut:
            pieces = [p for a, b in pieces
                      for p in ((a, min(b, c0)), (max(a, c1), b)) if p[1] > p[0]]
        result.extend(pieces)
    return merge_intervals(result)


class Region:
    """Union of Manhattan shapes on a nanometre grid, kept as horizontal slabs.

    Each slab is (y0, y1, intervals) with disjoint sorted x intervals. Slabs do
    not overlap, and two touching slabs never hold the same intervals.
    """

    def __init__(self, slabs=()):
        canonical = []
        for y0, y1, intervals in sorted(slabs):
            if y1 <= y0 or not intervals:
                continue
            if canonical and canonical[-1][1] == y0 and canonical[-1][2] == intervals:
                canonical[-1] = (canonical[-1][0], y1, intervals)
            else:
                canonical.append((y0, y1, intervals))
        self.slabs = tuple(canonical)

    @classmethod
    def from_polygons(cls, polygons):
        """polygons: lists of integer (x, y) points, each a simple Manhattan ring."""
        edges = []
        ys = set()
        for points in polygons:
            for (xa, ya), (xb, yb) in zip(points, points[1:] + points[:1]):
                if xa != xb and ya != yb:
                    raise LefError(f"shape with a non-Manhattan edge at ({fmt_um(xa)}, {fmt_um(ya)})")
                if xa == xb and ya != yb:
                    edges.append((xa, min(ya, yb), max(ya, yb), id(points)))
                ys.update((ya, yb))

        ys = sorted(ys)
        slabs = []
        for y0, y1 in zip(ys, ys[1:]):
            crossings = {}
            for x, lo, hi, owner in edges:
                if lo <= y0 and hi >= y1:
                    crossings.setdefault(owner, []).append(x)
            intervals = []
            for xs in crossings.values():
                xs.sort()
                intervals.extend(zip(xs[0::2], xs[1::2]))
            slabs.append((y0, y1, merge_intervals(intervals)))
        return cls(slabs)

    @classmethod
    def from_rects(cls, rects):
        return cls.from_polygons([[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for x0, y0, x1, y1 in rects])

    def _breaks(self):
        return {y for y0, y1, _ in self.slabs for y in (y0, y1)}

    def _intervals(self, y0, y1):
        for s0, s1, intervals in self.slabs:
            if s0 <= y0 and s1 >= y1:
                return intervals
        return ()

    def _combine(self, other, operation):
        ys = sorted(self._breaks() | other._breaks())
        return Region([(y0, y1, operation(self._intervals(y0, y1), other._intervals(y0, y1)))
                       for y0, y1 in zip(ys, ys[1:])])

    def union(self, other):
        return self._combine(other, lambda a, b: merge_intervals(a + b))

    def subtract(self, other):
        return self._combine(other, subtract_intervals)

    def intersect(self, other):
        return self._combine(other, lambda a, b: subtract_intervals(a, subtract_intervals(a, b)))

    def is_empty(self):
        return not self.slabs

    def mirrored(self, width):
        return Region([(y0, y1, merge_intervals((width - x1, width - x0) for x0, x1 in intervals))
                       for y0, y1, intervals in self.slabs])

    def contains_point(self, x, y):
        return any(y0 <= y <= y1 and any(x0 <= x <= x1 for x0, x1 in intervals)
                   for y0, y1, intervals in self.slabs)

    def covers(self, x0, y0, x1, y1):
        """True when the closed box lies wholly inside the region."""
        ys = sorted({y0, y1} | {y for y in self._breaks() if y0 < y < y1})
        for a, b in zip(ys, ys[1:]):
            if not any(i0 <= x0 and i1 >= x1 for i0, i1 in self._intervals(a, b)):
                return False
        return True

    def bbox(self):
        xs = [x for _, _, intervals in self.slabs for interval in intervals for x in interval]
        return (min(xs), self.slabs[0][0], max(xs), self.slabs[-1][1])

    def rects(self):
        """Rectangles covering the region, merged upwards, in a fixed order."""
        done = []
        open_rects = {}
        last_y1 = None
        for y0, y1, intervals in self.slabs:
            still_open = {}
            for interval in intervals:
                if last_y1 == y0 and interval in open_rects:
                    still_open[interval] = open_rects.pop(interval)
                else:
                    still_open[interval] = y0
            done.extend((x0, start, x1, last_y1) for (x0, x1), start in open_rects.items())
            open_rects = still_open
            last_y1 = y1
        done.extend((x0, start, x1, last_y1) for (x0, x1), start in open_rects.items())
        return sorted(done, key=lambda r: (r[1], r[0], r[3], r[2]))


# reading the layout

def to_nm(value):
    return round(value * 1000)


def polygon_points(polygon):
    return [(to_nm(x), to_nm(y)) for x, y in polygon.points]


def read_layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: no such file")
    try:
        library = gdstk.read_gds(str(gds_path), unit=1e-6)
    except Exception as error:
        raise LefError(f"{gds_path}: not a readable GDS ({error})")

    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{gds_path}: needs exactly one top cell, found {len(tops)} ({names})")
    top = tops[0]

    shapes = {}
    for polygon in top.get_polygons(include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon_points(polygon))
    labels = [(label.text, (label.layer, label.texttype), to_nm(label.origin[0]), to_nm(label.origin[1]))
              for label in top.get_labels()]
    return top.name, shapes, labels


def cell_box(shapes, source):
    boxes = shapes.get(AREAID_SC, [])
    if not boxes:
        raise LefError(f"{source}: no areaid.standardc (81/4) box")
    if len(boxes) > 1:
        raise LefError(f"{source}: {len(boxes)} areaid.standardc (81/4) shapes, expected one box")
    region = Region.from_polygons(boxes)
    rects = region.rects()
    if len(rects) != 1:
        raise LefError(f"{source}: the areaid.standardc (81/4) shape is not a rectangle")
    x0, y0, width, height = rects[0]
    if (x0, y0) != (0, 0):
        raise LefError(f"{source}: the cell box starts at ({fmt_um(x0)}, {fmt_um(y0)}), not at the origin")
    if height != CELL_HEIGHT:
        raise LefError(f"{source}: cell height {fmt_um(height)} is not {fmt_um(CELL_HEIGHT)}")
    if width % SITE_WIDTH:
        raise LefError(f"{source}: cell width {fmt_um(width)} is not a multiple of the {fmt_um(SITE_WIDTH)} site")
    return width


def collect_pins(shapes, labels, source):
    """Map every labelled net to its pin region, checking labels against pin shapes."""
    # label layer, pin shape layer, names allowed there
    kinds = {
        LI1_LABEL: (LI1_PIN, None),
        MET1_LABEL: (MET1_PIN, {"VGND", "VPWR"}),
        NWELL_LABEL: (NWELL_PIN, {"VPB"}),
        PWELL_LABEL: (PWELL_PIN, {"VNB"}),
    }
    pins = {}
    for label_layer, (pin_layer, allowed) in kinds.items():
        pin_shapes = [Region.from_polygons([points]) for points in shapes.get(pin_layer, [])]
        owners = [set() for _ in pin_shapes]
        layer_name = "/".join(map(str, label_layer))
        for text, layer, x, y in labels:
            if layer != label_layer:
                continue
            if allowed is not None and text not in allowed:
                raise LefError(f"{source}: label {text} on {layer_name} (only {', '.join(sorted(allowed))} go there)")
            if allowed is None and not cellinfo.is_signal(text):
                raise LefError(f"{source}: supply {text} labelled on li1 ({layer_name})")
            hits = [i for i, shape in enumerate(pin_shapes) if shape.contains_point(x, y)]
            if not hits:
                raise LefError(f"{source}: label {text} at ({fmt_um(x)}, {fmt_um(y)}) has no "
                               f"{'/'.join(map(str, pin_layer))} pin shape under it")
            for i in hits:
                owners[i].add(text)

        for shape, names in zip(pin_shapes, owners):
            x0, y0, _, _ = shape.bbox()
            where = f"{'/'.join(map(str, pin_layer))} pin shape at ({fmt_um(x0)}, {fmt_um(y0)})"
            if not names:
                raise LefError(f"{source}: {where} has no label")
            if len(names) > 1:
                raise LefError(f"{source}: {where} carries labels of several nets ({', '.join(sorted(names))})")
            name = names.pop()
            pins[name] = pins.get(name, Region()).union(shape)

    signal = sorted(name for name in pins if cellinfo.is_signal(name))
    for i, a in enumerate(signal):
        for b in signal[i + 1:]:
            if not pins[a].intersect(pins[b]).is_empty():
                raise LefError(f"{source}: pin shapes of {a} and {b} overlap")
    return pins


# writing the macro

def rect_lines(rects, indent="        "):
    return [f"{indent}RECT {' '.join(fmt_um(v) for v in rect)} ;" for rect in rects]


def pin_block(name, layer, rects, info):
    direction, use = info.pin_direction(name)
    lines = [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if name in cellinfo.ABUTMENT_PINS:
        lines.append("    SHAPE ABUTMENT ;")
    if direction == "INPUT":
        area = info.gate_area_nm2(name)
        if area == 0:
            raise LefError(f"{info.path}: input {name} drives no gate in the size table")
        lines.append(f"    ANTENNAGATEAREA {fmt_um2(area)} ;")
    # ANTENNADIFFAREA of outputs is not written yet
    lines += ["    PORT", f"      LAYER {layer} ;"]
    lines += rect_lines(rects)
    lines += ["    END", f"  END {name}"]
    return lines


def macro_text(gds_path, sizes=None):
    source = str(gds_path)
    cell, shapes, labels = read_layout(gds_path)
    width = cell_box(shapes, source)
    try:
        info = cellinfo.read_sizes(sizes or cellinfo.sizes_path(cell))
    except cellinfo.CellInfoError as error:
        raise LefError(str(error))
    if info.cell != cell:
        raise LefError(f"{info.path}: size table is for {info.cell}, the layout's top cell is {cell}")

    pins = collect_pins(shapes, labels, source)
    missing = [port for port in info.ports if port not in pins]
    if missing:
        raise LefError(f"{source}: ports of the size table missing from the layout: {', '.join(missing)}")
    extra = sorted(set(pins) - set(info.ports))
    if extra:
        raise LefError(f"{source}: labelled pins not in the size table: {', '.join(extra)}")

    li1 = Region.from_polygons(shapes.get(LI1, []))
    met1 = Region.from_polygons(shapes.get(MET1, []))
    nwell = Region.from_polygons(shapes.get(NWELL, []))
    if nwell.is_empty():
        raise LefError(f"{source}: no nwell (64/20) drawing for VPB")

    # rails are the full-width met1 bands, and their pin shapes must sit on them
    rails = {
        "VGND": Region.from_rects([(0, -RAIL_HALF_WIDTH, width, RAIL_HALF_WIDTH)]),
        "VPWR": Region.from_rects([(0, CELL_HEIGHT - RAIL_HALF_WIDTH, width, CELL_HEIGHT + RAIL_HALF_WIDTH)]),
    }
    for name, rail in rails.items():
        if not rail.subtract(met1).is_empty():
            raise LefError(f"{source}: {name} rail {rail_text(rail)} is not drawn on met1 (68/20)")
        if not pins[name].subtract(rail).is_empty():
            raise LefError(f"{source}: {name} pin shape lies outside its rail {rail_text(rail)}")

    signals = sorted(name for name in pins if cellinfo.is_signal(name))
    for name in signals:
        if not pins[name].subtract(li1).is_empty():
            raise LefError(f"{source}: pin shape of {name} is not covered by li1 (67/20) drawing")

    # hd draws no pwell either, yet its LEF gives VNB a pwell rectangle. We give the cell area below the nwell.
    nwell_y_low = nwell.bbox()[1]
    ports = {
        "VGND": ("met1", rails["VGND"].rects()),
        "VPWR": ("met1", rails["VPWR"].rects()),
        "VPB": ("nwell", nwell.rects()),
        "VNB": ("pwell", [(0, 0, width, nwell_y_low)]),
    }
    for name in signals:
        ports[name] = ("li1", pins[name].rects())

    pin_regions = Region()
    for name in signals:
        pin_regions = pin_regions.union(pins[name])
    obstructions = [("li1", li1.subtract(pin_regions)),
                    ("met1", met1.subtract(rails["VGND"]).subtract(rails["VPWR"]))]

    lines = [f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {fmt_um(width)} BY {fmt_um(CELL_HEIGHT)} ;", "  SYMMETRY X Y R90 ;", "  SITE unithd ;"]
    for name in sorted(ports):
        layer, rects = ports[name]
        lines += pin_block(name, layer, rects, info)

    lines.append("  OBS")
    for layer, region in obstructions:
        if not region.is_empty():
            lines.append(f"      LAYER {layer} ;")
            lines += rect_lines(region.rects())
    lines += ["  END", f"END {cell}"]
    return cell, "\n".join(lines) + "\n"


def rail_text(rail):
    x0, y0, x1, y1 = rail.bbox()
    return f"({fmt_um(x0)}, {fmt_um(y0)})-({fmt_um(x1)}, {fmt_um(y1)})"


def cell_lef(gds_path, sizes=None):
    cell, macro = macro_text(gds_path, sizes)
    first = f"# Written by `python -m dense_pulse.lef` from the layout of {cell}; do not edit.\n"
    return first + HEADER + macro + "END LIBRARY\n"


# merging cell views

def split_macro(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read ({error.strerror})")

    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("MACRO ")]
    if len(starts) != 1:
        raise LefError(f"{path}: expected one MACRO, found {len(starts)}")
    start = starts[0]
    name = lines[start].split()[1] if len(lines[start].split()) == 2 else None
    if name is None:
        raise LefError(f"{path}: garbled MACRO line: {lines[start]!r}")
    ends = [i for i, line in enumerate(lines) if line.rstrip() == f"END {name}"]
    if len(ends) != 1 or ends[0] < start:
        raise LefError(f"{path}: MACRO {name} has no closing 'END {name}'")
    tail = [line for line in lines[ends[0] + 1:] if line.strip()]
    if tail != ["END LIBRARY"]:
        raise LefError(f"{path}: expected only 'END LIBRARY' after the macro")
    return name, "\n".join(lines[start:ends[0] + 1]) + "\n"


def merged_lef(paths):
    macros = {}
    for path in paths:
        name, macro = split_macro(path)
        if name in macros:
            raise LefError(f"{path}: macro {name} given twice")
        macros[name] = macro
    first = "# Written by `python -m dense_pulse.lef --merge` from the cell LEF views; do not edit.\n"
    return first + HEADER + "".join(macros[name] for name in sorted(macros)) + "END LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dense_pulse.lef", description="Write a cell's LEF from its GDS.")
    parser.add_argument("--merge", action="store_true", help="merge cell LEF views: OUT IN1 IN2 ...")
    parser.add_argument("--sizes", help="size table (default cells/<family>/<cell>.sizes.toml)")
    parser.add_argument("paths", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.merge:
            if len(args.paths) < 2:
                raise LefError("--merge needs OUT and at least one cell LEF")
            output, text = Path(args.paths[0]), merged_lef(args.paths[1:])
        else:
            if len(args.paths) != 2:
                raise LefError("expected CELL.gds CELL.lef")
            output, text = Path(args.paths[1]), cell_lef(args.paths[0], args.sizes)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Measure the sky130_fd_sc_hd template from the kit and write tech/template.toml."""

import argparse
import difflib
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "tech" / "template.toml"
HEADER = "# Written by tech/make_template.py from the kit; do not edit, rerun the script."

PREFIX = "sky130_fd_sc_hd__"
CELLS = ("nor4_1", "nand4_1", "inv_1", "dfxtp_1", "conb_1")
SITE = "unithd"

KIT_HD = "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_GDS = KIT_HD + "/gds/sky130_fd_sc_hd.gds"
KIT_LEF = KIT_HD + "/lef/sky130_fd_sc_hd.lef"
KIT_TECHLEF = KIT_HD + "/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
KIT_MR_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
KIT_FULL_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
KIT_MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
PLATFORM_TRACKS = "platforms/sky130hd/make_tracks.tcl"

DECK_NAMES = {"mr": "KLayout manufacturing deck", "full": "KLayout full deck",
              "magic": "Magic rules of sky130A"}

# [layer] items: c4m-pdk-sky130 gds_layers key (None when c4m has none) and kit layer name
LAYERS = (
    ("nwell", "nwm", "nwell.drawing"),
    ("diff", "difftap", "diff.drawing"),
    ("tap", None, "tap.drawing"),
    ("poly", "poly", "poly.drawing"),
    ("licon", "licon", "licon1.drawing"),
    ("li1", "li", "li1.drawing"),
    ("li1_label", None, "li1.label"),
    ("li1_pin", "li.pin", "li1.pin"),
    ("mcon", "mcon", "mcon.drawing"),
    ("met1", "m1", "met1.drawing"),
    ("met1_label", None, "met1.label"),
    ("met1_pin", "m1.pin", "met1.pin"),
    ("nsdm", "nsdm", "nsdm.drawing"),
    ("psdm", "psdm", "psdm.drawing"),
    ("hvtp", "hvtp", "hvtp.drawing"),
    ("npc", None, "npc.drawing"),
    ("areaid_sc", "areaid_sc", "areaid.standardc"),
    ("pwell_label", None, "pwell.label"),
    ("pwell_pin", None, "pwell.pin"),
    ("nwell_label", None, "nwell.label"),
    ("nwell_pin", None, "nwell.pin"),
)


def _spacing(prims, first, second):
    from pdkmaster.technology import primitive as prm
    for rule in prims.__iter_type__(prm.Spacing):
        names1 = tuple(p.name for p in rule.primitives1)
        names2 = tuple(p.name for p in (rule.primitives2 or ()))
        if names1 == (first,) and names2 == (second,):
            return rule.min_space
    return None


def _via_enclosure(prims, via, layer, side, top=False):
    via = prims[via]
    layers = via.top if top else via.bottom
    enclosures = via.min_top_enclosure if top else via.min_bottom_enclosure
    index = [p.name for p in layers].index(layer)
    return getattr(enclosures[index], side)


def _implant_enclosure(prims, device, implant):
    device = prims[device]
    index = [p.name for p in device.implant].index(implant)
    return device.min_gateimplant_enclosure[index].max()


def _well_enclosure(prims):
    difftap = prims["difftap"]
    return difftap.min_well_enclosure[[w.name for w in difftap.well].index("nwm")].max()


def _difftap_implant_enclosure(prims):
    difftap = prims["difftap"]
    return difftap.min_implant_enclosure[[i.name for i in difftap.implant].index("nsdm")].max()


# [rule] items: key, c4m-pdk-sky130 property (label and getter, or None),
# kit rule name, deck, output name in that deck and message filter, and kind
RULES = (
    ("diff_width", ("difftap.min_width", lambda p: p["difftap"].min_width),
     "difftap.1_a", "mr", None, "min"),
    ("diff_space", ("difftap.min_space", lambda p: p["difftap"].min_space),
     "difftap.3", "mr", None, "min"),
    ("poly_width", ("poly.min_width", lambda p: p["poly"].min_width),
     "poly.1a", "mr", None, "min"),
    ("poly_space", ("poly.min_space", lambda p: p["poly"].min_space),
     "poly.2", "mr", None, "min"),
    ("poly_diff_space", ("Spacing(difftap,poly).min_space", lambda p: _spacing(p, "difftap", "poly")),
     "poly.4", "full", None, "min"),
    ("poly_past_diff", ("mosgate.min_polyactive_extension", lambda p: p["mosgate"].min_polyactive_extension),
     "poly.8", "full", None, "min"),
    ("diff_past_poly", ("mosgate.min_sd_width", lambda p: p["mosgate"].min_sd_width),
     "poly.7", "full", None, "min"),
    ("gate_min_l", ("mosgate.computed.min_l", lambda p: p["mosgate"].computed.min_l),
     "poly.1a", "mr", None, "min"),
    ("nmos_min_w", ("mosgate_sc.min_w", lambda p: p["mosgate_sc"].min_w),
     "difftap.2", "full", "inside areaid.sc", "min"),
    ("pmos_min_w", ("mosgate.min_w", lambda p: p["mosgate"].min_w),
     "difftap.2", "full", "exempt areaid.sc", "min"),
    ("licon_size", ("licon.width", lambda p: p["licon"].width),
     "licon.3", "mr", None, "exact"),
    ("licon_space", ("licon.min_space", lambda p: p["licon"].min_space),
     "licon.2", "mr", None, "min"),
    ("diff_enc_licon", ("licon.min_bottom_enclosure[difftap].first",
                        lambda p: _via_enclosure(p, "licon", "difftap", "first")),
     "licon.5", "full", None, "min"),
    # c4m-pdk-sky130 gives difftap one end enclosure, which is the tap rule licon.7;
    # diffusion alone needs licon.5c, which only Magic's rules state
    ("diff_enc_licon_end", None, "licon.5c", "magic", "N-diffusion", "min"),
    ("tap_enc_licon_end", ("licon.min_bottom_enclosure[difftap].second",
                           lambda p: _via_enclosure(p, "licon", "difftap", "second")),
     "licon.7", "full", None, "min"),
    ("poly_enc_licon", ("licon.min_bottom_enclosure[poly].first",
                        lambda p: _via_enclosure(p, "licon", "poly", "first")),
     "licon.8", "full", None, "min"),
    ("poly_enc_licon_end", ("licon.min_bottom_enclosure[poly].second",
                            lambda p: _via_enclosure(p, "licon", "poly", "second")),
     "licon.8a", "full", None, "min"),
    ("licon_gate_space", ("mosgate.min_contactgate_space", lambda p: p["mosgate"].min_contactgate_space),
     "licon.11", "full", None, "min"),
    ("poly_licon_diff_space", ("Spacing(licon,difftap).min_space", lambda p: _spacing(p, "licon", "difftap")),
     "licon.14", "full", None, "min"),
    ("npc_enc_licon", None, "licon.15", "full", None, "min"),
    ("npc_width", None, "npc.1", "mr", None, "min"),
    ("npc_space", None, "npc.2", "mr", None, "min"),
    ("npc_gate_space", None, "npc.4", "full", None, "min"),
    ("li_width", ("li.min_width", lambda p: p["li"].min_width),
     "li.1", "mr", None, "min"),
    ("li_space", ("li.min_space", lambda p: p["li"].min_space),
     "li.3", "mr", None, "min"),
    ("li_enc_licon_end", ("licon.min_top_enclosure[li].second",
                          lambda p: _via_enclosure(p, "licon", "li", "second", top=True)),
     "li.5", "mr", None, "min"),
    ("li_min_area", ("li.min_area", lambda p: p["li"].min_area),
     "li.6", "mr", None, "area"),
    ("mcon_size", ("mcon.width", lambda p: p["mcon"].width),
     "ct.1_a", "mr", None, "exact"),
    ("mcon_space", ("mcon.min_space", lambda p: p["mcon"].min_space),
     "ct.2", "mr", None, "min"),
    ("met1_width", ("m1.min_width", lambda p: p["m1"].min_width),
     "m1.1", "mr", None, "min"),
    ("met1_space", ("m1.min_space", lambda p: p["m1"].min_space),
     "m1.2", "mr", None, "min"),
    ("met1_enc_mcon", ("mcon.min_top_enclosure[m1].first",
                       lambda p: _via_enclosure(p, "mcon", "m1", "first", top=True)),
     "791_m1.4", "mr", None, "min"),
    ("met1_enc_mcon_end", ("mcon.min_top_enclosure[m1].second",
                           lambda p: _via_enclosure(p, "mcon", "m1", "second", top=True)),
     "m1.5", "mr", None, "min"),
    ("met1_min_area", ("m1.min_area", lambda p: p["m1"].min_area),
     "m1.6", "mr", None, "area"),
    ("nwell_width", ("nwm.min_width", lambda p: p["nwm"].min_width),
     "nwell.1", "mr", None, "min"),
    ("nwell_space", ("nwm.min_space", lambda p: p["nwm"].min_space),
     "nwell.2a", "mr", None, "min"),
    ("nwell_enc_pdiff", ("difftap.min_well_enclosure[nwm]", _well_enclosure),
     "difftap.8", "full", None, "min"),
    ("nwell_ndiff_space", ("difftap.min_substrate_enclosure",
                           lambda p: p["difftap"].min_substrate_enclosure.max()),
     "difftap.9", "full", None, "min"),
    ("implant_enc_diff", ("difftap.min_implant_enclosure[nsdm]", _difftap_implant_enclosure),
     "n/psdm.5a", "full", None, "min"),
    ("implant_width", ("nsdm.min_width", lambda p: p["nsdm"].min_width),
     "nsdm.2", "mr", None, "min"),
    ("implant_space", ("nsdm.min_space", lambda p: p["nsdm"].min_space),
     "nsdm.1", "mr", None, "min"),
    ("hvtp_enc_pdiff", ("pfet_01v8_hvt.min_gateimplant_enclosure[hvtp]",
                        lambda p: _implant_enclosure(p, "pfet_01v8_hvt", "hvtp")),
     "hvtp.3", "full", None, "min"),
    ("hvtp_width", ("hvtp.min_width", lambda p: p["hvtp"].min_width),
     "hvtp.1", "mr", None, "min"),
    ("hvtp_space", ("hvtp.min_space", lambda p: p["hvtp"].min_space),
     "hvtp.2", "mr", None, "min"),
)


class SourceError(Exception):
    """An input is missing or does not say what we need."""

    def __init__(self, where, what):
        super().__init__(f"{where}: {what}")


def nm(value):
    return round(value * 1000)


def um(value_nm):
    return value_nm / 1000


def cell_list(cells):
    return ", ".join(cells)


def read_text(path):
    if not path.is_file():
        raise SourceError(path, "file not found")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise SourceError(path, "not a text file") from None


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SourceError("PDK_ROOT", "not set, so the kit files cannot be found")
    return Path(root) / relative


def flow_path(relative):
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise SourceError("FLOW_HOME", "not set, so the platform track file cannot be found")
    return Path(root) / relative


# track file

TRACK_LINE = re.compile(
    r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
    r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)"
)


def read_tracks(path):
    tracks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = TRACK_LINE.fullmatch(line)
        try:
            values = [nm(float(v)) for v in match.groups()[1:]] if match else None
        except ValueError:
            values = None
        if values is None:
            raise SourceError(path, f"line {number} is not a make_tracks line: {line!r}")
        layer = match.group(1)
        if layer in tracks:
            raise SourceError(path, f"line {number} repeats the tracks of {layer}")
        tracks[layer] = dict(zip(("x_offset", "x_pitch", "y_offset", "y_pitch"), values))
    for layer in ("li1", "met1"):
        if layer not in tracks:
            raise SourceError(path, f"no make_tracks line for {layer}")
    return tracks


# LEF

SIZE_LINE = re.compile(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")
SITE_LINE = re.compile(r"SITE\s+(\S+)\s*;")


def read_size(path, where, lines):
    sizes = [line.strip() for line in lines if line.strip().startswith("SIZE")]
    if len(sizes) != 1:
        raise SourceError(path, f"{where} has {len(sizes)} SIZE lines, expected one")
    match = SIZE_LINE.fullmatch(sizes[0])
    try:
        return tuple(nm(float(v)) for v in match.groups())
    except (AttributeError, ValueError):
        raise SourceError(path, f"{where} has a garbled SIZE line: {sizes[0]!r}") from None


def block(text, opening, name):
    match = re.search(rf"^\s*{opening}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    return match.group(1).splitlines() if match else None


def read_site(path):
    lines = block(read_text(path), "SITE", SITE)
    if lines is None:
        raise SourceError(path, f"no SITE {SITE}")
    return read_size(path, f"SITE {SITE}", lines)


def read_macros(path, site_size):
    text = read_text(path)
    macros = {}
    for cell in CELLS:
        name = PREFIX + cell
        lines = block(text, "MACRO", name)
        if lines is None:
            raise SourceError(path, f"no MACRO {name}")
        sites = [m.group(1) for m in (SITE_LINE.fullmatch(l.strip()) for l in lines) if m]
        if sites != [SITE]:
            raise SourceError(path, f"MACRO {name} does not use SITE {SITE}")
        width, height = read_size(path, f"MACRO {name}", lines)
        if height != site_size[1] or width % site_size[0]:
            raise SourceError(path, f"MACRO {name} SIZE {um(width)} BY {um(height)} "
                                    f"is not on the {SITE} site")
        macros[cell] = (width, height)
    return macros


# kit layer properties and DRC decks

LAYER_NAME = re.compile(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>")


def read_layer_names(path):
    names = {m.group(1): (int(m.group(2)), int(m.group(3)))
             for m in LAYER_NAME.finditer(read_text(path))}
    for _, _, kit_name in LAYERS:
        if kit_name not in names:
            raise SourceError(path, f"no layer {kit_name}")
    return names


DECK_OUTPUT = re.compile(r"""\.output\(\s*(["'])(.+?)\1\s*,\s*(["'])(.*?)\3\s*\)""")
DECK_VALUE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*um(²)?\s*$")


def read_deck(path):
    outputs = {}
    for match in DECK_OUTPUT.finditer(read_text(path)):
        outputs.setdefault(match.group(2), []).append(match.group(4))
    if not outputs:
        raise SourceError(path, "no rule outputs found")
    return outputs


MAGIC_RULE = re.compile(r'^\s*(surround|spacing|width)\s+(\S+)\s+(\S+)\s+(\d+)\b(.*?)"(.*)\((\S+)\)"\s*$',
                        re.S)


def read_magic_rules(path):
    """Messages of Magic's DRC statements, each ending in its value in um like the decks'."""
    outputs = {}
    text = read_text(path).replace("\\\n", " ")
    for line in text.splitlines():
        match = MAGIC_RULE.match(line)
        if match:
            value = int(match.group(4)) / 1000
            message = f"{match.group(6).strip()} : {value}um"
            outputs.setdefault(match.group(7), []).append(message)
    if not outputs:
        raise SourceError(path, "no DRC rules found")
    return outputs


def deck_value(decks, deck, output, only):
    path, outputs = decks[deck]
    messages = [m for m in outputs.get(output, ()) if only is None or only in m]
    values = set()
    for message in messages:
        match = DECK_VALUE.search(message)
        if not match:
            raise SourceError(path, f"rule {output} has no value in {message!r}")
        values.add(float(match.group(1)))
    if len(values) != 1:
        what = "not found" if not values else f"has {len(values)} values"
        raise SourceError(path, f"rule {output} {what}")
    return values.pop()


# GDS

def read_gds(path):
    if not path.is_file():
        raise SourceError(path, "file not found")
    # gdstk prints its own complaint on fd 2; fold it into our single line
    sys.stderr.flush()
    with tempfile.TemporaryFile() as captured:
        saved = os.dup(2)
        os.dup2(captured.fileno(), 2)
        try:
            library, failure = gdstk.read_gds(str(path), unit=1e-6), None
        except Exception as error:
            library, failure = None, error
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        captured.seek(0)
        complaint = captured.read().decode(errors="replace")
    if failure is not None:
        detail = complaint.replace("[GDSTK]", "").split("\n")[0].strip() or str(failure)
        raise SourceError(path, f"not a readable GDS file ({detail})")
    cells = {cell.name: cell for cell in library.cells}
    found = {}
    for cell in CELLS:
        if PREFIX + cell not in cells:
            raise SourceError(path, f"cell {PREFIX + cell} not found")
        found[cell] = cells[PREFIX + cell]
    return found


def polygons(cell, layer):
    return cell.get_polygons(include_paths=True, layer=layer[0], datatype=layer[1])


def bbox_nm(shapes):
    xs = [nm(x) for shape in shapes for x, _ in shape.points]
    ys = [nm(y) for shape in shapes for _, y in shape.points]
    return min(xs), min(ys), max(xs), max(ys)


def full_width_band(shapes, width, y):
    """Largest band around y over which the shapes cover the whole cell width."""
    def covered(low, high):
        strip = gdstk.rectangle((0, um(low)), (um(width), um(high)))
        return not gdstk.boolean(strip, shapes, "not", precision=1e-4)

    edges = sorted({nm(py) for shape in shapes for _, py in shape.points})
    below = [e for e in edges if e < y and covered(e, y)]
    above = [e for e in edges if e > y and covered(y, e)]
    if not below or not above:
        return None
    return min(below), max(above)


class Measure:
    """Per-cell values of one template item, checked for agreement."""

    def __init__(self, gds_path, cells, macros, layers):
        self.path = gds_path
        self.cells = cells
        self.macros = macros
        self.layers = layers

    def fail(self, cell, what):
        raise SourceError(self.path, f"{PREFIX}{cell}: {what}")

    def agree(self, what, values):
        """values maps cell to a value, or to None where the cell lacks the feature."""
        used = {cell: v for cell, v in values.items() if v is not None}
        if not used:
            raise SourceError(self.path, f"{what} is found in none of {cell_list(CELLS)}")
        if len(set(used.values())) != 1:
            found = ", ".join(f"{cell} {v}" for cell, v in used.items())
            raise SourceError(self.path, f"{what} disagrees across the cells ({found})")
        return next(iter(used.values())), list(used)

    def rail(self, cell, layer):
        width, height = self.macros[cell]
        shapes = polygons(self.cells[cell], self.layers[layer])
        widths = []
        for y in (0, height):
            band = full_width_band(shapes, width, y) if shapes else None
            if band is None:
                self.fail(cell, f"no {layer} rail across the cell at y = {um(y)}")
            low, high = band
            if y - low != high - y:
                self.fail(cell, f"{layer} rail at y = {um(y)} is not centred on the cell edge")
            widths.append(high - low)
        if widths[0] != widths[1]:
            self.fail(cell, f"{layer} rails differ in width ({um(widths[0])}, {um(widths[1])})")
        return widths[0]

    def rail_mcons(self, cell):
        height = self.macros[cell][1]
        centres = []
        for shape in polygons(self.cells[cell], self.layers["mcon"]):
            x0, y0, x1, y1 = bbox_nm([shape])
            if (y0 + y1) in (0, 2 * height):
                centres.append((x0 + x1) // 2)
        xs = sorted(set(centres))
        if len(xs) < 2:
            self.fail(cell, "fewer than two mcons on the rails")
        pitch = min(b - a for a, b in zip(xs, xs[1:]))
        if any((x - xs[0]) % pitch for x in xs):
            self.fail(cell, "rail mcons are not on one pitch")
        return xs[0], pitch

    def extent(self, cell, layer, axis):
        shapes = polygons(self.cells[cell], self.layers[layer])
        if not shapes:
            return None
        x0, y0, x1, y1 = bbox_nm(shapes)
        return (y0, y1) if axis == "y" else (x0, x1)

    def nwell(self, cell):
        shapes = polygons(self.cells[cell], self.layers["nwell"])
        if len(shapes) != 1 or len(shapes[0].points) != 4:
            self.fail(cell, "nwell is not one rectangle")
        x0, y0, x1, y1 = bbox_nm(shapes)
        width = self.macros[cell][0]
        if -x0 != x1 - width:
            self.fail(cell, "nwell overhangs the two sides unequally")
        return y0, y1, -x0

    def diffusions(self, cell):
        """(kind, low y, high y) of every diffusion shape of the cell."""
        found = []
        implants = {kind: polygons(self.cells[cell], self.layers[kind]) for kind in ("nsdm", "psdm")}
        for shape in polygons(self.cells[cell], self.layers["diff"]):
            under = [kind for kind, shapes in implants.items()
                     if shapes and gdstk.boolean(shape, shapes, "and", precision=1e-4)]
            if len(under) != 1:
                x0, y0, _, _ = bbox_nm([shape])
                self.fail(cell, f"diffusion at ({um(x0)}, {um(y0)}) is under {len(under)} implants")
            _, y0, _, y1 = bbox_nm([shape])
            found.append((under[0][0], y0, y1))
        return found

    def boundary(self, cell):
        shapes = polygons(self.cells[cell], self.layers["areaid_sc"])
        width, height = self.macros[cell]
        if len(shapes) != 1 or len(shapes[0].points) != 4 or bbox_nm(shapes) != (0, 0, width, height):
            self.fail(cell, "areaid_sc is not exactly the LEF SIZE box")

    def label_layers(self, cell, text):
        """Label layer of a supply label and the pin layer under it."""
        labels = [l for l in self.cells[cell].labels]
        mine = [l for l in labels if l.text == text]
        if not mine:
            self.fail(cell, f"no {text} label")
        if len({(l.layer, l.texttype) for l in mine}) != 1:
            self.fail(cell, f"{text} labels sit on several layers")
        label = mine[0]
        pins = {(p.layer, p.datatype) for p in self.cells[cell].get_polygons(include_paths=True)
                if p.datatype == 16 and gdstk.inside([label.origin], p)[0]}
        same = [p for p in pins if p[0] == label.layer]
        if not same:
            # a pin layer that another label names by its own layer number is that label's pin
            others = {l.layer for l in labels if l.text != text}
            same = [p for p in pins if p[0] not in others]
        if len(same) != 1:
            self.fail(cell, f"{len(same)} pin layers found under the {text} label")
        return (label.layer, label.texttype), same[0]


def diffusion_envelope(diffusions):
    """Extremes of the n and p diffusions over the cells, in nm, with their sources."""
    picks = (
        ("ndiff_max_height", "n", "tallest n diffusion", max, lambda y0, y1: y1 - y0),
        ("pdiff_max_height", "p", "tallest p diffusion", max, lambda y0, y1: y1 - y0),
        ("ndiff_y_low", "n", "lowest n diffusion edge", min, lambda y0, y1: y0),
        ("pdiff_y_high", "p", "highest p diffusion edge", max, lambda y0, y1: y1),
    )
    items = {}
    for key, kind, what, pick, measure in picks:
        values = {cell: [measure(y0, y1) for k, y0, y1 in found if k == kind]
                  for cell, found in diffusions.items()}
        used = [cell for cell, found in values.items() if found]
        if not used:
            raise SourceError("hd GDS", f"no {kind} diffusion in {cell_list(diffusions)}")
        items[key] = (pick(v for cell in used for v in values[cell]),
                      f"hd GDS: {what} over {cell_list(used)}")
    return items


def measure_template(gds_path, cells, macros, site, tracks, layers):
    m = Measure(gds_path, cells, macros, layers)
    items = {}

    def from_cells(key, what, values, convert=um):
        value, used = m.agree(what, values)
        items[key] = (convert(value), f"hd GDS: {what} of {cell_list(used)}")

    lef_cells = cell_list(CELLS)
    items["cell_height"] = (um(site[1]), f"hd tech LEF: SITE {SITE} SIZE height, equal to the "
                                         f"LEF SIZE height of {lef_cells}")
    items["site_name"] = (SITE, f"hd LEF: SITE of {lef_cells}, defined in the hd tech LEF")
    items["site_width"] = (um(site[0]), f"hd tech LEF: SITE {SITE} SIZE width")

    # rails
    from_cells("rail_met1_width", "met1 rail width", {c: m.rail(c, "met1") for c in CELLS})
    from_cells("rail_li1_width", "li1 rail width under the met1 rail",
               {c: m.rail(c, "li1") for c in CELLS})
    mcons = {c: m.rail_mcons(c) for c in CELLS}
    from_cells("rail_mcon_x_offset", "centre of the first rail mcon", {c: v[0] for c, v in mcons.items()})
    from_cells("rail_mcon_pitch", "rail mcon pitch", {c: v[1] for c, v in mcons.items()})

    # wells and implants
    wells = {c: m.nwell(c) for c in CELLS}
    from_cells("nwell_y_low", "nwell low edge", {c: v[0] for c, v in wells.items()})
    from_cells("nwell_y_high", "nwell high edge", {c: v[1] for c, v in wells.items()})
    from_cells("nwell_side_overhang", "nwell overhang past the cell sides", {c: v[2] for c, v in wells.items()})

    diffusions = {c: m.diffusions(c) for c in CELLS}
    has_p = {c: any(kind == "p" for kind, _, _ in found) for c, found in diffusions.items()}
    nsdm = {c: m.extent(c, "nsdm", "y") for c in CELLS}
    psdm = {c: m.extent(c, "psdm", "y") if has_p[c] else None for c in CELLS}
    hvtp = {c: m.extent(c, "hvtp", "y") for c in CELLS}
    from_cells("nsdm_y_low", "nsdm low edge", {c: v and v[0] for c, v in nsdm.items()})
    from_cells("nsdm_y_high", "nsdm high edge", {c: v and v[1] for c, v in nsdm.items()})
    without_p = [c for c in CELLS if not has_p[c]]
    note = f" ({cell_list(without_p)} without p diffusion left out)" if without_p else ""
    for key, index in (("psdm_y_low", 0), ("psdm_y_high", 1)):
        from_cells(key, f"psdm {('low', 'high')[index]} edge", {c: v and v[index] for c, v in psdm.items()})
        items[key] = (items[key][0], items[key][1] + note)
    from_cells("hvtp_y_low", "hvtp low edge", {c: v and v[0] for c, v in hvtp.items()})
    from_cells("hvtp_y_high", "hvtp high edge", {c: v and v[1] for c, v in hvtp.items()})

    for cell in CELLS:
        m.boundary(cell)
    items["areaid_sc_layer"] = (list(layers["areaid_sc"]),
                                f"hd GDS: areaid_sc equals the LEF SIZE box in {lef_cells}")

    for key, item in diffusion_envelope(diffusions).items():
        items[key] = (um(item[0]), item[1])

    # tracks
    for layer, prefix in (("met1", "met1"), ("li1", "li1")):
        for axis in ("x", "y"):
            for part in ("pitch", "offset"):
                items[f"{prefix}_{axis}_{part}"] = (
                    um(tracks[layer][f"{axis}_{part}"]),
                    f"sky130hd platform tracks: make_tracks {layer} -{axis}_{part}")

    # supply labels and pins
    for text, prefix in (("VPB", "vpb"), ("VNB", "vnb")):
        found = {c: m.label_layers(c, text) for c in CELLS}
        label, _ = m.agree(f"{text} label layer", {c: v[0] for c, v in found.items()})
        pin, _ = m.agree(f"{text} pin layer", {c: v[1] for c, v in found.items()})
        items[f"{prefix}_label_layer"] = (list(label), f"hd GDS: {text} label of {lef_cells}")
        items[f"{prefix}_pin_layer"] = (list(pin), f"hd GDS: pin shape under the {text} label of {lef_cells}")
    return items


# c4m-pdk-sky130

def load_c4m():
    try:
        from c4m.pdk.sky130 import tech, gds_layers
    except Exception as error:
        raise SourceError("c4m-pdk-sky130", f"cannot be imported ({error})") from None
    return tech.primitives, gds_layers


def layer_items(kit_layers, layers_path, gds_layers):
    items = {}
    for key, c4m_name, kit_name in LAYERS:
        kit = kit_layers[kit_name]
        if c4m_name is None:
            items[key] = (list(kit), f"kit KLayout layer properties: {kit_name}")
            continue
        if c4m_name not in gds_layers:
            raise SourceError("c4m-pdk-sky130", f"gds_layers has no {c4m_name}")
        ours = tuple(gds_layers[c4m_name])
        if ours != kit:
            raise SourceError(layers_path, f"{kit_name} is {kit} but c4m-pdk-sky130 "
                                           f"gds_layers[{c4m_name}] is {ours}")
        items[key] = (list(ours), f"c4m-pdk-sky130: gds_layers[{c4m_name}] (kit layer {kit_name} agrees)")
    return items


def rule_items(prims, decks):
    items = {}
    for key, c4m_rule, kit_rule, deck, only, kind in RULES:
        digits = 4 if kind == "area" else 3
        kit_value = round(deck_value(decks, deck, kit_rule, only), digits)
        kit_text = f"kit rule {kit_rule} ({DECK_NAMES[deck]})"
        c4m_value = None
        if c4m_rule is not None:
            label, getter = c4m_rule
            try:
                c4m_value = getter(prims)
            except (KeyError, ValueError, AttributeError, IndexError) as error:
                raise SourceError("c4m-pdk-sky130", f"cannot read {label} ({error})") from None
        if c4m_value is None:
            items[key] = (kit_value, kit_text)
            continue
        c4m_value = round(c4m_value, digits)
        c4m_text = f"c4m-pdk-sky130: {c4m_rule[0]}"
        if c4m_value == kit_value:
            items[key] = (c4m_value, f"{c4m_text} (kit rule {kit_rule} of the {DECK_NAMES[deck]} agrees)")
        elif kind == "exact":
            raise SourceError("c4m-pdk-sky130", f"{c4m_rule[0]} is {c4m_value} but {kit_text} "
                                                f"is {kit_value}")
        else:
            items[key] = stricter(c4m_value, c4m_text, kit_value, kit_text)
    return items


def stricter(first_value, first_text, second_value, second_text):
    """The larger of two minimum rules, with the other named in the source."""
    if first_value < second_value:
        first_value, first_text, second_value, second_text = second_value, second_text, first_value, first_text
    return first_value, f"{first_text}, stricter than {second_text} ({second_value})"


# output

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 4))
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def render(sections):
    lines = [HEADER]
    for name, items in sections:
        lines += ["", f"[{name}]"]
        for key, (value, source) in items.items():
            lines.append(f"{key} = {{ value = {toml_value(value)}, source = {toml_value(source)} }}")
    return "\n".join(lines) + "\n"


TEMPLATE_ORDER = (
    "cell_height", "site_name", "site_width",
    "rail_met1_width", "rail_li1_width", "rail_mcon_x_offset", "rail_mcon_pitch",
    "nwell_y_low", "nwell_y_high", "nwell_side_overhang",
    "nsdm_y_low", "nsdm_y_high", "psdm_y_low", "psdm_y_high", "hvtp_y_low", "hvtp_y_high",
    "areaid_sc_layer",
    "ndiff_max_height", "pdiff_max_height", "ndiff_y_low", "pdiff_y_high",
    "met1_x_pitch", "met1_x_offset", "met1_y_pitch", "met1_y_offset",
    "li1_x_pitch", "li1_x_offset", "li1_y_pitch", "li1_y_offset",
    "pin_min_width",
    "vpb_label_layer", "vpb_pin_layer", "vnb_label_layer", "vnb_pin_layer",
)


def build(args):
    gds_path = Path(args.gds) if args.gds else kit_path(KIT_GDS)
    lef_path = Path(args.lef) if args.lef else kit_path(KIT_LEF)
    techlef_path = Path(args.techlef) if args.techlef else kit_path(KIT_TECHLEF)
    tracks_path = Path(args.tracks) if args.tracks else flow_path(PLATFORM_TRACKS)
    layers_path = kit_path(KIT_LAYERS)
    decks_paths = {"mr": kit_path(KIT_MR_DECK), "full": kit_path(KIT_FULL_DECK)}

    # cheap text inputs first, so a bad one fails before the slow c4m import
    tracks = read_tracks(tracks_path)
    site = read_site(techlef_path)
    macros = read_macros(lef_path, site)
    kit_layers = read_layer_names(layers_path)
    decks = {deck: (path, read_deck(path)) for deck, path in decks_paths.items()}
    magic_path = kit_path(KIT_MAGIC_TECH)
    decks["magic"] = (magic_path, read_magic_rules(magic_path))
    measure_layers = {key: kit_layers[kit_name] for key, _, kit_name in LAYERS}
    cells = read_gds(gds_path)
    template = measure_template(gds_path, cells, macros, site, tracks, measure_layers)

    prims, gds_layers = load_c4m()
    layers = layer_items(kit_layers, layers_path, gds_layers)
    rules = rule_items(prims, decks)

    offsets = math.lcm(site[0], tracks["met1"]["x_pitch"]) // site[0]
    template["pin_min_width"] = (
        round(template["met1_x_pitch"][0] + rules["mcon_size"][0], 3),
        f"design choice: met1 x pitch plus mcon size, so a pin holds a whole mcon centred on a "
        f"vertical met1 track at each of the {offsets} placement offsets")
    for prefix, kit_key in (("vpb", "nwell"), ("vnb", "pwell")):
        for part in ("label", "pin"):
            if template[f"{prefix}_{part}_layer"][0] != layers[f"{kit_key}_{part}"][0]:
                raise SourceError(gds_path, f"{prefix.upper()} {part} layer differs from the kit "
                                            f"{kit_key} {part} layer")

    missing = [key for key in TEMPLATE_ORDER if key not in template]
    if missing:
        raise SourceError(gds_path, f"no value for {', '.join(missing)}")
    ordered = {key: template[key] for key in TEMPLATE_ORDER}
    return render((("template", ordered), ("layer", layers), ("rule", rules)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed table instead of writing it")
    parser.add_argument("--gds", help="hd GDS (default: the kit's)")
    parser.add_argument("--lef", help="hd cell LEF (default: the kit's)")
    parser.add_argument("--techlef", help="hd tech LEF with the site (default: the kit's nom corner)")
    parser.add_argument("--tracks", help="track file (default: the sky130hd platform's)")
    args = parser.parse_args(argv)

    try:
        text = build(args)
    except SourceError as error:
        sys.exit(f"make_template: {error}")

    if not args.check:
        OUTPUT.write_text(text)
        return 0
    if not OUTPUT.is_file():
        sys.exit(f"make_template: {OUTPUT.relative_to(ROOT)} is missing; run python tech/make_template.py")
    committed = OUTPUT.read_text()
    if committed != text:
        sys.stdout.writelines(difflib.unified_diff(
            committed.splitlines(True), text.splitlines(True),
            "tech/template.toml (committed)", "tech/template.toml (kit)"))
        sys.exit("make_template: tech/template.toml differs from the kit; run python tech/make_template.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())

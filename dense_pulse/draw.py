"""Drawing routines shared by every cell generator: shapes on the hd template."""

import gdstk

from dense_pulse import template
from dense_pulse.schematic import parse_table

GRID_NM = 5


def nm(value):
    """Length in um to integer nanometres, checked against the 5 nm grid."""
    n = round(value * 1000)
    if n % GRID_NM:
        raise ValueError(f"{value} um is off the {GRID_NM} nm grid")
    return n


def snap(value):
    """A length in um rounded to the 5 nm grid."""
    return round(round(value * 1000 / GRID_NM) * GRID_NM / 1000, 3)


def size_table_devices(path):
    """{device name: its size-table entry} of the size table at `path`."""
    table = parse_table(path.read_text(), str(path))
    return {d["name"]: d for d in table["device"]}


class Strip:
    """Gates and contacts along one diffusion strip, from its left end.

    Items are ("c", name), ("c", name, width), ("g", name) or ("s", width), the last an
    uncontacted stretch of diffusion between two gates.
    """

    def __init__(self, lay, x_start, items):
        lc, gc = lay.v("licon_size"), lay.v("licon_gate_space")
        end = lay.v("diff_enc_licon_end")
        self.x0 = x_start
        self.contact = {}
        self.gate = {}
        x = x_start
        for position, (kind, *rest) in enumerate(items):
            if kind == "c":
                first, last = position == 0, position == len(items) - 1
                name = rest[0]
                width = rest[1] if len(rest) > 1 else (end if first else gc) + lc + (end if last else gc)
                right = x + width
                # the licon sits against the next gate, or against the end
                self.contact[name] = snap(right - (end if last else gc) - lc)
                x = right
            elif kind == "s":
                x += rest[0]
            else:
                self.gate[rest[0]] = snap(x)
                x += lay.v("gate_min_l")
            x = snap(x)
        self.x1 = snap(x)


class Cell:
    """One row cell being drawn; lengths are in um and land on the 5 nm grid."""

    def __init__(self, name, sites, tpl=None):
        self.tpl = tpl or template.load()
        self.name = name
        self.sites = sites
        self.width = round(sites * self.tpl.value("site_width"), 3)
        self.height = self.tpl.value("cell_height")
        self.cell = gdstk.Cell(name)

    def v(self, key):
        return self.tpl.value(key)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {x0} {y0} {x1} {y1} in {self.name}")
        lay, dtype = self.tpl.layer(layer)
        corners = [nm(x0) / 1000, nm(y0) / 1000], [nm(x1) / 1000, nm(y1) / 1000]
        self.cell.add(gdstk.rectangle(*corners, layer=lay, datatype=dtype))

    def label(self, layer, text, x, y):
        lay, dtype = self.tpl.layer(layer)
        snapped = [round(value * 1000 / GRID_NM) * GRID_NM / 1000 for value in (x, y)]
        self.cell.add(gdstk.Label(text, snapped, layer=lay, texttype=dtype))

    # contacts

    def licon(self, x0, y0):
        size = self.v("licon_size")
        self.rect("licon", x0, y0, x0 + size, y0 + size)

    def mcon(self, x_centre, y_centre):
        half = self.v("mcon_size") / 2
        self.rect("mcon", x_centre - half, y_centre - half, x_centre + half, y_centre + half)

    # row frame

    def frame(self):
        """Rails, wells, implants and the cell boundary, as on the hd cells."""
        w, h = self.width, self.height
        rail = self.v("rail_met1_width") / 2
        li_rail = self.v("rail_li1_width") / 2

        # supply rails with their li1 straps and mcons
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            self.rect("met1", 0, y - rail, w, y + rail)
            self.rect("met1_pin", 0, y - rail, w, y + rail)
            self.rect("li1", 0, y - li_rail, w, y + li_rail)
            x = self.v("rail_mcon_x_offset")
            while x + self.v("mcon_size") / 2 <= w:
                self.mcon(x, y)
                x = round(x + self.v("rail_mcon_pitch"), 3)
            self.label("met1_label", net, self.v("rail_mcon_x_offset"), y)

        # wells and implants
        over = self.v("nwell_side_overhang")
        self.rect("nwell", -over, self.v("nwell_y_low"), w + over, self.v("nwell_y_high"))
        self.rect("nsdm", 0, self.v("nsdm_y_low"), w, self.v("nsdm_y_high"))
        self.rect("psdm", 0, self.v("psdm_y_low"), w, self.v("psdm_y_high"))
        self.rect("hvtp", 0, self.v("hvtp_y_low"), w, self.v("hvtp_y_high"))
        self.rect("areaid_sc", 0, 0, w, h)

        # body labels as hd places them: VPB on the nwell, VNB on the substrate
        x = self.v("rail_mcon_x_offset")
        half = self.v("mcon_size") / 2
        self.rect("nwell_pin", x - half, h - half, x + half, h + half)
        self.label("nwell_label", "VPB", x, h)
        self.rect("pwell_pin", x - half, -half, x + half, half)
        self.label("pwell_label", "VNB", x, 0.0)

    def pin(self, net, x0, y0, x1, y1):
        """A signal pin: li1 drawing, li1 pin shape and its label."""
        need = self.v("pin_min_width")
        if round(x1 - x0, 3) < need:
            raise ValueError(f"pin {net} of {self.name} is {x1 - x0:.3f} um wide, less than {need}")
        self.rect("li1", x0, y0, x1, y1)
        self.rect("li1_pin", x0, y0, x1, y1)
        self.label("li1_label", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)

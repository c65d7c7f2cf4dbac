# Draws dp_testinv_1, a two-site cell with input A and output Y, optionally with one fault
import sys

import gdstk

FAULTS = ("no_cells", "two_tops", "no_boundary", "width", "height",
          "unpinned_label", "unlabelled_pin", "no_y", "short_rail", "pin_off_li1")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def draw(path, fault=None):
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault {fault}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    if fault == "no_cells":
        library.write_gds(path)
        return

    width = {"width": 0.93}.get(fault, 0.92)
    height = {"height": 2.73}.get(fault, 2.72)
    cell = library.new_cell("dp_testinv_1")

    # boundary
    if fault != "no_boundary":
        rect(cell, (81, 4), 0, 0, width, height)

    # met1 rails
    rail_end = 0.80 if fault == "short_rail" else width
    for y, name in ((0.0, "VGND"), (2.72, "VPWR")):
        rect(cell, (68, 20), 0, y - 0.24, rail_end, y + 0.24)
        rect(cell, (68, 16), 0, y - 0.24, rail_end, y + 0.24)
        label(cell, (68, 5), name, 0.23, y)
        rect(cell, (67, 20), 0, y - 0.085, width, y + 0.085)

    # rail contacts as a subcell
    mcon = library.new_cell("testinv_mcon")
    rect(mcon, (67, 44), -0.085, -0.085, 0.085, 0.085)
    for y in (0.0, 2.72):
        cell.add(gdstk.Reference(mcon, (0.23, y), columns=2, rows=1, spacing=(0.46, 0)))

    # wells
    rect(cell, (64, 20), -0.19, 1.305, width + 0.19, 2.91)
    rect(cell, (64, 16), 0.145, 2.635, 0.315, 2.805)
    label(cell, (64, 5), "VPB", 0.23, 2.72)
    rect(cell, (122, 16), 0.145, -0.085, 0.315, 0.085)
    label(cell, (64, 59), "VNB", 0.23, 0.0)

    # input A, pin shape an L inside its li1
    rect(cell, (67, 20), 0.10, 0.60, 0.40, 1.70)
    cell.add(gdstk.Polygon([(0.10, 0.60), (0.40, 0.60), (0.40, 1.70), (0.25, 1.70), (0.25, 1.00), (0.10, 1.00)],
                           layer=67, datatype=16))
    label(cell, (67, 5), "A", 0.32, 1.35)
    label(cell, (67, 5), "A", 0.17, 0.80)

    # source strap to the VGND rail
    rect(cell, (67, 20), 0.10, 0.085, 0.40, 0.40)

    # output Y
    if fault != "no_y":
        rect(cell, (67, 20), 0.55, 0.30, 0.82, 2.40)
        rect(cell, (67, 16), 0.55, 0.80, 0.82, 2.50 if fault == "pin_off_li1" else 1.90)
        label(cell, (67, 5), "Y", 0.685, 1.35)

    # internal met1
    rect(cell, (68, 20), 0.30, 1.20, 0.60, 1.50)

    if fault == "unpinned_label":
        label(cell, (67, 5), "Y", 0.17, 0.25)
    if fault == "unlabelled_pin":
        rect(cell, (67, 16), 0.10, 0.10, 0.30, 0.30)
    if fault == "two_tops":
        spare = library.new_cell("spare")
        rect(spare, (67, 20), 0, 0, 0.17, 0.17)

    library.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

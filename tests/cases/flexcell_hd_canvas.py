"""Try c4m-flexcell on the hd template: inv and dff on a 2.72 um, 0.46 um grid canvas."""

import traceback
from importlib.metadata import version
from pathlib import Path

from c4m.flexcell import factory
from c4m.pdk.sky130 import stdcell, tech
from pdkmaster.design import library

# same call as c4m.pdk.sky130.stdcell's stdcellcanvas, with the hd numbers
prims = tech.primitives
canvas = factory.StdCellCanvas(
    tech=tech,
    nmos=prims["nfet_01v8"], nmos_min_w=0.42,
    pmos=prims["pfet_01v8"], pmos_min_w=0.42,
    cell_height=2.72, cell_horplacement_grid=0.46,
    m1_vssrail_width=0.48, m1_vddrail_width=0.48,
    well_edge_height=1.305,
)
lib = library.RoutingGaugeLibrary(name="HdCanvas", tech=tech, routinggauge=canvas.routinggauge)
cells = stdcell.StdCellFactory(lib=lib, canvas=canvas)

print(f"c4m-flexcell {version('c4m-flexcell')}, c4m-pdk-sky130 {version('c4m-pdk-sky130')}")


def show(name, make):
    try:
        layout = make().layout
    except Exception as error:
        frame = traceback.extract_tb(error.__traceback__)[-1]
        print(f"{name} raises {type(error).__name__} in {Path(frame.filename).name} "
              f"{frame.name}: {str(error) or 'no message'}")
        return
    box = layout.boundary.bounds
    print(f"{name} boundary {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    names = set()
    for shape in layout.polygons:
        box = shape.shape.bounds
        names.add(shape.mask.name)
        print(f"{name} {shape.mask.name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    for metal in ("m1", "m1.pin"):
        if metal not in names:
            print(f"{name} {metal} none")


show("inv_x1", cells.inv)
show("dff_x1", cells.dff)

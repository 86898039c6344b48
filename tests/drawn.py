"""Small GDS files for the layout-check tests, and readers of the cells' GDS for the cell tests."""

import random

import gdstk
import klayout.db as kdb

from addunit import layers as lay
from addunit.primitives import Device, RowPlan

RAILS = {"nfet": "vss", "pfet": "vdd"}


def write(folder, name, *cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def first_stage(kind, units):
    """A first-stage row of unit 1/0.35 um: gates on vin, drains on mid."""
    return RowPlan(kind=kind, units=["a"] * units, devices={"a": Device(gate="vin", drain="mid")},
                   rail=RAILS[kind], near_bar="mid", gate_bar="vin", w=1.0, l=0.35)


def read_layout(write_all, design, folder):
    """The single cell that a generator's write_all writes, read back by KLayout."""
    (path,) = write_all(design, folder)
    loaded = kdb.Layout()
    loaded.read(str(path))
    return loaded


def region(layout, layer):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout, layer):
    shapes = layout.top_cell().shapes(layout.layer(*lay.LABEL_OF[layer]))
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in shapes.each()}

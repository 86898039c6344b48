"""Small GDS files for the layout-check tests."""

import random

import gdstk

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

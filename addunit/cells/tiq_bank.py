"""The comparator bank: the 15 comparators of the sizing table, stacked from k = 1 at the bottom,
each its own cell placed by reference. Supplies and vin come in on met2 straps on the left, and
the outputs c1 to c15 leave on met1 at the right edge, one in each comparator's channel."""

import sys

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import layers as lay
from ..floorplan import EDGE_MARGIN, STUB_HEIGHT
from ..layers import RULES, snap
from ..primitives import RAIL_WIDTH, TAP_WIDTH, VIA_PAD, Canvas, via1, write_cells
from .comparator import draw_comparator

STRAP_WIDTH = 1.0          # vdd and vss met2 straps
STRAP_SPACE = 0.4          # between the straps, and from the straps to the comparators
VIA_PITCH = RULES["via.1a"] + RULES["via.2"]


def pins(cell):
    """Each label of a comparator cell as name -> (x, y)."""
    found = {}
    for label in cell.labels:
        found[label.text] = (snap(label.origin[0]), snap(label.origin[1]))
    missing = {"vin", "out", "vdd", "vss"} - set(found)
    if missing:
        raise ValueError(f"{cell.name} has no label {', '.join(sorted(missing))}")
    return found


def strap_columns():
    """x of the vin trunk and the vdd and vss straps, left of the comparators' origin."""
    left_edge = -RULES["difftap.10"]          # n-well beyond the pfet rings
    vin_x = snap(left_edge - STRAP_SPACE - VIA_PAD / 2)
    vdd_x = snap(vin_x - VIA_PAD / 2 - STRAP_SPACE - STRAP_WIDTH / 2)
    vss_x = snap(vdd_x - STRAP_WIDTH - STRAP_SPACE)
    return {"vin": vin_x, "vdd": vdd_x, "vss": vss_x}


def vias_across(canvas, x, y, width):
    """A row of via1 across a strap of the given width, centred on x."""
    count = max(1, int((width - 2 * RULES["m2.5"] + RULES["via.2"]) // VIA_PITCH))
    start = x - (count - 1) * VIA_PITCH / 2
    for index in range(count):
        via1(canvas, start + index * VIA_PITCH, y)


def draw_bank(design):
    bank = gdstk.Cell(design_module.BANK)
    drawn = {pair: draw_comparator(design, *pair) for pair in dict.fromkeys(design.comparators)}
    comparators = [drawn[pair] for pair in design.comparators]
    rows = floorplan.stack(design)
    for cell in comparators:
        places = pins(cell)
        drawn_rows = (places["vin"][1], places["out"][1], places["vss"][1], places["vdd"][1])
        if drawn_rows != (rows.y_in, rows.y_in, rows.vss, rows.vdd):
            raise ValueError(f"{cell.name} has vin, out, vss and vdd at {drawn_rows} um, not at the "
                             f"floorplan's {rows.y_in}, {rows.vss} and {rows.vdd} um")
    pitch = floorplan.pitch(design)
    right = snap(max(cell.bounding_box()[1][0] for cell in comparators) + EDGE_MARGIN)
    columns = strap_columns()
    canvas = Canvas(bank)
    half = STUB_HEIGHT / 2

    # comparators, k = 1 at the bottom
    for k, cell in enumerate(comparators, start=1):
        y0 = (k - 1) * pitch
        bank.add(gdstk.Reference(cell, (0, y0)))
        places = pins(cell)

        # supplies: the cell's rail out to its strap
        for net in ("vdd", "vss"):
            x, y = places[net]
            x_strap = columns[net]
            canvas.rect(lay.MET1, x_strap - STRAP_WIDTH / 2, y0 + y - RAIL_WIDTH / 2, x, y0 + y + RAIL_WIDTH / 2)
            vias_across(canvas, x_strap, y0 + y, STRAP_WIDTH)

        # vin: met1 along the channel to the trunk
        x, y = places["vin"]
        canvas.rect(lay.MET1, columns["vin"] - VIA_PAD / 2, y0 + y - half, x, y0 + y + half)
        via1(canvas, columns["vin"], y0 + y)

        # output: via1 on the out riser, met1 along the channel to the edge
        x, y = places["out"]
        via1(canvas, x, y0 + y)
        canvas.rect(lay.MET1, x - VIA_PAD / 2, y0 + y - half, right, y0 + y + half)
        canvas.label(lay.MET1, f"c{k}", right - VIA_PAD / 2, y0 + y)

    # straps and the vin trunk, from the lowest rail to the highest
    first, last = pins(comparators[0]), pins(comparators[-1])
    bottom = first["vss"][1] - RAIL_WIDTH / 2
    top = (len(comparators) - 1) * pitch + last["vdd"][1] + RAIL_WIDTH / 2
    for net, x in columns.items():
        width = VIA_PAD if net == "vin" else STRAP_WIDTH
        canvas.rect(lay.MET2, x - width / 2, bottom, x + width / 2, top)
        canvas.label(lay.MET2, net, x, bottom + RAIL_WIDTH / 2)
    return bank


def write_all(design, folder):
    return write_cells(folder, [draw_bank(design)])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.tiq_bank", write_all,
                                        f"{design_module.BANK}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

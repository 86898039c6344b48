import sys

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import logic
from ..layers import snap
from ..logic import TRACK_PITCH, Island, Row
from ..primitives import Canvas, via1, write_cells

# The link column carries sk down to the NAND of word k - 1, and vdd into the NAND of word 15.
COLUMNS = ("vss", "vdd", "link")


def word_row(k, io):
    """Skewed reader of lk, its complement, the NAND and the word-line driver."""
    islands = [Island(["vss", "s"], ["vdd", "s"], [f"l{k}"], design_module.LATCH_READER),
               Island(["vss", "r"], ["vdd", "r"], ["s"], design_module.COMPLEMENT),
               Island(["vss", None, "wb"], ["vdd", "wb", "vdd"], ["above", "r"], design_module.WORD_NAND),
               Island(["vss", f"w{k}"], ["vdd", f"w{k}"], ["wb"], design_module.WORD_DRIVER)]
    heights = {f"l{k}": 0, "s": -1, "r": 1, "above": 2, "wb": -2, f"w{k}": 0}
    vias = {"above": "link"}
    if k > 1:
        vias["s"] = "link"
    return Row(islands, {name: snap(io + step * TRACK_PITCH) for name, step in heights.items()},
               ports={f"l{k}": "left", f"w{k}": "right"}, vias=vias)


def draw_onehot_gen(design):
    cell = gdstk.Cell(design_module.ONEHOT)
    canvas = Canvas(cell)
    slots = floorplan.slots(design)
    count = len(slots)
    places, start = logic.columns(COLUMNS)

    rows = [word_row(k, snap(slot.y_in - slot.vss)) for k, slot in enumerate(slots, start=1)]
    for row in rows:
        row.vias = {track: places[name] for track, name in row.vias.items()}
    top = snap(slots[0].vdd - slots[0].vss)
    width = logic.cell_width(rows, start, top)

    # rows, k = 1 at the bottom, with the supply straps
    logic.draw_cell(canvas, slots, rows, places, start, width, slots[0])

    # links: sk down to the row below, and the top row's own vdd rail
    x = places["link"]
    for k in range(1, count + 1):
        below = slots[k - 1].vss + rows[k - 1].tracks["above"]
        if k < count:
            source = slots[k].vss + rows[k].tracks["s"]
        else:
            source = slots[k - 1].vdd
            via1(canvas, x, source)
        logic.column(canvas, x, below, source)
    return cell


def write_all(design, folder):
    return write_cells(folder, [draw_onehot_gen(design)])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.onehot_gen", write_all,
                                        f"{design_module.ONEHOT}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

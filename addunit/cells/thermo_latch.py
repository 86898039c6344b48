import sys

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import logic
from ..layers import snap
from ..logic import TRACK_PITCH, Island, Row
from ..primitives import Canvas, write_cells

COLUMNS = ("vss", "vdd", "ckb", "ck")


def latch_row(k, io, places):
    """Pass gate, clocked inverter and forward inverter on one island: lk between the first two,
    lbk at the right end. The clock phases reach each cut gate on a track of their own."""
    island = Island(n=[f"t{k}", f"l{k}", None, "vss", "lb"],
                    p=[f"t{k}", f"l{k}", None, "vdd", "lb"],
                    gates=[("ckb.lo", "ck.hi"), "lb", ("ck.lo", "ckb.hi"), f"l{k}"],
                    size=design_module.LATCH_LOOP)
    tracks = {"ckb.lo": io - 4 * TRACK_PITCH, "ck.lo": io - 3 * TRACK_PITCH, "lb": io - 2 * TRACK_PITCH,
              f"t{k}": io, f"l{k}": io, "ck.hi": io + 2 * TRACK_PITCH, "ckb.hi": io + 3 * TRACK_PITCH}
    vias = {track: places[logic.net(track)] for track in ("ckb.lo", "ckb.hi", "ck.lo", "ck.hi")}
    return Row([island], {name: snap(y) for name, y in tracks.items()},
               ports={f"t{k}": "left", f"l{k}": "right"}, vias=vias)


def clock_row(io, places):
    """Two inverters of four gates each: clk to ckb to ck."""
    size = design_module.CLOCK_BUFFER
    islands = [Island(["vss", "ckb", "vss", "ckb", "vss"], ["vdd", "ckb", "vdd", "ckb", "vdd"], ["clk"] * 4, size),
               Island(["vss", "ck", "vss", "ck", "vss"], ["vdd", "ck", "vdd", "ck", "vdd"], ["ckb"] * 4, size)]
    tracks = {"clk": io, "ckb": io - 2 * TRACK_PITCH, "ck": io + 2 * TRACK_PITCH}
    return Row(islands, {name: snap(y) for name, y in tracks.items()}, ports={"clk": "left"},
               vias={"ckb": places["ckb"], "ck": places["ck"]})


def draw_thermo_latch(design):
    cell = gdstk.Cell(design_module.LATCH)
    canvas = Canvas(cell)
    slots = floorplan.slots(design)
    # The clock buffer takes a row of its own below bit 1.
    slots = floorplan.slots_below(slots, 1) + slots
    places, start = logic.columns(COLUMNS)

    rows = []
    for index, slot in enumerate(slots):
        io = snap(slot.y_in - slot.vss)
        rows.append(clock_row(io, places) if index == 0 else latch_row(index, io, places))
    top = snap(slots[0].vdd - slots[0].vss)
    width = logic.cell_width(rows, start, top)

    # rows, the clock buffer at the bottom, with the supply straps and clock lines
    logic.draw_cell(canvas, slots, rows, places, start, width, slots[1], joined=("ckb", "ck"))
    return cell


def write_all(design, folder):
    return write_cells(folder, [draw_thermo_latch(design)])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.thermo_latch", write_all,
                                        f"{design_module.LATCH}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import gdstk

from .. import design as design_module
from .. import layers as lay
from .. import logic
from ..layers import snap
from ..logic import TRACK_PITCH, Island, Row
from ..primitives import VIA_PAD, Canvas, via1, write_gds
from . import gain_stage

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
    slots = gain_stage.slots(design)
    pitch = snap(slots[1].vss - slots[0].vss)
    first = slots[0]
    # The clock buffer takes a row of its own below bit 1.
    slots = [gain_stage.Slot(snap(first.y_in - pitch), snap(first.vss - pitch), snap(first.vdd - pitch))] + slots
    places, start = logic.columns(COLUMNS)
    start = max(start, snap(gain_stage.WELL_RIGHT + logic.WELL_ENCLOSURE))

    rows = []
    for index, slot in enumerate(slots):
        io = snap(slot.y_in - slot.vss)
        rows.append(clock_row(io, places) if index == 0 else latch_row(index, io, places))
    top = snap(slots[0].vdd - slots[0].vss)
    right = max(logic.row_span(row.islands, start, top)[1] for row in rows)
    width = snap(right + logic.WELL_ENCLOSURE + gain_stage.WELL_RIGHT)

    # rows, the clock buffer at the bottom
    for index, (slot, row) in enumerate(zip(slots, rows)):
        logic.draw_row(canvas.placed(dy=slot.vss), row, start, width, snap(slot.vdd - slot.vss))
        for net in ("vss", "vdd"):
            via1(canvas, places[net], getattr(slot, net))
        if index == 0:
            canvas.label(lay.MET1, "clk", VIA_PAD / 2, slot.y_in)
        else:
            canvas.label(lay.MET1, f"t{index}", VIA_PAD / 2, slot.y_in)
            canvas.label(lay.MET1, f"l{index}", width - VIA_PAD / 2, slot.y_in)

    # supply straps and clock lines
    for net in ("vss", "vdd"):
        logic.column(canvas, places[net], getattr(slots[0], net), getattr(slots[-1], net))
        canvas.label(lay.MET2, net, places[net], getattr(slots[1], net))
    for net in ("ckb", "ck"):
        heights = [slot.vss + y for slot, row in zip(slots, rows)
                   for track, y in row.tracks.items() if logic.net(track) == net and track in row.vias]
        logic.column(canvas, places[net], min(heights), max(heights))
    return cell


def write_all(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [write_gds(draw_thermo_latch(design), folder / f"{design_module.LATCH}.gds")]


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.thermo_latch", write_all,
                                        f"{design_module.LATCH}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

import sys

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import layers as lay
from .. import logic
from ..layers import snap
from ..logic import TRACK_PITCH, Island, Row
from ..primitives import Canvas, write_cells

BITS = 4
# The bit lines run the height of the cell, and a neighbour that discharges pulls a held line
# down through their coupling. So each bit line has only a supply strap or its own foot beside it.
COLUMNS = ("ck", "ckb", "pre", "foot", "f0", "bl0", "vss", "bl1", "f1", "f2", "bl2", "vdd", "bl3", "f3")
SIGNALS = tuple(name for name in COLUMNS if name not in ("vss", "vdd"))
# The bit rows sit under word 1, bit 0 nearest, and the clock row under them.
CONTROL_ROWS = BITS + 1
# track steps of each bit line and foot in a word row, clear of w at the input height
LINE_STEPS = {"bl": (-3, -1, 2, 4), "f": (-2, 1, 3, 5)}


def heights(io, steps):
    return {name: snap(io + step * TRACK_PITCH) for name, step in steps.items()}


def word_row(k, io):
    """The pull-downs of word k, one for each 1 in Gray(k), from its bit line to the bit's foot."""
    islands, steps, vias = [], {f"w{k}": 0}, {}
    for j in range(BITS):
        if design_module.gray(k) >> j & 1:
            islands.append(Island([f"f{j}", f"bl{j}"], None, [f"w{k}"], design_module.PULL_DOWN))
            for net, places in LINE_STEPS.items():
                steps[f"{net}{j}"] = places[j]
                vias[f"{net}{j}"] = f"{net}{j}"
    return Row(islands, heights(io, steps), ports={f"w{k}": "left"}, vias=vias)


def bit_row(j, io):
    """Precharge, keeper, sense inverter and foot of bit line j, and its flip-flop: a master latch
    open while clk is high and a slave open while clk is low, with an output inverter."""
    loop = design_module.LATCH_LOOP
    islands = [Island(None, ["vdd", "bl"], ["pre"], design_module.PRECHARGE),
               Island(None, ["vdd", "bl"], ["ob"], design_module.KEEPER),
               Island(["vss", "ob"], ["vdd", "ob"], ["bl"], design_module.SENSE),
               Island(["vss", "f"], None, ["foot"], design_module.FOOT),
               Island(n=["ob", "m", None, "vss", "mb"], p=["ob", "m", None, "vdd", "mb"],
                      gates=[("ck.lo", "ckb.hi"), "mb", ("ckb.lo", "ck.hi"), "m"], size=loop),
               Island(n=["mb", "s", None, "vss", "sb"], p=["mb", "s", None, "vdd", "sb"],
                      gates=[("ckb.lo", "ck.hi"), "sb", ("ck.lo", "ckb.hi"), "s"], size=loop),
               Island(["vss", f"d{j}"], ["vdd", f"d{j}"], ["s"], design_module.WORD_DRIVER)]
    steps = {"ckb.lo": -4, "ck.lo": -3, "f": -2, "mb": -2, "foot": -1, "sb": -1, f"d{j}": -1,
             "ob": 0, "pre": 0, "bl": 1, "m": 1, "s": 1, "ck.hi": 2, "ckb.hi": 3}
    vias = {"bl": f"bl{j}", "f": f"f{j}", "pre": "pre", "foot": "foot",
            "ck.lo": "ck", "ck.hi": "ck", "ckb.lo": "ckb", "ckb.hi": "ckb"}
    return Row(islands, heights(io, steps), ports={f"d{j}": "right"}, vias=vias)


def clock_row(io):
    """The flip-flops' clock buffer, and the delay line whose taps time the precharge (clk OR
    the early tap) and the foot (clk AND the late tap)."""
    early, late = design_module.DELAY_STAGES
    buffer, delay, gate = design_module.CLOCK_BUFFER, design_module.DELAY, design_module.ROM_GATE

    def inverter(source, drain, size):
        return Island(["vss", drain], ["vdd", drain], [source], size)

    taps = ["clk"] + [f"e{stage}" for stage in range(1, late + 1)]
    chain = [inverter(source, drain, delay) for source, drain in zip(taps, taps[1:])]
    islands = [Island(["vss", "ckb", "vss"], ["vdd", "ckb", "vdd"], ["clk", "clk"], buffer),
               Island(["vss", "ck", "vss"], ["vdd", "ck", "vdd"], ["ckb", "ckb"], buffer),
               *chain[:early],
               Island(["prn", "vss", "prn"], ["vdd", None, "prn"], ["clk", f"e{early}"], gate),
               inverter("prn", "pre", gate),
               *chain[early:],
               Island(["vss", None, "ftn"], ["ftn", "vdd", "ftn"], ["clk", f"e{late}"], gate),
               inverter("ftn", "foot", gate)]
    steps = {"ck": -4, "ckb": -3, "pre": -2, "clk": 0, "foot": 2}
    for stage in range(1, late + 1):
        steps[f"e{stage}"] = -1 if stage % 2 else 1
    steps["prn"] = -1
    steps["ftn"] = -1
    return Row(islands, heights(io, steps), ports={"clk": "left"},
               vias={"ck": "ck", "ckb": "ckb", "pre": "pre", "foot": "foot"})


def draw_gray_rom(design):
    if design.bits != BITS:
        raise design_module.DesignError(f"the ROM is drawn for {BITS} bits, not {design.bits}")
    cell = gdstk.Cell(design_module.ROM)
    canvas = Canvas(cell)
    words = floorplan.slots(design)
    below = floorplan.slots_below(words, CONTROL_ROWS)
    slots = below + words
    places, start = logic.columns(COLUMNS)

    rows = [clock_row(snap(below[0].y_in - below[0].vss))]
    rows += [bit_row(j, snap(slot.y_in - slot.vss)) for j, slot in zip(range(BITS - 1, -1, -1), below[1:])]
    rows += [word_row(k, snap(slot.y_in - slot.vss)) for k, slot in enumerate(words, start=1)]
    for row in rows:
        row.vias = {track: places[column] for track, column in row.vias.items()}
    top = snap(words[0].vdd - words[0].vss)
    width = logic.cell_width(rows, start, top)

    # rows, the clock row at the bottom, with the supply straps and the other columns
    reach = logic.draw_cell(canvas, slots, rows, places, start, width, words[0], joined=SIGNALS)
    # The bit lines and the flip-flops' clock are probed by the codes bench, also under a layout
    # fault, so they carry labels.
    for name in SIGNALS:
        if name.startswith("bl") or name == "ck":
            canvas.label(lay.MET2, name, places[name], min(reach[places[name]]))
    return cell


def write_all(design, folder):
    return write_cells(folder, [draw_gray_rom(design)])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.gray_rom", write_all,
                                        f"{design_module.ROM}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

import sys
from dataclasses import dataclass

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import layers as lay
from .. import logic
from ..layers import RULES, snap
from ..primitives import (RAIL_WIDTH, STRIP_LICON_INSET, TAP_WIDTH, VIA_PAD, Canvas, contact_column,
                          via1, write_cells)

# The bank keeps only the floorplan's EDGE_MARGIN between its widest n-well and the abutment edge, so the
# n-wells here stand back by the rest of nwell.2a. On the right they keep half of nwell.2a, and
# a neighbour that does the same abuts cleanly.
WELL_LEFT = snap(RULES["nwell.2a"] - floorplan.EDGE_MARGIN)
WELL_RIGHT = logic.WELL_EDGE
WELL_ENCLOSURE = logic.WELL_ENCLOSURE

TAP_TO_DIFF = logic.TAP_TO_DIFF
DIFF_END = snap(max(RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5"], RULES["poly.7"]))
LI_PAD = logic.LI_PAD
LINE_HEIGHT = floorplan.STUB_HEIGHT   # ck, gk and tk, as the bank's output stubs
STRAP_WIDTH = RAIL_WIDTH

HALF_LICON = logic.HALF_LICON
HALF_PAD = HALF_LICON + RULES["licon.8"]            # poly around a gate licon
M1_COLUMN = RULES["ct.1"] + 2 * RULES["m1.4"]      # met1 drain columns over mcons


@dataclass
class Stage:
    diff: tuple       # x0, x1
    source: float
    gate: float
    drain: float


def stages(length):
    """Both inverters side by side, each its own diffusion: source, gate, drain."""
    left = WELL_LEFT + WELL_ENCLOSURE
    span = snap(2 * DIFF_END + length)
    found = []
    for index in range(2):
        x0 = snap(left + index * (span + RULES["difftap.3"]))
        gate = snap(x0 + DIFF_END + length / 2)
        found.append(Stage((x0, snap(x0 + span)),
                           snap(x0 + RULES["licon.5"] + HALF_LICON), gate,
                           snap(gate + length / 2 + RULES["licon.11"] + HALF_LICON)))
    return found


def draw_row(canvas, slot, columns, width, length):
    """One comparator's two inverters, in row coordinates with the vss rail on y = 0."""
    w = design_module.MIN_WIDTH
    t = TAP_WIDTH
    top = snap(slot.vdd - slot.vss)
    y_in = snap(slot.y_in - slot.vss)
    n_diff = (snap(t / 2 + TAP_TO_DIFF), snap(t / 2 + TAP_TO_DIFF + w))
    p_diff = (snap(top - t / 2 - TAP_TO_DIFF - w), snap(top - t / 2 - TAP_TO_DIFF))
    x0, x1 = columns[0].diff[0], columns[-1].diff[1]

    # room between the rows of devices
    reach = HALF_LICON + RULES["licon.14"]
    if not n_diff[1] + reach <= y_in <= p_diff[0] - reach:
        raise ValueError(f"input at {slot.y_in} um leaves no room for the gate contacts "
                         f"between rails at {slot.vss} and {slot.vdd} um")
    if p_diff[0] - WELL_ENCLOSURE - n_diff[1] < RULES["difftap.9"]:
        raise ValueError(f"rails at {slot.vss} and {slot.vdd} um are too close for both devices")

    # taps, rails, implants and well
    logic.frame(canvas, top, x0, x1, width, n_diff, p_diff)

    # diffusions, contacts and source straps
    for rail, diff in ((0.0, n_diff), (top, p_diff)):
        licon_y = [diff[0] + STRIP_LICON_INSET + y for y in contact_column(w - 2 * STRIP_LICON_INSET)]
        strip = (snap(licon_y[0] - HALF_LICON - RULES["li.5"]), snap(licon_y[-1] + HALF_LICON + RULES["li.5"]))
        if strip[1] - strip[0] < LI_PAD:
            middle = (diff[0] + diff[1]) / 2
            strip = (middle - LI_PAD / 2, middle + LI_PAD / 2)
        for stage in columns:
            canvas.rect(lay.DIFF, stage.diff[0], diff[0], stage.diff[1], diff[1])
            for x in (stage.source, stage.drain):
                for y in licon_y:
                    canvas.box(lay.LICON, x, y, RULES["licon.1"], RULES["licon.1"])
            canvas.rect(lay.LI, stage.source - HALF_LICON, min(rail, strip[0]),
                        stage.source + HALF_LICON, max(rail, strip[1]))
            canvas.rect(lay.LI, stage.drain - HALF_LICON, strip[0], stage.drain + HALF_LICON, strip[1])
            canvas.box(lay.MCON, stage.drain, (diff[0] + diff[1]) / 2, RULES["ct.1"], RULES["ct.1"])

    # gates, each with its contact on the source column, in the channel
    pad_height = RULES["licon.1"] + 2 * RULES["licon.8a"]
    npc = RULES["licon.1"] + 2 * RULES["licon.15"]
    for stage in columns:
        canvas.rect(lay.POLY, stage.gate - length / 2, n_diff[0] - RULES["poly.8"],
                    stage.gate + length / 2, p_diff[1] + RULES["poly.8"])
        canvas.rect(lay.POLY, stage.source - HALF_PAD, y_in - pad_height / 2,
                    stage.gate + length / 2, y_in + pad_height / 2)
        canvas.box(lay.LICON, stage.source, y_in, RULES["licon.1"], RULES["licon.1"])
        canvas.box(lay.NPC, stage.source, y_in, npc, npc)
        canvas.box(lay.LI, stage.source, y_in, RULES["licon.1"], LI_PAD)
        canvas.box(lay.MCON, stage.source, y_in, RULES["ct.1"], RULES["ct.1"])

    # drain columns, and ck to gk to tk along the channel
    contact_reach = RULES["ct.1"] / 2 + RULES["m1.5"]
    n_mid, p_mid = (n_diff[0] + n_diff[1]) / 2, (p_diff[0] + p_diff[1]) / 2
    for stage in columns:
        canvas.rect(lay.MET1, stage.drain - M1_COLUMN / 2, n_mid - contact_reach,
                    stage.drain + M1_COLUMN / 2, p_mid + contact_reach)
    half = LINE_HEIGHT / 2
    first, second = columns
    canvas.rect(lay.MET1, 0, y_in - half, first.source + contact_reach, y_in + half)
    canvas.rect(lay.MET1, first.drain - M1_COLUMN / 2, y_in - half, second.source + contact_reach, y_in + half)
    canvas.rect(lay.MET1, second.drain - M1_COLUMN / 2, y_in - half, width, y_in + half)


def draw_gain_stage(design):
    cell = gdstk.Cell(design_module.GAIN_STAGE)
    canvas = Canvas(cell)
    length = design_module.MIN_LENGTH
    columns = stages(length)
    width = snap(columns[-1].diff[1] + WELL_ENCLOSURE + WELL_RIGHT)
    rows = floorplan.slots(design)
    straps = {"vss": snap(columns[0].diff[0] + STRAP_WIDTH / 2),
              "vdd": snap(columns[-1].diff[1] - STRAP_WIDTH / 2)}

    # rows, k = 1 at the bottom
    for k, slot in enumerate(rows, start=1):
        draw_row(canvas.placed(dy=slot.vss), slot, columns, width, length)
        for net in straps:
            via1(canvas, straps[net], getattr(slot, net))
        canvas.label(lay.MET1, f"c{k}", VIA_PAD / 2, slot.y_in)
        canvas.label(lay.MET1, f"t{k}", width - VIA_PAD / 2, slot.y_in)

    # supply straps
    bottom = rows[0].vss - RAIL_WIDTH / 2
    top = rows[-1].vdd + RAIL_WIDTH / 2
    for net, x in straps.items():
        canvas.rect(lay.MET2, x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
        canvas.label(lay.MET2, net, x, getattr(rows[0], net))
    return cell


def write_all(design, folder):
    return write_cells(folder, [draw_gain_stage(design)])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.gain_stage", write_all,
                                        f"{design_module.GAIN_STAGE}.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

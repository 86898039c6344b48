"""Layout of the TIQ comparator: a first-stage inverter of mn nfet and mp pfet units as a
common-centroid nfet row and pfet row, and a second stage that shares those rows or, at minimum
size, has rows of its own beside them. Every row sits in its own ring."""

import sys

import gdstk

from .. import design as design_module
from .. import floorplan
from .. import layers as lay
from ..layers import RULES, snap
from ..primitives import (BAR_HEIGHT, RAIL_WIDTH, TAP_WIDTH, VIA_PAD, Canvas, Device, RowPlan,
                         draw_row, guard_ring, row_geometry, via1, write_cells)

STAGE_TWO_OFFSET = 0.5  # met2 lines for mid and out, either side of the centroid

# First-stage ring to second-stage ring, outer edges. The implants around the two taps must
# stand n/psdm.1 apart, which is wider than difftap.3 between the taps.
STAGE_GAP = snap(max(RULES["difftap.3"], RULES["n/psdm.1"] + 2 * RULES["n/psdm.5b"]))

RAILS = {"nfet": "vss", "pfet": "vdd"}
FIRST = Device(gate="vin", drain="mid")
SECOND = Device(gate="mid", drain="out")


def unit_order(first, second=1):
    """First-stage units split around the second stage, so both centroids sit mid-row."""
    left = (first + 1) // 2
    return ["a"] * left + ["b"] * second + ["a"] * (first - left)


def row_plans(design, kind, units):
    """The rows of one device kind: the first stage, then the second stage if it has its own."""
    unit = design.units[kind]
    top = floorplan.ring_top(design, kind)
    if design.second_stage_size == "unit":
        return [RowPlan(kind=kind, units=unit_order(units), devices={"a": FIRST, "b": SECOND},
                        rail=RAILS[kind], near_bar="mid", far_bar="out", gate_bar="vin",
                        w=unit.w, l=unit.l, ring_top=top)]
    first = RowPlan(kind=kind, units=["a"] * units, devices={"a": FIRST}, rail=RAILS[kind],
                    near_bar="mid", gate_bar="vin", w=unit.w, l=unit.l, ring_top=top)
    stage = design.second_stage[kind]
    second = RowPlan(kind=kind, units=["b"], devices={"b": SECOND}, rail=RAILS[kind],
                     near_bar="out", gate_bar="mid", w=stage.w, l=stage.l, ring_top=top)
    return [first, second]


def draw_comparator(design, mn, mp):
    name = design_module.comparator_name(mn, mp)
    cell = gdstk.Cell(name)
    plans = {"nfet": row_plans(design, "nfet", mn), "pfet": row_plans(design, "pfet", mp)}
    shapes = {kind: [row_geometry(plan) for plan in rows] for kind, rows in plans.items()}
    t = TAP_WIDTH

    # placement: nfet rows upright, pfet rows mirrored above them at the floorplan's heights,
    # first-stage centroids aligned
    rows = floorplan.stack(design)
    n_geo, p_geo = shapes["nfet"][0], shapes["pfet"][0]
    n_ring, p_ring = n_geo.ring_inner, p_geo.ring_inner
    p_dy = rows.p_offset
    p_dx = snap(n_geo.centroid["a"] - p_geo.centroid["a"])
    left = min(n_ring[0], p_ring[0] + p_dx) - t
    origin = Canvas(cell, dx=-left, dy=rows.rise)
    bands = {"nfet": origin, "pfet": origin.placed(dy=p_dy, mirror=True)}
    offsets = {"nfet": [0.0], "pfet": [p_dx]}

    # second-stage rows in one column right of both first-stage rings
    column = snap(max(n_ring[2], p_ring[2] + p_dx) + t + STAGE_GAP)
    if design.second_stage_size != "unit":
        for kind in plans:
            offsets[kind].append(snap(column + t - shapes[kind][1].ring_inner[0]))

    rails = {}
    for kind, band in bands.items():
        for plan, geometry, dx in zip(plans[kind], shapes[kind], offsets[kind]):
            canvas = band.placed(dx=dx)
            draw_row(canvas, plan)
            _, rails[kind] = guard_ring(canvas, geometry.ring_inner, kind, rail_side="bottom")

    # vin: met1 between the two gate bars
    xc = n_geo.centroid["a"]
    n_canvas, p_canvas = bands["nfet"], bands["pfet"]
    width = RULES["m1.1"] * 2
    y_n = n_geo.bar_y["vin"]
    y_p = p_dy - p_geo.bar_y["vin"]
    n_canvas.rect(lay.MET1, xc - width / 2, y_n, xc + width / 2, y_p)
    channel_y = rows.channel
    n_canvas.label(lay.MET1, "vin", xc, channel_y)

    # mid and out: met2 between the bars of the two rows
    if design.second_stage_size == "unit":
        risers = (("mid", xc - STAGE_TWO_OFFSET, 0), ("out", xc + STAGE_TWO_OFFSET, 0))
    else:
        out_x = snap(offsets["nfet"][1] + shapes["nfet"][1].strip_x[2])
        risers = (("mid", xc - STAGE_TWO_OFFSET, 0), ("out", out_x, 1))
    for net, x, row in risers:
        y_n = shapes["nfet"][row].bar_y[net]
        y_p = p_dy - shapes["pfet"][row].bar_y[net]
        via1(n_canvas, x, y_n)
        via1(n_canvas, x, y_p)
        reach = RULES["via.1a"] / 2 + RULES["m2.5"]
        n_canvas.rect(lay.MET2, x - VIA_PAD / 2, min(y_n, y_p) - reach, x + VIA_PAD / 2, max(y_n, y_p) + reach)
        if net == "out":
            n_canvas.label(lay.MET2, "out", x, channel_y)

    if design.second_stage_size != "unit":
        _join_second_stage(bands, shapes, offsets, column, rails)

    # rails
    n_canvas.label(lay.MET1, "vss", xc, rails["nfet"])
    p_canvas.label(lay.MET1, "vdd", xc, rails["pfet"])
    return cell


def _join_second_stage(bands, shapes, offsets, column, rails):
    """Join each second-stage row to its first-stage row: mid, the rail and the n-well."""
    t = TAP_WIDTH
    half = BAR_HEIGHT / 2
    for kind, band in bands.items():
        first, second = shapes[kind]
        first_dx, second_dx = offsets[kind]
        first_right = first_dx + first.ring_inner[2] + t

        # mid: first-stage drain bar across to the second-stage gate bar, with a jog in the gap
        jog = column - STAGE_GAP / 2
        y_mid = first.bar_y["mid"]
        y_gate = second.bar_y["mid"]
        band.rect(lay.MET1, first_dx + first.bar_x[1], y_mid - half, jog + half, y_mid + half)
        band.rect(lay.MET1, jog - half, min(y_mid, y_gate) - half, jog + half, max(y_mid, y_gate) + half)
        band.rect(lay.MET1, jog - half, y_gate - half, second_dx + second.bar_x[0], y_gate + half)

        # rail across the gap
        band.rect(lay.MET1, first_right, rails[kind] - RAIL_WIDTH / 2, column, rails[kind] + RAIL_WIDTH / 2)

        # one n-well over both pfet rings where two would stand closer than nwell.2a
        well = RULES["difftap.10"]
        if kind == "pfet" and column - first_right - 2 * well < RULES["nwell.2a"]:
            bottom = first.ring_inner[1] - t - well
            top = first.ring_inner[3] + t + well
            band.rect(lay.NWELL, first_right, bottom, column, top)


def write_all(design, folder):
    return write_cells(folder, [draw_comparator(design, mn, mp) for mn, mp in design.comparators])


def main(argv=None):
    return design_module.generator_main("python -m addunit.cells.comparator", write_all, "NAME.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

"""Layout of the TIQ comparator: a first-stage inverter of mn nfet and mp pfet units and a
single-unit second stage, as a common-centroid nfet row and pfet row, each in its own ring."""

import sys
from pathlib import Path

import gdstk

from . import design as design_module
from . import layers as lay
from .layers import RULES, snap
from .primitives import (BAR_HEIGHT, TAP_WIDTH, VIA_PAD, Canvas, Device, RowPlan, draw_row,
                         guard_ring, row_geometry, via1)

RING_GAP = 0.6         # p-tap ring to n-tap ring, outer edges; holds difftap.11 + difftap.10
STAGE_TWO_OFFSET = 0.5  # met2 lines for mid and out, either side of the centroid


def unit_order(first, second=1):
    """First-stage units split around the second stage, so both centroids sit mid-row."""
    left = (first + 1) // 2
    return ["a"] * left + ["b"] * second + ["a"] * (first - left)


def row_plan(kind, units, unit):
    return RowPlan(kind=kind, units=unit_order(units),
                   devices={"a": Device(gate="vin", drain="mid"), "b": Device(gate="mid", drain="out")},
                   rail="vss" if kind == "nfet" else "vdd",
                   near_bar="mid", far_bar="out", gate_bar="vin", w=unit.w, l=unit.l)


def draw_comparator(design, mn, mp):
    name = design_module.comparator_name(mn, mp)
    cell = gdstk.Cell(name)
    plans = {"nfet": row_plan("nfet", mn, design.units["nfet"]),
             "pfet": row_plan("pfet", mp, design.units["pfet"])}
    shapes = {kind: row_geometry(plan) for kind, plan in plans.items()}
    t = TAP_WIDTH

    # placement: nfet row upright, pfet row mirrored above it, first-stage centroids aligned
    n_ring, p_ring = shapes["nfet"].ring_inner, shapes["pfet"].ring_inner
    nfet_top = n_ring[3] + t
    p_dy = snap(nfet_top + RING_GAP + p_ring[3] + t)
    p_dx = snap(shapes["nfet"].centroid["a"] - shapes["pfet"].centroid["a"])
    left = min(n_ring[0], p_ring[0] + p_dx) - t
    origin = Canvas(cell, dx=-left, dy=-(n_ring[1] - t))
    canvases = {"nfet": origin, "pfet": origin.placed(dx=p_dx, dy=p_dy, mirror=True)}

    rails = {}
    for kind, canvas in canvases.items():
        draw_row(canvas, plans[kind])
        _, rails[kind] = guard_ring(canvas, shapes[kind].ring_inner, kind, rail_side="bottom")

    # vin: met1 between the two gate bars
    n_geo, p_geo = shapes["nfet"], shapes["pfet"]
    xc = n_geo.centroid["a"]
    n_canvas, p_canvas = canvases["nfet"], canvases["pfet"]
    width = RULES["m1.1"] * 2
    y_n = n_geo.bar_y["vin"]
    y_p = p_dy - p_geo.bar_y["vin"]
    n_canvas.rect(lay.MET1, xc - width / 2, y_n, xc + width / 2, y_p)
    channel_y = (nfet_top + p_dy - p_ring[3] - t) / 2
    n_canvas.label(lay.MET1, "vin", xc, channel_y)

    # mid and out: met2 between the bars of the two rows
    for net, x in (("mid", xc - STAGE_TWO_OFFSET), ("out", xc + STAGE_TWO_OFFSET)):
        y_n = n_geo.bar_y[net]
        y_p = p_dy - p_geo.bar_y[net]
        via1(n_canvas, x, y_n)
        via1(n_canvas, x, y_p)
        reach = RULES["via.1a"] / 2 + RULES["m2.5"]
        n_canvas.rect(lay.MET2, x - VIA_PAD / 2, min(y_n, y_p) - reach, x + VIA_PAD / 2, max(y_n, y_p) + reach)
        if net == "out":
            n_canvas.label(lay.MET2, "out", x, channel_y)

    # rails
    n_canvas.label(lay.MET1, "vss", xc, rails["nfet"])
    p_canvas.label(lay.MET1, "vdd", xc - p_dx, rails["pfet"])
    return cell


def write_all(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for mn, mp in design.comparators:
        cell = draw_comparator(design, mn, mp)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        target = folder / f"{cell.name}.gds"
        library.write_gds(target)
        written.append(target)
    return written


def main(argv=None):
    return design_module.generator_main("python -m addunit.comparator", write_all, "NAME.gds", argv)


if __name__ == "__main__":
    sys.exit(main())

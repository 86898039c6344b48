"""Matched unit-finger primitives drawn with gdstk."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import layers as lay
from .layers import RULES, rule, snap

# DRAWING CONSTANTS
# Poly contacts sit this far above the diffusion, which clears licon.14 and keeps the gate
# li pads clear of the strip li ends in li.3.
GATE_CONTACT_GAP = 0.25
STRIP_LICON_INSET = 0.06     # licon.5c, the one-direction enclosure that Magic asks for
TAP_WIDTH = 0.34
DIFF_TO_RING = 0.4           # diffusion edge to ring, along the row
SOURCE_SIDE_GAP = 0.5        # diffusion edge to ring, on the source side
GATE_BAR_GAP = 0.27          # gate pad met1 to the gate bar, and the bar to the ring
BAR_HEIGHT = 0.32            # met1 bars, tall enough for a via1 in via1.5a
RAIL_WIDTH = 0.48
VIA_PAD = 0.32               # met2 pad and line width over a via1


class Canvas:
    """A gdstk cell with a placement transform: x' = x + dx, y' = sy * y + dy."""

    def __init__(self, cell, dx=0.0, dy=0.0, mirror=False):
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.sy = -1.0 if mirror else 1.0

    def placed(self, dx=0.0, dy=0.0, mirror=False):
        return Canvas(self.cell, self.dx + dx, self.dy + self.sy * dy, (self.sy < 0) != mirror)

    def point(self, x, y):
        return snap(x + self.dx), snap(self.sy * y + self.dy)

    def rect(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        if ax == bx or ay == by:
            raise ValueError(f"empty rectangle on {layer}: {x0}, {y0}, {x1}, {y1}")
        self.cell.add(gdstk.rectangle((min(ax, bx), min(ay, by)), (max(ax, bx), max(ay, by)),
                                      layer=layer[0], datatype=layer[1]))

    def box(self, layer, xc, yc, width, height):
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def label(self, layer, text, x, y):
        target = lay.LABEL_OF[layer]
        self.cell.add(gdstk.Label(text, self.point(x, y), layer=target[0], texttype=target[1]))


def contact_column(length, size=None, space=None):
    """Centres of contacts along a strip of the given length, at minimum pitch (licons by default)."""
    size = RULES["licon.1"] if size is None else size
    space = RULES["licon.2"] if space is None else space
    pitch = size + space
    # Lengths that are whole multiples of the pitch would lose a contact to rounding.
    count = math.floor((length + space) / pitch + 1e-9)
    if count < 1:
        raise ValueError(f"no room for a contact in {length} um")
    span = count * pitch - space
    start = (length - span) / 2 + size / 2
    return [snap(start + i * pitch) for i in range(count)]


# UNIT ROW

@dataclass
class Device:
    gate: str
    drain: str


@dataclass
class RowPlan:
    """One row of two-gate units between end dummies.

    kind is "nfet" or "pfet". units lists a device key for each unit, left to right.
    near_bar and far_bar are the nets of the met1 bars over the diffusion (near_bar on the gate
    side), and gate_bar the net of the bar beyond the gate contacts. A row whose drains are all
    on one net has no far_bar, and its near_bar runs along the middle of the diffusion.
    ring_top raises the ring's inner top edge to line up with a taller neighbour.
    """
    kind: str
    units: list
    devices: dict
    rail: str
    near_bar: str
    gate_bar: str
    w: float
    l: float
    far_bar: str = None
    ring_top: float = None


@dataclass
class RowGeometry:
    pitch: float
    gate_x: list
    strip_x: list
    diff_x: tuple
    diff_y: tuple
    ring_inner: tuple                 # x0, y0, x1, y1 in row coordinates
    bar_y: dict = field(default_factory=dict)
    bar_x: tuple = (0.0, 0.0)
    centroid: dict = field(default_factory=dict)
    contact_x: list = field(default_factory=list)
    pad_width: float = 0.0
    crowded: bool = False


def _gate_side(w):
    """Heights above the diffusion: gate contact bottom and top, li pad top, gate bar bottom and top."""
    contact_bottom = w + GATE_CONTACT_GAP
    contact_top = contact_bottom + RULES["licon.1"]
    pad_top = contact_top + RULES["li.5"] + 0.05
    gate_bar_bottom = contact_top + RULES["m1.5"] + GATE_BAR_GAP
    gate_bar_top = gate_bar_bottom + BAR_HEIGHT
    return contact_bottom, contact_top, pad_top, gate_bar_bottom, gate_bar_top


def row_ring_top(w):
    """Inner top edge of a unit row's ring, over the gate contacts and the gate bar."""
    _, _, pad_top, _, gate_bar_top = _gate_side(w)
    return snap(max(gate_bar_top, pad_top) + GATE_BAR_GAP)


def row_geometry(plan):
    pitch = lay.gate_pitch(plan.l)
    gates = 2 * len(plan.units) + 2
    gate_x = [snap((j + 0.5) * pitch) for j in range(gates)]
    strip_x = [snap(j * pitch) for j in range(gates + 1)]
    end = RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5"]
    if end < RULES["poly.7"]:
        end = RULES["poly.7"]
    diff_x = (snap(gate_x[0] - plan.l / 2 - end), snap(gate_x[-1] + plan.l / 2 + end))
    diff_y = (0.0, plan.w)

    contact_bottom, contact_top, pad_top, gate_bar_bottom, gate_bar_top = _gate_side(plan.w)
    ring_top = row_ring_top(plan.w)
    if plan.ring_top is not None:
        ring_top = max(ring_top, snap(plan.ring_top))
    ring_inner = (diff_x[0] - DIFF_TO_RING, -SOURCE_SIDE_GAP, diff_x[1] + DIFF_TO_RING, ring_top)
    geometry = RowGeometry(pitch, gate_x, strip_x, diff_x, diff_y, ring_inner)
    geometry.bar_y = {
        plan.gate_bar: snap((gate_bar_bottom + gate_bar_top) / 2),
        "contact": (contact_bottom, contact_top),
        "pad_top": pad_top,
    }
    if plan.far_bar:
        geometry.bar_y[plan.near_bar] = snap(plan.w * 0.75)
        geometry.bar_y[plan.far_bar] = snap(plan.w * 0.25)
    else:
        geometry.bar_y[plan.near_bar] = snap(plan.w / 2)

    # Poly pads wider than the gate pitch allows (L under 0.2 um) are joined into one bar, which
    # needs every active gate on one net, and the end dummies' pads move outward to keep poly.2
    # to that bar.
    pad_width = max(plan.l, RULES["licon.1"] + 2 * RULES["licon.8"])
    crowding = max(0.0, snap(RULES["poly.2"] - (pitch - pad_width)))
    geometry.contact_x = list(gate_x)
    geometry.contact_x[0] = snap(gate_x[0] - crowding)
    geometry.contact_x[-1] = snap(gate_x[-1] + crowding)
    geometry.pad_width = pad_width
    geometry.crowded = crowding > 0
    nets = [plan.devices[unit].gate for unit in plan.units]
    if geometry.crowded and len(set(nets)) > 1:
        raise ValueError(f"gates on {' and '.join(sorted(set(nets)))} would sit side by side at "
                         f"L = {plan.l} um, too close for their poly pads")
    geometry.bar_x = (diff_x[0], diff_x[1])
    for key in plan.devices:
        xs = [gate_x[2 * i + 1 + k] for i, unit in enumerate(plan.units) if unit == key for k in (0, 1)]
        geometry.centroid[key] = sum(xs) / len(xs) if xs else None
    return geometry


def draw_row(canvas, plan):
    """Draw a unit row with its end dummies, contacts, straps and bars; return its geometry."""
    g = row_geometry(plan)
    w, l = plan.w, plan.l
    implant = lay.NSDM if plan.kind == "nfet" else lay.PSDM

    # diffusion and implant
    canvas.rect(lay.DIFF, g.diff_x[0], 0, g.diff_x[1], w)
    enclosure = RULES["n/psdm.5a"]
    canvas.rect(implant, g.diff_x[0] - enclosure, -enclosure, g.diff_x[1] + enclosure, w + enclosure)

    # strips: licons and li
    licon_y = contact_column(w - 2 * STRIP_LICON_INSET)
    licon_y = [STRIP_LICON_INSET + y for y in licon_y]
    li_bottom = licon_y[0] - RULES["licon.1"] / 2 - RULES["li.5"]
    li_top = licon_y[-1] + RULES["licon.1"] / 2 + RULES["li.5"]
    half = RULES["licon.1"] / 2
    ring = g.ring_inner
    last = len(g.strip_x) - 1
    for index, x in enumerate(g.strip_x):
        for y in licon_y:
            canvas.box(lay.LICON, x, y, RULES["licon.1"], RULES["licon.1"])
        if index in (0, last):
            # outer dummy strip: li from ring to ring
            canvas.rect(lay.LI, x - half, ring[1] - TAP_WIDTH / 2, x + half, ring[3] + TAP_WIDTH / 2)
        elif index % 2 == 1:
            # source strip: li down into the ring on the source side
            canvas.rect(lay.LI, x - half, ring[1] - TAP_WIDTH / 2, x + half, li_top)
        else:
            canvas.rect(lay.LI, x - half, li_bottom, x + half, li_top)

    # drains onto the bars over the diffusion
    for i, unit in enumerate(plan.units):
        device = plan.devices[unit]
        x = g.strip_x[2 * i + 2]
        canvas.box(lay.MCON, x, g.bar_y[device.drain], RULES["ct.1"], RULES["ct.1"])

    # gates, poly contacts and their straps
    contact_bottom, contact_top = g.bar_y["contact"]
    contact_y = (contact_bottom + contact_top) / 2
    pad_width = g.pad_width
    poly_bottom = contact_bottom - 0.05
    if g.crowded:
        # A short gate or a moved dummy pad leaves part of the contact's lower edge uncovered
        # by the gate poly, so the pad itself holds licon.8a there, as it does above.
        poly_bottom = contact_bottom - RULES["licon.8a"]
    poly_top = contact_top + RULES["licon.8a"]
    li_pad = (contact_bottom - RULES["li.5"], g.bar_y["pad_top"])
    m1_pad = (contact_bottom - RULES["m1.5"], contact_top + RULES["m1.5"])
    m1_width = RULES["ct.1"] + 2 * RULES["m1.4"]
    gate_nets = []
    for j, (x, xc) in enumerate(zip(g.gate_x, g.contact_x)):
        canvas.rect(lay.POLY, x - l / 2, -RULES["poly.8"], x + l / 2, contact_bottom)
        canvas.rect(lay.POLY, xc - pad_width / 2, poly_bottom, xc + pad_width / 2, poly_top)
        canvas.box(lay.LICON, xc, contact_y, RULES["licon.1"], RULES["licon.1"])
        canvas.rect(lay.LI, xc - half, li_pad[0], xc + half, li_pad[1])
        if j in (0, len(g.gate_x) - 1):
            # dummy gate: li bridge to its outer strip
            outer = g.strip_x[0] if j == 0 else g.strip_x[-1]
            canvas.rect(lay.LI, min(xc, outer) - half, li_pad[0], max(xc, outer) + half, li_pad[1])
            gate_nets.append(plan.rail)
            continue
        device = plan.devices[plan.units[(j - 1) // 2]]
        gate_nets.append(device.gate)
        canvas.box(lay.MCON, x, contact_y, RULES["ct.1"], RULES["ct.1"])
        if device.gate == plan.gate_bar:
            canvas.rect(lay.MET1, x - m1_width / 2, m1_pad[0], x + m1_width / 2, g.bar_y[plan.gate_bar])
        elif device.gate == plan.near_bar:
            canvas.rect(lay.MET1, x - m1_width / 2, g.bar_y[plan.near_bar], x + m1_width / 2, m1_pad[1])
        else:
            raise ValueError(f"gate net {device.gate} has no bar in this row")
    if g.crowded:
        # crowded pads: one poly bar across the active gates, which share a net
        canvas.rect(lay.POLY, g.gate_x[1], poly_bottom, g.gate_x[-2], poly_top)
    npc = RULES["licon.15"]
    canvas.rect(lay.NPC, g.contact_x[0] - half - npc, contact_bottom - npc,
                g.contact_x[-1] + half + npc, contact_top + npc)

    # met1 bars
    for net in (plan.near_bar, plan.far_bar, plan.gate_bar):
        if net:
            canvas.rect(lay.MET1, g.bar_x[0], g.bar_y[net] - BAR_HEIGHT / 2, g.bar_x[1],
                        g.bar_y[net] + BAR_HEIGHT / 2)

    g.gate_nets = gate_nets
    return g


# GUARD RING

def guard_ring(canvas, inner, kind, rail_side=None):
    """Closed tap ring around the inner box: p-tap for nfet rows, n-tap in n-well for pfet rows.

    rail_side "bottom" or "top" puts a met1 rail with mcons over that side; its y is returned.
    """
    x0, y0, x1, y1 = inner
    t = TAP_WIDTH
    outer = (x0 - t, y0 - t, x1 + t, y1 + t)
    sides = [
        (outer[0], outer[1], outer[2], y0),     # bottom
        (outer[0], y1, outer[2], outer[3]),     # top
        (outer[0], y0, x0, y1),                 # left
        (x1, y0, outer[2], y1),                 # right
    ]
    implant = lay.PSDM if kind == "nfet" else lay.NSDM
    e = RULES["n/psdm.5b"]
    for side in sides:
        canvas.rect(lay.TAP, *side)
    canvas.rect(implant, outer[0] - e, outer[1] - e, outer[2] + e, y0 + e)
    canvas.rect(implant, outer[0] - e, y1 - e, outer[2] + e, outer[3] + e)
    canvas.rect(implant, outer[0] - e, y0 + e, x0 + e, y1 - e)
    canvas.rect(implant, x1 - e, y0 + e, outer[2] + e, y1 - e)

    # contacts and li along each side, clear of the corner squares
    half = RULES["licon.1"] / 2
    for horizontal, (a0, a1, c) in ((True, (x0, x1, y0 - t / 2)), (True, (x0, x1, y1 + t / 2)),
                                    (False, (y0, y1, x0 - t / 2)), (False, (y0, y1, x1 + t / 2))):
        for p in contact_column(a1 - a0 - 2 * RULES["licon.2"]):
            p += a0 + RULES["licon.2"]
            if horizontal:
                canvas.box(lay.LICON, p, c, RULES["licon.1"], RULES["licon.1"])
            else:
                canvas.box(lay.LICON, c, p, RULES["licon.1"], RULES["licon.1"])
    canvas.rect(lay.LI, outer[0] + t / 2 - half, outer[1] + t / 2 - half, outer[2] - t / 2 + half, y0 - t / 2 + half)
    canvas.rect(lay.LI, outer[0] + t / 2 - half, y1 + t / 2 - half, outer[2] - t / 2 + half, outer[3] - t / 2 + half)
    canvas.rect(lay.LI, x0 - t / 2 - half, y0 - t / 2, x0 - t / 2 + half, y1 + t / 2)
    canvas.rect(lay.LI, x1 + t / 2 - half, y0 - t / 2, x1 + t / 2 + half, y1 + t / 2)

    if kind == "pfet":
        well = RULES["difftap.10"]
        canvas.rect(lay.NWELL, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    rail_y = None
    if rail_side:
        rail_y = y0 - t / 2 if rail_side == "bottom" else y1 + t / 2
        for p in contact_column(x1 - x0, RULES["ct.1"], RULES["ct.2"]):
            canvas.box(lay.MCON, x0 + p, rail_y, RULES["ct.1"], RULES["ct.1"])
        canvas.rect(lay.MET1, outer[0], rail_y - RAIL_WIDTH / 2, outer[2], rail_y + RAIL_WIDTH / 2)
    return outer, rail_y


def via1(canvas, x, y):
    canvas.box(lay.VIA1, x, y, RULES["via.1a"], RULES["via.1a"])


def write_gds(cell, path):
    """A cell and every cell under it, in um with a 1 nm grid."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    return path


def write_cells(folder, cells):
    """Each cell in a GDS file of its own name under folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [write_gds(cell, folder / f"{cell.name}.gds") for cell in cells]

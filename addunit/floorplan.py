"""Row slots of the converter. Comparator k of the bank sets the heights of row k in every block:
its input and output channel, where each block puts its bit-k ports, and its two rails. The
blocks abut in signal order, so all of them take these heights from here."""

from dataclasses import dataclass

from . import design as design_module
from .layers import snap
from .primitives import SOURCE_SIDE_GAP, TAP_WIDTH, row_ring_top

# ABUTMENT
RING_GAP = 0.6         # p-tap ring to n-tap ring, outer edges; holds difftap.11 + difftap.10

# Comparators stand as far apart as the two rings inside one, so the n-well of one clears the
# p-tap ring of the next (difftap.11) and the rails keep m1.2.
SLOT_GAP = RING_GAP

EDGE_MARGIN = 0.5      # the bank's widest comparator to its output edge
STUB_HEIGHT = 0.3      # met1 stubs of vin and of every bit port


@dataclass(frozen=True)
class Stack:
    """A comparator's rows from the bottom up. rise lifts the nfet row's origin off the cell's
    lower edge, and p_offset puts the mirrored pfet row's origin above it. channel is the height
    of vin and out between the two rings, in the nfet row's coordinates."""
    n_top: float
    p_top: float
    rise: float
    p_offset: float
    channel: float

    @property
    def y_in(self):
        return snap(self.rise + self.channel)

    @property
    def vss(self):
        return snap(self.rise - SOURCE_SIDE_GAP - TAP_WIDTH / 2)

    @property
    def vdd(self):
        return snap(self.rise + self.p_offset + SOURCE_SIDE_GAP + TAP_WIDTH / 2)

    @property
    def height(self):
        """Outer ring edge to outer ring edge."""
        return snap(self.vdd - self.vss + TAP_WIDTH)


@dataclass(frozen=True)
class Slot:
    y_in: float       # bit-k ports
    vss: float        # rail centres
    vdd: float


def ring_top(design, kind):
    """Inner top edge of the first-stage ring of one device kind. A minimum second stage has
    a row of its own beside the first stage, and both rings take the taller top."""
    top = row_ring_top(design.units[kind].w)
    if design.second_stage_size != "unit":
        top = max(top, row_ring_top(design.second_stage[kind].w))
    return top


def stack(design):
    t = TAP_WIDTH
    n_top, p_top = ring_top(design, "nfet"), ring_top(design, "pfet")
    nfet_top = n_top + t
    p_offset = snap(nfet_top + RING_GAP + p_top + t)
    return Stack(n_top, p_top, SOURCE_SIDE_GAP + t, p_offset, (nfet_top + p_offset - p_top - t) / 2)


def pitch(design):
    return snap(stack(design).height + SLOT_GAP)


def slots(design):
    """Row k of every block, k = 1 at the bottom, at the bank's pitch."""
    if not design.comparators:
        raise design_module.DesignError(f"{design.sizing_path}: no sizing table; run make sizing")
    count = 2 ** design.bits - 1
    if len(design.comparators) != count:
        raise design_module.DesignError(
            f"{design.path}: {len(design.comparators)} comparators for the {count} row slots "
            f"of a {design.bits}-bit converter")
    rows = stack(design)
    step = pitch(design)
    return [Slot(snap(n * step + rows.y_in), snap(n * step + rows.vss), snap(n * step + rows.vdd))
            for n in range(count)]


def slots_below(slots, count):
    """count more rows at the same pitch under the lowest of slots, lowest first."""
    first = slots[0]
    step = snap(slots[1].vss - first.vss)
    return [Slot(snap(first.y_in - n * step), snap(first.vss - n * step), snap(first.vdd - n * step))
            for n in range(count, 0, -1)]

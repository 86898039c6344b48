from dataclasses import dataclass, field

from . import layers as lay
from .layers import RULES, snap
from .primitives import RAIL_WIDTH, STRIP_LICON_INSET, TAP_WIDTH, VIA_PAD, contact_column, via1

# ROW FRAME
TAP_TO_DIFF = RULES["poly.6"]        # gate to tap, wider than difftap.3
WELL_ENCLOSURE = max(RULES["difftap.8"], RULES["difftap.10"])
DIFF_BOTTOM = snap(TAP_WIDTH / 2 + TAP_TO_DIFF)

# GATES
# Terminal contacts stand far enough from the gates that a terminal's li column never comes
# within li.3 of a neighbouring gate's contact, whatever heights the two take.
HALF_LICON = RULES["licon.1"] / 2
TERMINAL_TO_GATE = 0.37
TERMINAL_END = snap(HALF_LICON + STRIP_LICON_INSET)
ISLAND_GAP = 0.34
PAD_WIDTH = RULES["licon.1"] + 2 * RULES["licon.8"]
PAD_HEIGHT = RULES["licon.1"] + 2 * RULES["licon.8a"]
LI_PAD = 0.37                        # li over one licon, clear of li.6 and li.5
LI_REACH = HALF_LICON + RULES["li.5"]
NPC_REACH = HALF_LICON + RULES["licon.15"]
PAD_TO_DIFF = 0.3                    # contact centre to the island's diffusion, past licon.14

# TRACKS
TRACK_PITCH = 0.55
TRACK_HEIGHT = 0.32                  # holds a via1 in via1.5a
TRACK_REACH = 0.16                   # past the last mcon or via1
TRACK_SPACE = 0.3

# EDGES
# The n-wells keep half of nwell.2a from the cell's left and right edges, so that cells which do
# the same abut cleanly.
WELL_EDGE = snap(RULES["nwell.2a"] / 2)

# COLUMNS
COLUMN_PITCH = snap(VIA_PAD + RULES["m2.2"])
FIRST_COLUMN = snap(VIA_PAD / 2 + RULES["m2.2"])
COLUMN_TO_DIFF = 0.3


@dataclass
class Island:
    """Devices on one pair of diffusions, nfets below and pfets above.

    n and p name the track of each terminal left to right, "vss" or "vdd" for the rails, or None
    for an inner node without contact; an island of one kind has None for the other side. gates
    name the track of each gate, or (n track, p track) for a gate cut between its two devices.
    """
    n: list
    p: list
    gates: list
    size: object                     # design.Gate


@dataclass
class Row:
    islands: list
    tracks: dict                     # name -> height above the vss rail
    ports: dict = field(default_factory=dict)      # track -> "left" or "right"
    vias: dict = field(default_factory=dict)       # track -> met2 column x


@dataclass
class Placed:
    island: Island
    terminals: list
    gates: list
    n_diff: tuple
    p_diff: tuple

    @property
    def span(self):
        return snap(self.terminals[0] - TERMINAL_END), snap(self.terminals[-1] + TERMINAL_END)


def net(track):
    """The net of a track: ck.lo and ck.hi both carry ck."""
    return track.split(".")[0]


def tap_strip(canvas, y, x0, x1, width):
    """Tap with its contacts under a supply rail that runs across the cell."""
    t = TAP_WIDTH
    canvas.rect(lay.TAP, x0, y - t / 2, x1, y + t / 2)
    for x in contact_column(x1 - x0 - 2 * RULES["licon.7"]):
        canvas.box(lay.LICON, x0 + RULES["licon.7"] + x, y, RULES["licon.1"], RULES["licon.1"])
    inset = RULES["licon.5"]
    canvas.rect(lay.LI, x0 + inset, y - HALF_LICON, x1 - inset, y + HALF_LICON)
    for x in contact_column(x1 - x0 - 2 * inset, RULES["ct.1"], RULES["ct.2"]):
        canvas.box(lay.MCON, x0 + inset + x, y, RULES["ct.1"], RULES["ct.1"])
    canvas.rect(lay.MET1, 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)


def frame(canvas, top, x0, x1, width, n_diff, p_diff):
    """Taps under both rails, the rails, the implants and the n-well of a row with its vss rail
    on y = 0. n_diff and p_diff give the nearest and farthest edges of the diffusions."""
    t = TAP_WIDTH
    # The tap and diffusion implants meet halfway between the two, where both enclosures hold.
    enclosure = RULES["n/psdm.5a"]
    bands = ((0.0, 1, n_diff, lay.PSDM, lay.NSDM), (top, -1, p_diff, lay.NSDM, lay.PSDM))
    for rail, side, diff, tap_implant, diff_implant in bands:
        tap_strip(canvas, rail, x0, x1, width)
        if diff is None:
            canvas.rect(tap_implant, x0 - enclosure, rail - (t / 2 + enclosure), x1 + enclosure,
                        rail + t / 2 + enclosure)
            continue
        near, far = (diff[0], diff[1]) if side > 0 else (diff[1], diff[0])
        edge = snap((rail + side * t / 2 + near) / 2)
        canvas.rect(tap_implant, x0 - enclosure, rail - side * (t / 2 + enclosure), x1 + enclosure, edge)
        canvas.rect(diff_implant, x0 - enclosure, edge, x1 + enclosure, far + side * enclosure)
    # A row without pfets keeps a well around its n-tap alone, as wide as nwell.1 asks.
    well_top = top + t / 2 + WELL_ENCLOSURE
    well_bottom = p_diff[0] - WELL_ENCLOSURE if p_diff else min(top - t / 2 - WELL_ENCLOSURE,
                                                                well_top - RULES["nwell.1"])
    canvas.rect(lay.NWELL, x0 - WELL_ENCLOSURE, well_bottom, x1 + WELL_ENCLOSURE, well_top)


# PLACEMENT

def place(islands, x_start, top):
    """Terminal and gate centres of each island, left to right from the diffusion edge x_start."""
    placed = []
    edge = x_start                   # where the next diffusion may start
    for island in islands:
        sides = [side for side in (island.n, island.p) if side is not None]
        if not island.gates or not sides or any(len(side) != len(island.gates) + 1 for side in sides):
            raise ValueError(f"island {island}: {len(island.gates)} gates need "
                             f"{len(island.gates) + 1} terminals on each side")
        if len(sides) == 1 and any(isinstance(gate, tuple) for gate in island.gates):
            raise ValueError(f"island {island}: a gate of an island of one kind cannot be cut")
        length = max(island.size.ln, island.size.lp)
        half = snap(max(TERMINAL_TO_GATE, length / 2 + RULES["licon.11"] + HALF_LICON))
        x = snap(edge + TERMINAL_END)
        terminals, gates = [x], []
        for _ in island.gates:
            gates.append(snap(x + half))
            x = snap(x + 2 * half)
            terminals.append(x)
        n_diff = (DIFF_BOTTOM, snap(DIFF_BOTTOM + island.size.wn)) if island.n is not None else None
        p_diff = (snap(top - DIFF_BOTTOM - island.size.wp), snap(top - DIFF_BOTTOM)) if island.p is not None else None
        placed.append(Placed(island, terminals, gates, n_diff, p_diff))
        edge = snap(x + TERMINAL_END + ISLAND_GAP)
    return placed


def row_span(islands, x_start, top):
    placed = place(islands, x_start, top)
    return placed[0].span[0], placed[-1].span[1]


def cell_width(rows, x_start, top):
    """Width of a cell of rows, with the n-wells WELL_EDGE from its right edge."""
    right = max(row_span(row.islands, x_start, top)[1] for row in rows)
    return snap(right + WELL_ENCLOSURE + WELL_EDGE)


# DRAWING

def _terminal(canvas, x, diff, track, tracks, top, side):
    """Contacts across the diffusion, and li on to the rail or to the track."""
    w = diff[1] - diff[0]
    licon_y = [diff[0] + STRIP_LICON_INSET + y for y in contact_column(w - 2 * STRIP_LICON_INSET)]
    for y in licon_y:
        canvas.box(lay.LICON, x, y, RULES["licon.1"], RULES["licon.1"])
    strip = (snap(licon_y[0] - LI_REACH), snap(licon_y[-1] + LI_REACH))
    if track in ("vss", "vdd"):
        rail = 0.0 if track == "vss" else top
        if (track == "vss") != (side == "n"):
            raise ValueError(f"{track} terminal on the {side} side")
        canvas.rect(lay.LI, x - HALF_LICON, min(rail, strip[0]), x + HALF_LICON, max(rail, strip[1]))
        return None
    if track not in tracks:
        raise ValueError(f"no height for track {track}")
    y = tracks[track]
    canvas.rect(lay.LI, x - HALF_LICON, min(y - LI_REACH, strip[0]), x + HALF_LICON, max(y + LI_REACH, strip[1]))
    canvas.box(lay.MCON, x, y, RULES["ct.1"], RULES["ct.1"])
    return y


def _gate_contact(canvas, x, y):
    canvas.box(lay.POLY, x, y, PAD_WIDTH, PAD_HEIGHT)
    canvas.box(lay.LICON, x, y, RULES["licon.1"], RULES["licon.1"])
    canvas.box(lay.LI, x, y, RULES["licon.1"], LI_PAD)
    canvas.box(lay.MCON, x, y, RULES["ct.1"], RULES["ct.1"])


def draw_row(canvas, row, x_start, width, top):
    """One row of islands in row coordinates, vss rail on y = 0 and vdd rail on y = top."""
    placed = place(row.islands, x_start, top)
    tracks = row.tracks
    reach = {}                                     # track -> x of each connection

    def connect(track, x):
        if track not in tracks:
            raise ValueError(f"no height for track {track}")
        reach.setdefault(track, []).append(x)

    for island in placed:
        size = island.island.size
        x0, x1 = island.span
        for diff in (island.n_diff, island.p_diff):
            if diff is not None:
                canvas.rect(lay.DIFF, x0, diff[0], x1, diff[1])

        # terminals
        count = len(island.terminals)
        n_tracks = island.island.n or [None] * count
        p_tracks = island.island.p or [None] * count
        for x, n_track, p_track in zip(island.terminals, n_tracks, p_tracks):
            heights = {}
            for side, track, diff in (("n", n_track, island.n_diff), ("p", p_track, island.p_diff)):
                if track is None:
                    continue
                y = _terminal(canvas, x, diff, track, tracks, top, side)
                if y is not None:
                    connect(track, x)
                    heights[side] = (track, y)
            if len(heights) == 2 and heights["n"][0] != heights["p"][0]:
                gap = heights["p"][1] - heights["n"][1] - 2 * LI_REACH
                if gap < RULES["li.3"]:
                    raise ValueError(f"terminal at x = {x}: tracks {heights['n'][0]} and "
                                     f"{heights['p'][0]} leave {gap:.3f} um of li between them")

        # gates
        lowest = highest = None
        for x, gate in zip(island.gates, island.island.gates):
            n_track, p_track = gate if isinstance(gate, tuple) else (gate, gate)
            for track in (n_track, p_track):
                connect(track, x)
            y_n, y_p = tracks[n_track], tracks[p_track]
            for y in (y_n, y_p):
                if (island.n_diff and y - PAD_TO_DIFF < island.n_diff[1]) or \
                        (island.p_diff and y + PAD_TO_DIFF > island.p_diff[0]):
                    raise ValueError(f"gate at x = {x}: contact at {y} um is too close to the diffusion")
                _gate_contact(canvas, x, y)
            if n_track == p_track:
                if island.n_diff:
                    canvas.rect(lay.POLY, x - size.ln / 2, island.n_diff[0] - RULES["poly.8"],
                                x + size.ln / 2, y_n)
                if island.p_diff:
                    canvas.rect(lay.POLY, x - size.lp / 2, y_n, x + size.lp / 2,
                                island.p_diff[1] + RULES["poly.8"])
            else:
                if y_p - y_n - PAD_HEIGHT < RULES["poly.2"]:
                    raise ValueError(f"gate at x = {x}: tracks {n_track} and {p_track} are too close "
                                     "to cut the gate between them")
                canvas.rect(lay.POLY, x - size.ln / 2, island.n_diff[0] - RULES["poly.8"], x + size.ln / 2, y_n)
                canvas.rect(lay.POLY, x - size.lp / 2, y_p, x + size.lp / 2, island.p_diff[1] + RULES["poly.8"])
            low, high = min(y_n, y_p), max(y_n, y_p)
            lowest = low if lowest is None else min(lowest, low)
            highest = high if highest is None else max(highest, high)
        canvas.rect(lay.NPC, island.gates[0] - NPC_REACH, lowest - NPC_REACH,
                    island.gates[-1] + NPC_REACH, highest + NPC_REACH)

    # rails, taps, implants and well
    x0, x1 = placed[0].span[0], placed[-1].span[1]
    n_far = [island.n_diff[1] for island in placed if island.n_diff]
    p_far = [island.p_diff[0] for island in placed if island.p_diff]
    frame(canvas, top, x0, x1, width, (DIFF_BOTTOM, max(n_far)) if n_far else None,
          (min(p_far), snap(top - DIFF_BOTTOM)) if p_far else None)

    # vias to met2 columns
    for track, x in row.vias.items():
        connect(track, x)
        via1(canvas, x, tracks[track])

    # met1 tracks
    spans = []
    for track, places in reach.items():
        left, right = min(places) - TRACK_REACH, max(places) + TRACK_REACH
        side = row.ports.get(track)
        if side == "left":
            left = 0.0
        elif side == "right":
            right = width
        elif side is not None:
            raise ValueError(f"port {track} on side {side}")
        y = tracks[track]
        canvas.rect(lay.MET1, left, y - TRACK_HEIGHT / 2, right, y + TRACK_HEIGHT / 2)
        spans.append((y, left, right, track))
    for port in row.ports:
        if port not in reach:
            raise ValueError(f"port {port} has no connection in the row")
    spans.sort()
    for index, (y_a, left_a, right_a, a) in enumerate(spans):
        for y_b, left_b, right_b, b in spans[index + 1:]:
            apart = left_b >= right_a + TRACK_SPACE or left_a >= right_b + TRACK_SPACE
            if abs(y_b - y_a) < TRACK_HEIGHT + RULES["m1.2"] and not apart:
                raise ValueError(f"tracks {a} and {b} overlap at {y_a} and {y_b} um")
    for y, _, _, track in spans:
        if y - TRACK_HEIGHT / 2 < RAIL_WIDTH / 2 + RULES["m1.2"] or \
                y + TRACK_HEIGHT / 2 > top - RAIL_WIDTH / 2 - RULES["m1.2"]:
            raise ValueError(f"track {track} at {y} um runs into a rail")
    return placed


# COLUMN DRAWING



def columns(names):
    """x of each met2 column at the cell's left edge, and where the first diffusion may start:
    past the columns, and far enough in for the n-wells to keep WELL_EDGE from the edge."""
    found = {name: snap(FIRST_COLUMN + index * COLUMN_PITCH) for index, name in enumerate(names)}
    last = max(found.values())
    return found, max(snap(last + VIA_PAD / 2 + COLUMN_TO_DIFF), snap(WELL_EDGE + WELL_ENCLOSURE))


def column(canvas, x, y0, y1):
    """A met2 line between two via1 sites."""
    low, high = min(y0, y1), max(y0, y1)
    canvas.rect(lay.MET2, x - VIA_PAD / 2, low - TRACK_REACH, x + VIA_PAD / 2, high + TRACK_REACH)


def draw_cell(canvas, slots, rows, places, start, width, label_at, joined=()):
    """Each row at its slot, with its ports labelled on met1 at the cell's edges and via1s from
    its rails to the vss and vdd columns; the vss and vdd straps, labelled at the slot label_at;
    and the columns named in joined, each from its lowest via to its highest. Returns the via
    heights on each column's x."""
    reach = {}
    for slot, row in zip(slots, rows):
        draw_row(canvas.placed(dy=slot.vss), row, start, width, snap(slot.vdd - slot.vss))
        for net in ("vss", "vdd"):
            via1(canvas, places[net], getattr(slot, net))
        for port, side in row.ports.items():
            x = VIA_PAD / 2 if side == "left" else width - VIA_PAD / 2
            canvas.label(lay.MET1, port, x, slot.vss + row.tracks[port])
        for track, x in row.vias.items():
            reach.setdefault(x, []).append(slot.vss + row.tracks[track])
    for name in joined:
        heights = reach[places[name]]
        column(canvas, places[name], min(heights), max(heights))
    for net in ("vss", "vdd"):
        column(canvas, places[net], getattr(slots[0], net), getattr(slots[-1], net))
        canvas.label(lay.MET2, net, places[net], getattr(label_at, net))
    return reach

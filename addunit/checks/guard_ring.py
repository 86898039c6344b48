"""Guard-ring check: every row of gate fingers in a GDS sits alone in a closed tap ring of its
own kind, contacted along each side."""

import math
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import layers as lay
from .gds import CheckError, Drawing, others_lines, plural, read_all, unchecked

MAX_UNCONTACTED = 1.0      # um, longest stretch of a ring side without a contact

# A contact counts for a side only within this distance of the hole edge, so that tap merged
# with a neighbour's ring does not lend its contacts to this one.
SIDE_DEPTH = 1.0           # um

DIRECTIONS = {(0, -1): "bottom", (0, 1): "top", (-1, 0): "left", (1, 0): "right"}
NEEDED = {"nfet": "p-tap", "pfet": "n-tap"}


@dataclass
class Side:
    name: str
    length: int                # dbu
    contacts: int
    stretch: float             # longest run without a contact, dbu


@dataclass
class Ring:
    hole: kdb.Polygon
    kind: str = None
    sides: list = field(default_factory=list)

    @property
    def stretch(self):
        return max(side.stretch for side in self.sides)


@dataclass
class Group:
    place: object
    rows: list
    rings: dict                # id(row): Ring or None
    dbu: float

    @property
    def stretch(self):
        found = [ring.stretch for ring in self.rings.values() if ring is not None]
        return max(found) if found else 0

    @property
    def unringed(self):
        return sum(ring is None for ring in self.rings.values())

    def line(self, failed):
        rows = plural(len(self.rows), "row")
        rings = len(self.rows) - self.unringed
        verdict = "FAIL" if failed else "ok"
        if not rings:
            return f"{self.place}: {rows}, none in a closed ring, {verdict}"
        return (f"{self.place}: {rows}, {rings} in closed rings, largest uncontacted stretch "
                f"{self.stretch * self.dbu:.3f} um (limit {MAX_UNCONTACTED:.3f} um), {verdict}")


@dataclass
class Result:
    path: Path
    groups: list
    faults: list               # (Group, failure line)
    cells: str = "*"
    others: Counter = field(default_factory=Counter)


# RING GEOMETRY

def _outward(hole, edge):
    """Unit normal of a hole edge pointing into the tap."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    middle = kdb.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
    for nx, ny in ((-dy / length, dx / length), (dy / length, -dx / length)):
        probe = kdb.Point(round(middle.x + 2 * nx), round(middle.y + 2 * ny))
        if not hole.inside(probe):
            return nx, ny
    raise CheckError(f"hole edge {edge} has tap on neither side")


def _side(hole, edge, tap, contacts, depth):
    """The tap strip along one hole edge, and the longest stretch of it without a contact."""
    nx, ny = _outward(hole, edge)
    far = [kdb.Point(round(p.x + nx * depth), round(p.y + ny * depth)) for p in (edge.p2, edge.p1)]
    strip = (kdb.Region(kdb.Polygon([edge.p1, edge.p2] + far)) & tap).interacting(kdb.Edges([edge]))
    found = contacts.inside(strip)

    # contacts projected onto the edge
    length = edge.length()
    ux, uy = edge.dx() / length, edge.dy() / length
    spans = []
    for contact in found.each():
        along = [(p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in contact.each_point_hull()]
        spans.append((max(0.0, min(along)), min(float(length), max(along))))
    spans.sort()
    stretch, reached = 0.0, 0.0
    for start, end in spans:
        stretch = max(stretch, start - reached)
        reached = max(reached, end)
    stretch = max(stretch, length - reached)

    direction = (round(nx), round(ny)) if abs(nx) in (0, 1) and abs(ny) in (0, 1) else None
    name = f"{DIRECTIONS[direction]} side" if direction else f"side along {edge}"
    return Side(name, length, found.count(), stretch), strip


def _rings(drawing):
    tap = drawing.region(lay.TAP).merged()
    contacts = drawing.region(lay.LICON).inside(drawing.region(lay.LI))
    implants = {"n-tap": drawing.region(lay.NSDM), "p-tap": drawing.region(lay.PSDM)}
    depth = drawing.dbu_of(SIDE_DEPTH)
    rings = []
    for polygon in tap.each():
        around = kdb.Region(polygon)
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            ring = Ring(hole)
            strips = kdb.Region()
            for edge in hole.each_edge():
                try:
                    side, strip = _side(hole, edge, around, contacts, depth)
                except CheckError as error:
                    raise CheckError(f"{drawing.path}: {error}") from None
                ring.sides.append(side)
                strips += strip
            names = [side.name for side in ring.sides]
            for side in ring.sides:
                if names.count(side.name) > 1:
                    side.name += f" of {side.length * drawing.dbu:.3f} um"
            kinds = [kind for kind, implant in implants.items() if (strips - implant).is_empty()]
            ring.kind = kinds[0] if len(kinds) == 1 else "mixed-implant"
            rings.append(ring)
    return rings


# CHECK

def check(path, cells="*"):
    drawing = Drawing(path)
    rows, others = drawing.rows_in(cells)
    rings = _rings(drawing)

    # innermost ring around each row
    ring_of = {}
    for row in rows:
        island = kdb.Region(row.polygon)
        holding = [ring for ring in rings if row.polygon.bbox().inside(ring.hole.bbox())
                   and (island - kdb.Region(ring.hole)).is_empty()]
        ring_of[id(row)] = min(holding, key=lambda ring: ring.hole.area()) if holding else None
    sharing = defaultdict(int)
    for ring in ring_of.values():
        if ring is not None:
            sharing[id(ring)] += 1

    groups = {}
    for row in rows:
        key = (row.place.name, row.place.origin)
        groups.setdefault(key, Group(row.place, [], {}, drawing.dbu))
        groups[key].rows.append(row)
        groups[key].rings[id(row)] = ring_of[id(row)]

    limit = drawing.dbu_of(MAX_UNCONTACTED)
    faults = []
    for group in groups.values():
        for row in group.rows:
            reasons = _row_faults(row, ring_of[id(row)], sharing, limit, drawing.dbu)
            if reasons:
                faults.append((group, f"{row}: {'; '.join(reasons)}"))
    return Result(Path(path), list(groups.values()), faults, cells, others)


def _row_faults(row, ring, sharing, limit, dbu):
    if ring is None:
        return ["not in a closed ring of tap"]
    reasons = []
    if sharing[id(ring)] > 1:
        others = sharing[id(ring)] - 1
        reasons.append("shares its ring with " + ("another row" if others == 1 else f"{others} other rows"))
    if ring.kind != NEEDED[row.kind]:
        reasons.append(f"wrong tap kind, {ring.kind} ring where {NEEDED[row.kind]} is needed")
    for side in ring.sides:
        if side.contacts == 0:
            reasons.append(f"{side.name} of its ring has no contact")
        elif side.stretch > limit:
            reasons.append(f"{side.name} of its ring uncontacted over {side.stretch * dbu:.3f} um "
                           f"(limit {MAX_UNCONTACTED:.3f} um)")
    return reasons


def main(argv=None):
    results, errors = read_all("guard_ring", "Check that every row of gate fingers sits alone in a closed, "
                               "contacted tap ring of its own kind.", argv, check)
    failed = {id(group) for result in results for group, _ in result.faults}
    groups = sorted((group for result in results for group in result.groups),
                    key=lambda group: (-group.unringed, -group.stretch, str(group.place)))
    for group in groups:
        print(group.line(id(group) in failed))
    faults = [line for result in results for _, line in result.faults]
    for line in faults:
        print(line)
    for line in others_lines("guard_ring", results):
        print(line)

    rows = sum(len(group.rows) for group in groups)
    if faults or errors:
        parts = []
        if faults:
            parts.append(f"{plural(len(faults), 'row')} failing in {len(failed)} of "
                         f"{plural(len(groups), 'comparator')}")
        if errors:
            parts.append(unchecked(results, errors))
        print("guard_ring: FAIL, " + ", ".join(parts))
        return 2 if errors else 1
    print(f"guard_ring: PASS, {plural(rows, 'row')} of {plural(len(groups), 'comparator')} in "
          f"{plural(len(results), 'file')}, each in its own contacted ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
